#!/usr/bin/env python3
# ==============================================================================
# iip3.py    input third-order intercept from two-tone runs at two levels
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

TONES_HZ = (3.995e9, 4.005e9)
LEVELS_DBM = (-40.0, -30.0)
WINDOW_S = (30e-9, 230e-9)
SLOPE_RANGE = (2.7, 3.3)
FLOOR_MARGIN_DB = 20.0
LEVEL_TOLERANCE_DB = 0.5


def intercept_dbm(fundamental, product, tone_dbm):
    """IIP3 from the output amplitudes of one fundamental and its third-order product."""
    return tone_dbm + (measure.db20(fundamental) - measure.db20(product)) / 2


def tones(path):
    """Output amplitudes of both fundamentals and both products, and the input amplitude of the low tone."""
    run = measure.plot(measure.read_raw(path), "Transient")
    time = measure.vector(run, "time")
    output = [p - n for p, n in zip(measure.vector(run, "v(outp)"), measure.vector(run, "v(outn)"))]
    low, high = TONES_HZ
    frequencies = {"low": low, "high": high, "im_low": 2 * low - high, "im_high": 2 * high - low}
    found = {name: abs(measure.phasor(time, output, frequency, *WINDOW_S)) for name, frequency in frequencies.items()}
    found["input"] = abs(measure.phasor(time, measure.vector(run, "v(rfin)"), low, *WINDOW_S))
    return found


def intercept(low, high, floor, levels=LEVELS_DBM):
    """IIP3 at the lower level and the IM3 slopes, with what keeps them from being a third-order intercept."""
    step = levels[1] - levels[0]
    drive = measure.db20(high["input"]) - measure.db20(low["input"])
    if abs(drive - step) > LEVEL_TOLERANCE_DB:
        raise measure.MeasureError(f"the input rose {drive:.2f} dB between the runs, not {step:g} dB")
    figures, problems = {}, []
    for side, fundamental in (("im_low", "low"), ("im_high", "high")):
        slope = (measure.db20(high[side]) - measure.db20(low[side])) / step
        above = measure.db20(low[side]) - measure.db20(floor[side])
        figures[f"{side}_slope"] = slope
        figures[f"{side}_above_floor_db"] = above
        if not SLOPE_RANGE[0] <= slope <= SLOPE_RANGE[1]:
            problems.append(f"{side} rises {slope:.2f} dB per dB, not third order")
        if above < FLOOR_MARGIN_DB:
            problems.append(f"{side} stands {above:.1f} dB above the floor, less than {FLOOR_MARGIN_DB:g} dB")
        figures[f"iip3_{side}_dbm"] = intercept_dbm(low[fundamental], low[side], levels[0])
    figures["im3_dbc"] = max(measure.db20(low[side]) - measure.db20(low[fundamental])
                             for side, fundamental in (("im_low", "low"), ("im_high", "high")))
    figures["iip3_dbm"] = min(figures["iip3_im_low_dbm"], figures["iip3_im_high_dbm"])
    return figures, problems


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    runs = {name: tones(folder / f"iip3_{name}.raw") for name in ("low", "high", "floor")}
    figures, problems = intercept(runs["low"], runs["high"], runs["floor"])
    for name, value in figures.items():
        if name != "iip3_dbm" or not problems:
            print(f"{name} = {value:.4g}")
    if problems:
        raise measure.MeasureError("no intercept: " + "; ".join(problems))


if __name__ == "__main__":
    measure.run(main)
