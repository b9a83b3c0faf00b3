#!/usr/bin/env python3
# ==============================================================================
# plots.py    datasheet plots in doc/ from run folders
# ==============================================================================
# Generates doc/gain.png, doc/nf.png, doc/s11.png and doc/calibration.png from
# a signoff run folder (its cal/<corner> runs), and doc/imbalance_draws.png
# from a model run folder (its <corner>/draws.csv). Run by make plots.

import argparse
import csv
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import records  # noqa: E402

CORNERS       = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold")
TONE_HZ       = 4.0e9
BALANCE_SPAN  = 5e-9
TRIM_BITS     = 6
DRAWS_HEADER  = ["draw", "untrimmed_db", "trimmed_db", "pass1", "pass2", "code"]
SIZE_IN       = (8.0, 5.0)
DPI           = 100
CONDITIONS    = "50 ohm source, 100 fF pad, trim pins held at the calibrated code"


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def corner_conditions(folder):
    """Temperature and rails of one run from the header that signoff wrote."""
    text = read_text(folder / "header.spice")
    found = {}
    for name, pattern in (("temp", r"(?m)^\.temp\s+(\S+)"), ("vdd", r"(?m)^\.param\s+vdd=(\S+)"),
                          ("vdda", r"(?m)^\.param\s+vdda=(\S+)")):
        match = re.search(pattern, text)
        if not match:
            raise measure.MeasureError(f"{folder / 'header.spice'} gives no {name}")
        found[name] = float(match[1])
    return found


def netlist_source(folder):
    """Which cells of a run were extracted, as a phrase for a caption."""
    text = read_text(folder / "cells.spice")
    extracted = re.findall(r"(?m)^\*\s+(\w+), extracted by the project\s*$", text)
    if not extracted:
        return "schematic netlists"
    return f"extracted {', '.join(extracted)} (C only), other blocks schematic"


def printed_code(folder):
    found = re.findall(r"(?m)^code\s*=\s*(\d+)\s*$", read_text(folder / "command.log"))
    if not found:
        raise measure.MeasureError(f"{folder / 'command.log'} prints no code")
    return int(found[-1])


def tone_level(folder):
    """The calibration tone's level in dBm, the last value the composed deck gives it."""
    found = re.findall(r"(?m)^\.param\s+tone_dbm=(\S+)", read_text(folder / "cal.sp"))
    if not found:
        raise measure.MeasureError(f"{folder / 'cal.sp'} sets no tone_dbm")
    return float(found[-1])


def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from None


def corner_label(name, conditions):
    return f"{name} ({conditions['temp']:g} C, VDDL {conditions['vdd']:g} V)"


# ------------------------------------------------------------------------------
# Calibration transient
# ------------------------------------------------------------------------------

def trim_code(levels, threshold):
    """The code that the six pin voltages, trim0 first, stand for."""
    if len(levels) != TRIM_BITS:
        raise measure.MeasureError(f"{len(levels)} trim pins, not {TRIM_BITS}")
    return sum(1 << bit for bit, level in enumerate(levels) if level > threshold)


def trim_codes(bits, threshold):
    """The code at every time point from the six pin waveforms."""
    if len(bits) != TRIM_BITS or len({len(values) for values in bits}) != 1:
        raise measure.MeasureError(f"the trim pin waveforms are not {TRIM_BITS} of one length")
    return [trim_code(levels, threshold) for levels in zip(*bits)]


def sliding_phasors(time, values, frequency, span, start=None, stop=None):
    """Start times of back-to-back windows of whole tone cycles and the tone's phasor in each."""
    length = math.floor(span * frequency + 1e-9) / frequency
    if length <= 0:
        raise measure.MeasureError("the window holds no whole cycle")
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if stop - start < length:
        raise measure.MeasureError(f"no window of {length:g} s fits from {start:g} to {stop:g} s")
    edges = [start + length * index for index in range(math.floor((stop - start) / length + 1e-9) + 1)]
    edges[-1] = min(edges[-1], stop)
    return edges[:-1], records.phasors(time, values, frequency, edges)


def sliding_imbalance(time, outp, outn, vx, frequency=TONE_HZ, span=BALANCE_SPAN):
    """Window start times and 20 log10 |(OUTP - VX)/(OUTN - VX)| of the tone in each window."""
    starts, positive = sliding_phasors(time, outp, frequency, span)
    _, negative = sliding_phasors(time, outn, frequency, span)
    _, shared = sliding_phasors(time, vx, frequency, span)
    return starts, [measure.db20((p - x) / (n - x)) for p, n, x in zip(positive, negative, shared)]


# ------------------------------------------------------------------------------
# Model draws
# ------------------------------------------------------------------------------

def read_draws(path):
    """Rows of a model's draws.csv, checked field by field."""
    text = read_text(path)
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != DRAWS_HEADER:
        raise measure.MeasureError(f"{path}: header {header}, not {DRAWS_HEADER}")
    draws = []
    for number, row in enumerate(reader, start=2):
        if len(row) != len(DRAWS_HEADER):
            raise measure.MeasureError(f"{path}:{number}: {len(row)} fields")
        try:
            draw = {"draw": int(row[0]), "untrimmed_db": float(row[1]), "trimmed_db": float(row[2]),
                    "pass1": int(row[3]), "pass2": int(row[4]), "code": int(row[5])}
        except ValueError as error:
            raise measure.MeasureError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(draw[name]) for name in ("untrimmed_db", "trimmed_db")):
            raise measure.MeasureError(f"{path}:{number}: an imbalance is not a number")
        if not all(0 <= draw[name] < 1 << TRIM_BITS for name in ("pass1", "pass2", "code")):
            raise measure.MeasureError(f"{path}:{number}: a code outside 0 to {(1 << TRIM_BITS) - 1}")
        draws.append(draw)
    if not draws:
        raise measure.MeasureError(f"{path} holds no draw")
    numbers = [draw["draw"] for draw in draws]
    if len(set(numbers)) != len(numbers):
        raise measure.MeasureError(f"{path}: a draw is listed twice")
    return draws


def model_corners(folder):
    """Each corner folder of a model run with its draws; a corner folder without draws.csv fails."""
    found = {}
    for corner in CORNERS:
        if (folder / corner).is_dir():
            found[corner] = read_draws(folder / corner / "draws.csv")
    if not found:
        raise measure.MeasureError(f"{folder} holds no corner folder of {', '.join(CORNERS)}")
    return found


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def pyplot():
    """matplotlib, loaded only for drawing so that the readers need none."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def figure(title):
    canvas, axes = pyplot().subplots(figsize=SIZE_IN, dpi=DPI)
    axes.set_title(title, fontsize=11)
    axes.grid(True, alpha=0.3)
    return canvas, axes


def save(canvas, path, footnote, source):
    canvas.text(0.01, 0.01, footnote, fontsize=7, ha="left", va="bottom", wrap=True)
    canvas.tight_layout(rect=(0, 0.07, 1, 1))
    canvas.savefig(path, dpi=DPI, metadata={"Software": "tools/plots.py", "Description": f"Generated from {source}"})
    pyplot().close(canvas)
    print(f"wrote {path}")


def small_signal(run, corners, folder, label=None):
    """Gain, NF and S11 against frequency of each corner's calibrated code."""
    curves = {}
    for corner in corners:
        place = run / "cal" / corner
        ac = measure.plot(measure.read_raw(place / "ac.raw"), "AC")
        frequency = [value.real / 1e9 for value in measure.vector(ac, "frequency")]
        rfin, outp, outn = (measure.vector(ac, name) for name in ("v(rfin)", "v(outp)", "v(outn)"))
        sp = measure.plot(measure.read_raw(place / "sp.raw"), "S")
        noise = measure.plot(measure.read_raw(place / "noise.raw"), "Noise Spectral")
        curves[corner] = {
            "label": f"{corner_label(corner, corner_conditions(place))}, code {printed_code(place)}",
            "gain": (frequency, [measure.db20((p - n) / i) for p, n, i in zip(outp, outn, rfin)]),
            "s11": ([value.real / 1e9 for value in measure.vector(sp, "frequency")],
                    [measure.db20(value) for value in measure.vector(sp, "s_1_1")]),
            "nf": ([value / 1e9 for value in measure.vector(noise, "frequency")],
                   [measure.noise_figure_db(value) for value in measure.vector(noise, "inoise_spectrum")]),
        }
    sources = {netlist_source(run / "cal" / corner) for corner in corners}
    if len(sources) != 1:
        raise measure.MeasureError(f"the corners of {run} were run on different netlists")
    footnote = f"{CONDITIONS}. Netlist: {sources.pop()}. Run: {label or run}"
    titles = {"gain": ("Differential voltage gain (OUTP - OUTN) / RFIN", "Gain (dB)"),
              "nf": ("Noise figure, differential output, 290 K source", "NF (dB)"),
              "s11": ("Input reflection S11", "S11 (dB)")}
    for key, (title, unit) in titles.items():
        canvas, axes = figure(title)
        for corner in corners:
            axes.plot(*curves[corner][key], marker=".", label=curves[corner]["label"])
        axes.set_xlabel("Frequency (GHz)")
        axes.set_ylabel(unit)
        axes.legend(fontsize=8)
        save(canvas, folder / f"{key}.png", footnote, run)


def calibration(run, folder, corner="tt", label=None):
    """Trim code and balance of the 4 GHz tone through the calibration transient."""
    place = run / "cal" / corner
    conditions = corner_conditions(place)
    transient = measure.plot(measure.read_raw(place / "cal.raw"), "Transient")
    time = measure.vector(transient, "time")
    threshold = conditions["vdda"] / 2
    codes = trim_codes([measure.vector(transient, f"v(trim{bit})") for bit in range(TRIM_BITS)], threshold)
    starts, balance = sliding_imbalance(time, *(measure.vector(transient, name)
                                                for name in ("v(outp)", "v(outn)", "v(xdut.vx)")))
    released = measure.crossings(time, measure.vector(transient, "v(rst_n)"), threshold)
    finished = measure.crossings(time, measure.vector(transient, "v(done)"), threshold)
    if not released or not finished:
        raise measure.MeasureError(f"{place / 'cal.raw'}: no reset release or no done")

    canvas, (upper, lower) = pyplot().subplots(2, 1, sharex=True, figsize=SIZE_IN, dpi=DPI)
    upper.set_title(f"Calibration transient at {corner_label(corner, conditions)}, "
                    f"{tone_level(place):g} dBm tone at 4 GHz", fontsize=11)
    upper.step([moment * 1e9 for moment in time], codes, where="post")
    upper.set_ylabel("Trim code")
    upper.set_ylim(-1, 1 << TRIM_BITS)
    lower.plot([(moment + BALANCE_SPAN / 2) * 1e9 for moment in starts], balance, marker=".", markersize=3)
    lower.set_ylabel("Imbalance (dB)")
    lower.set_xlabel("Time (ns)")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
        axes.axvline(released[0] * 1e9, color="tab:green", linestyle="--", label="reset released")
        axes.axvline(finished[0] * 1e9, color="tab:red", linestyle="--", label="done")
    upper.legend(fontsize=8, loc="lower right")
    footnote = (f"Code from trim0..trim5 at VDDA/2. Imbalance 20 log10 |(OUTP - VX)/(OUTN - VX)| of the tone over "
                f"{BALANCE_SPAN * 1e9:g} ns windows. Netlist: {netlist_source(place)}. Run: {label or run}")
    save(canvas, folder / "calibration.png", footnote, run)


def draws(run, folder, label=None):
    """Histograms of the imbalance before and after trim over each corner's draws."""
    found = model_corners(run)
    canvas, panels = pyplot().subplots(1, len(found), sharey=True, figsize=SIZE_IN, dpi=DPI, squeeze=False)
    for axes, (corner, rows) in zip(panels[0], found.items()):
        untrimmed = [row["untrimmed_db"] for row in rows]
        trimmed = [row["trimmed_db"] for row in rows]
        span = (min(untrimmed + trimmed), max(untrimmed + trimmed))
        axes.hist(untrimmed, bins=30, range=span, alpha=0.6, label="before trim")
        axes.hist(trimmed, bins=30, range=span, alpha=0.6, label="after trim")
        axes.set_title(f"{corner}, {len(rows)} draws", fontsize=10)
        axes.set_xlabel("Imbalance (dB)")
        axes.grid(True, alpha=0.3)
    panels[0][0].set_ylabel("Draws")
    panels[0][0].legend(fontsize=8)
    canvas.suptitle("Output imbalance at 4 GHz before and after trim, mismatch draws", fontsize=11)
    footnote = f"Imbalance 20 log10 |(OUTP - VX)/(OUTN - VX)|. Source: model. Run: {label or run}"
    save(canvas, folder / "imbalance_draws.png", footnote, run)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots in doc/")
    parser.add_argument("--spec", type=Path, help="signoff run folder holding cal/<corner>")
    parser.add_argument("--draws", type=Path, help="model run folder holding <corner>/draws.csv")
    parser.add_argument("--spec-label", help="the run's name in the captions, in place of its folder")
    parser.add_argument("--draws-label", help="the model run's name in the captions, in place of its folder")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    arguments = parser.parse_args()
    if not arguments.spec and not arguments.draws:
        parser.error("name a signoff run folder (--spec), a model run folder (--draws) or both")

    if arguments.spec:
        missing = [corner for corner in CORNERS if not (arguments.spec / "cal" / corner).is_dir()]
        if missing:
            raise measure.MeasureError(f"{arguments.spec} has no cal run at {', '.join(missing)}")
        small_signal(arguments.spec, CORNERS, arguments.out, arguments.spec_label)
        calibration(arguments.spec, arguments.out, label=arguments.spec_label)
    if arguments.draws:
        draws(arguments.draws, arguments.out, arguments.draws_label)


if __name__ == "__main__":
    measure.run(main)
