#!/usr/bin/env python3
# ==============================================================================
# margin.py    worst phase margin of a loop gain
# ==============================================================================

import cmath
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def unwrapped_phase_deg(gains):
    """Phase of each point in degrees, continuous from the first, taking the shorter way between points."""
    phases = [math.degrees(cmath.phase(gains[0]))]
    for previous, gain in zip(gains, gains[1:]):
        phases.append(phases[-1] + math.degrees(cmath.phase(gain / previous)))
    return phases


def loop_figures(frequencies, gains):
    """DC gain, worst phase margin over every unity crossing, and that crossing's frequency.

    The loop gain is the return ratio of a negative-feedback loop, so it must be positive at the
    lowest frequency. Its phase is followed from there, so a lag beyond 180 degrees gives a negative
    margin rather than wrapping round. The margin is read at every crossing of unity, falling or
    rising, and the smallest is returned, since a loop that crosses more than once is judged by its
    worst. The sweep must be fine enough that the phase moves less than 180 degrees a step."""
    if len(frequencies) != len(gains) or len(gains) < 2:
        raise measure.MeasureError("the loop gain needs two points or more, one per frequency")
    if any(f1 <= f0 for f0, f1 in zip(frequencies, frequencies[1:])):
        raise measure.MeasureError("the frequencies do not rise")
    if any(math.isnan(abs(gain)) or gain == 0 for gain in gains):
        raise measure.MeasureError("the loop gain holds a zero or a value that is not a number")

    first = gains[0]
    if abs(first) <= 1:
        raise measure.MeasureError(f"the loop gain is {abs(first):.3g} at the lowest frequency, not above unity")
    if first.real <= 0:
        raise measure.MeasureError(
            f"the loop gain is not positive at the lowest frequency (phase {math.degrees(cmath.phase(first)):.1f} deg)")
    if abs(gains[-1]) >= 1:
        raise measure.MeasureError("the loop gain is still above unity at the highest frequency")

    margins = [180.0 - abs(phase) for phase in unwrapped_phase_deg(gains)]
    decibels = [measure.db20(gain) for gain in gains]
    crossings = []
    for index in range(len(gains) - 1):
        d0, d1 = decibels[index], decibels[index + 1]
        if (d0 >= 0) == (d1 >= 0):
            continue
        share = d0 / (d0 - d1)
        f0, f1 = frequencies[index], frequencies[index + 1]
        frequency = math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))
        m0, m1 = margins[index], margins[index + 1]
        crossings.append((m0 + share * (m1 - m0), frequency))

    margin, frequency = min(crossings)
    return {"dc_gain_db": measure.db20(first), "ugf_hz": frequency, "phase_margin_deg": margin,
            "crossings": len(crossings)}


def main():
    if len(sys.argv) != 3:
        raise measure.MeasureError("usage: margin.py RAW VECTOR")
    path = Path(os.environ["SIGNOFF_DIR"]) / sys.argv[1]
    run = measure.plot(measure.read_raw(path), "AC")
    frequencies = [value.real for value in measure.vector(run, "frequency")]
    figures = loop_figures(frequencies, measure.vector(run, sys.argv[2]))
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    measure.run(main)
