#!/usr/bin/env python3
# ==============================================================================
# offset.py    detector pair and comparator offset over fixed seeds
# ==============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cal  # noqa: E402
import measure  # noqa: E402

SEEDS = range(1, 21)
COMPARATOR_SEED_OFFSET = 100
AMPLITUDE_MV = 45.0
BISECTION_SPAN_MV = 40.0
BRACKET_LIMIT_MV = 0.01


# ------------------------------------------------------------------------------
# Mismatch header
# ------------------------------------------------------------------------------

def mismatch_header(text, seed, sections):
    """signoff's header with each corner library switched to its mismatch section and the seed set.

    sections(path) gives the library sections that a model file defines, in lower case."""
    lines, switched, seeded = [], 0, 0
    for line in text.split("\n"):
        library = re.match(r"(?i)^\s*\.lib\s+(\S+)\s+(\S+)\s*$", line)
        if library:
            path, section = library[1], library[2]
            if section.lower().endswith("_mismatch"):
                switched += "mos" in section.lower()
            elif f"{section.lower()}_mismatch" in sections(path):
                line = f".lib {path} {section}_mismatch"
                switched += "mos" in section.lower()
        elif re.match(r"(?i)^\s*\.options?\s", line) and re.search(r"(?i)\bseed\s*=\s*\d+", line):
            line = re.sub(r"(?i)\bseed\s*=\s*\d+", f"seed={seed}", line)
            seeded += 1
        lines.append(line)
    if not switched:
        raise measure.MeasureError("the header loads no MOS library with a mismatch section")
    if seeded != 1:
        raise measure.MeasureError(f"the header sets the seed {seeded} times, not once")
    return "\n".join(lines)


def library_sections(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from None
    return {name.lower() for name in re.findall(r"(?im)^\s*\.lib\s+(\S+)\s*$", text)}


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def mean_sigma(values):
    """Mean and sample standard deviation; a value that is not a number fails."""
    if len(values) < 2:
        raise measure.MeasureError(f"{len(values)} samples, at least 2 are needed")
    if any(not math.isfinite(value) for value in values):
        raise measure.MeasureError("a sample is not a finite number")
    mean = sum(values) / len(values)
    variance = sum((value - mean) ** 2 for value in values) / (len(values) - 1)
    return mean, math.sqrt(variance)


def referred_db(millivolts, slope_mv_per_db):
    """An offset at the detector outputs as decibels of input amplitude."""
    if not slope_mv_per_db > 0:
        raise measure.MeasureError(f"detector slope {slope_mv_per_db} mV/dB is not positive")
    return millivolts / slope_mv_per_db


def total_offset(pair_mv, comparator_mv):
    """Offset of the pair and comparator as one input difference of the comparator.

    The comparator takes detector B on inp and A on inn, and trips where detb - deta equals its own
    offset. With equal tones detb - deta is minus the pair's offset (deta - detb), so the two add.
    A positive result needs the larger tone on A."""
    return comparator_mv + pair_mv


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_deck(template, name, header, netlist, folder, params):
    return cal.simulate(name, cal.compose(template, header, netlist, params), folder)


def sample(seed, header_text, netlist, folder, common_v):
    pair_header = folder / f"header_{seed:02d}.spice"
    pair_header.write_text(mismatch_header(header_text, seed, library_sections))
    log = run_deck("offset_pair.sp", f"pair_{seed:02d}", pair_header, netlist, folder, {})
    pair_mv = measure.printed(log, "pair_offset_mv")

    # a seed of its own, so the comparator's draw shares no numbers with the pair's
    comparator_seed = seed + COMPARATOR_SEED_OFFSET
    comparator_header = folder / f"header_{comparator_seed:03d}.spice"
    comparator_header.write_text(mismatch_header(header_text, comparator_seed, library_sections))
    log = run_deck("offset_comparator.sp", f"comparator_{seed:02d}", comparator_header, netlist, folder,
                   {"common": common_v, "span": BISECTION_SPAN_MV / 1e3})
    if measure.printed(log, "missed_steps") != 0:
        raise measure.MeasureError(f"seed {seed}: a bisection step read no decision")
    if measure.printed(log, "bracket_mv") > BRACKET_LIMIT_MV:
        raise measure.MeasureError(f"seed {seed}: the bisection did not close")
    comparator_mv = measure.printed(log, "comparator_offset_mv")
    if abs(comparator_mv) > BISECTION_SPAN_MV - 1:
        raise measure.MeasureError(f"seed {seed}: comparator offset {comparator_mv:.2f} mV at the end of the span")
    return pair_mv, comparator_mv


def main():
    parser = argparse.ArgumentParser(description="detector pair and comparator offset over fixed seeds")
    parser.add_argument("--amplitude-mv", type=float, default=AMPLITUDE_MV,
                        help="tone peak at each LNA output at which the offset is referred to the input")
    arguments = parser.parse_args()
    header, netlist = cal.setting("SIGNOFF_HEADER"), cal.setting("SIGNOFF_NETLIST")
    folder = Path(cal.setting("SIGNOFF_DIR"))
    header_text = Path(header).read_text()

    log = run_deck("offset_slope.sp", "slope", header, netlist, folder,
                   {"amplitude": arguments.amplitude_mv / 1e3})
    slope = measure.printed(log, "slope_mv_per_db")
    common_v = measure.printed(log, "common_v")

    pairs, comparators, totals = [], [], []
    for seed in SEEDS:
        pair_mv, comparator_mv = sample(seed, header_text, netlist, folder, common_v)
        pairs.append(pair_mv)
        comparators.append(comparator_mv)
        totals.append(total_offset(pair_mv, comparator_mv))

    mean, sigma = mean_sigma(totals)
    figures = {
        "amplitude_mv": arguments.amplitude_mv,
        "slope_mv_per_db": slope,
        "common_v": common_v,
        "samples": len(totals),
        "offset_mean_mv": mean,
        "offset_sigma_mv": sigma,
        "offset_mean_db": referred_db(mean, slope),
        "offset_sigma_db": referred_db(sigma, slope),
        "offset_3sigma_db": referred_db(abs(mean) + 3 * sigma, slope),
        "pair_sigma_mv": mean_sigma(pairs)[1],
        "comparator_sigma_mv": mean_sigma(comparators)[1],
    }
    figures |= {f"offset_mv_seed{seed:02d}": value for seed, value in zip(SEEDS, totals)}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    measure.run(main)
