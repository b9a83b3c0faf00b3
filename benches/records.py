#!/usr/bin/env python3
# ==============================================================================
# records.py    compression and balance against input level
# ==============================================================================

import argparse
import bisect
import cmath
import csv
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cal      # noqa: E402
import measure  # noqa: E402

TONES_HZ           = {"3g4": 3.4e9, "4g0": 4.0e9, "4g5": 4.5e9}
BALANCE_TONE       = "4g0"
LEVELS_DBM         = (-45, -40, -35, -30, -25, -20, -15, -10, -5, 0)
BALANCE_LEVELS_DBM = (-45, -40, -35, -30, -25, -20)
FIT_LEVELS_DBM     = (-45, -40, -35, -30)
DWELL_S            = 20e-9
RAMP_S             = 0.5e-9
WINDOW_S           = 5e-9
SOURCE_OHMS        = 50.0
GAIN_SETTLE_DB     = 0.01
BALANCE_SETTLE_DB  = 0.005
P1DB_BELOW_IIP3_DB = -20 * math.log10(math.sqrt(1 - 10 ** (-1 / 20)))
CSV_FIELDS         = ("tone_ghz", "level_dbm", "emf_v", "rfin_v", "outp_v", "outn_v", "vx_v", "diff_v",
                      "gain_db", "transducer_db", "cubic_db", "imbalance_db", "gain_settle_db", "imbalance_settle_db")


# ------------------------------------------------------------------------------
# Levels and windows
# ------------------------------------------------------------------------------

def emf_peak(dbm, ohms=SOURCE_OHMS):
    """Peak EMF that makes dbm available from a source of ohms."""
    return math.sqrt(8 * ohms * 10 ** ((dbm - 30) / 10))


def available_dbm(peak, ohms=SOURCE_OHMS):
    return 10 * math.log10(peak ** 2 / (8 * ohms)) + 30


def windows(step, frequency, dwell=DWELL_S, ramp=RAMP_S, span=WINDOW_S):
    """Two back-to-back windows of whole tone cycles that end where the next step's ramp begins."""
    length = math.floor(span * frequency + 1e-9) / frequency
    end = (step + 1) * dwell - ramp
    return (end - 2 * length, end - length), (end - length, end)


# ------------------------------------------------------------------------------
# Phasors from a run
# ------------------------------------------------------------------------------

def phasors(time, values, frequency, edges):
    """The tone's complex amplitude between each pair of neighbouring edges.

    The trapezoid integral over the run's own steps is interpolated at the edges. Taking only the
    points inside a window drops up to one step at each end, which is 0.2 % of a 5 ns window at
    10 ps steps and moves a gain by 0.02 dB."""
    if len(time) < 2 or len(time) != len(values) or any(t1 <= t0 for t0, t1 in zip(time, time[1:])):
        raise measure.MeasureError("the waveform has no rising time axis")
    if len(edges) < 2 or any(e1 <= e0 for e0, e1 in zip(edges, edges[1:])):
        raise measure.MeasureError("the windows are not in order")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise measure.MeasureError(f"the run does not cover {edges[0]:g} to {edges[-1]:g} s")
    omega = 2 * math.pi * frequency
    first = bisect.bisect_right(time, edges[0]) - 1
    last = min(bisect.bisect_left(time, edges[-1]) + 1, len(time))
    integrand = [value * cmath.exp(-1j * omega * moment) for moment, value in zip(time[first:last], values[first:last])]
    area = [0j]
    for index in range(1, len(integrand)):
        step = time[first + index] - time[first + index - 1]
        area.append(area[-1] + 0.5 * (integrand[index] + integrand[index - 1]) * step)

    def area_at(moment):
        index = min(max(bisect.bisect_right(time, moment, first, last) - 1 - first, 0), len(area) - 2)
        t0, t1 = time[first + index], time[first + index + 1]
        return area[index] + (area[index + 1] - area[index]) * (moment - t0) / (t1 - t0)

    at_edges = [area_at(edge) for edge in edges]
    return [2 * (a1 - a0) / (e1 - e0) for a0, a1, e0, e1 in zip(at_edges, at_edges[1:], edges, edges[1:])]


def level_phasors(path, frequency, levels=LEVELS_DBM):
    """For each level, the tone's phasor at RFIN, OUTP, OUTN and VX in the early and the late window."""
    run = measure.plot(measure.read_raw(path), "Transient")
    time = measure.vector(run, "time")
    nodes = {name: measure.vector(run, f"v({node})")
             for name, node in (("rfin", "rfin"), ("outp", "outp"), ("outn", "outn"), ("vx", "xdut.vx"))}
    found = []
    for step, level in enumerate(levels):
        early, late = windows(step, frequency)
        edges = (early[0], early[1], late[1])
        tones = {name: phasors(time, values, frequency, edges) for name, values in nodes.items()}
        found.append((level, *({name: value[index] for name, value in tones.items()} for index in (0, 1))))
    return found


def gain_db(tones):
    return measure.db20((tones["outp"] - tones["outn"]) / tones["rfin"])


def imbalance_db(tones):
    return measure.db20((tones["outp"] - tones["vx"]) / (tones["outn"] - tones["vx"]))


def rows(tone_hz, found):
    """One CSV row a level, with each figure's change from the early to the late window."""
    table = []
    for level, early, late in found:
        table.append({
            "tone_ghz": tone_hz / 1e9, "level_dbm": level, "emf_v": emf_peak(level),
            **{f"{name}_v": abs(late[name]) for name in ("rfin", "outp", "outn", "vx")},
            "diff_v": abs(late["outp"] - late["outn"]),
            "gain_db": gain_db(late), "imbalance_db": imbalance_db(late),
            "transducer_db": measure.db20((late["outp"] - late["outn"]) / emf_peak(level)),
            "gain_settle_db": gain_db(late) - gain_db(early),
            "imbalance_settle_db": imbalance_db(late) - imbalance_db(early),
        })
    return table


def unsettled(table, balance_levels=BALANCE_LEVELS_DBM):
    """Levels whose gain, or whose imbalance where it is a figure, still moves between the two windows."""
    found = []
    for row in table:
        where = f"{row['tone_ghz']:g} GHz, {row['level_dbm']} dBm"
        if abs(row["gain_settle_db"]) > GAIN_SETTLE_DB:
            found.append(f"{where}: the gain moves {row['gain_settle_db']:+.4f} dB between windows")
        if row["level_dbm"] in balance_levels and abs(row["imbalance_settle_db"]) > BALANCE_SETTLE_DB:
            found.append(f"{where}: the imbalance moves {row['imbalance_settle_db']:+.4f} dB between windows")
    return found


# ------------------------------------------------------------------------------
# Compression model
# ------------------------------------------------------------------------------

def fit_odd(amplitudes, fundamentals):
    """a1 and a3 of y = a1 x + a3 x^3 from the fundamental a1 A + (3/4) a3 A^3 at each input amplitude A.

    The fit is made on the gain, fundamental over A, so that every level weighs alike in relative terms."""
    if len(amplitudes) != len(fundamentals) or len(amplitudes) < 3:
        raise measure.MeasureError(f"{len(amplitudes)} levels are too few for a fit")
    if not all(amplitude > 0 for amplitude in amplitudes):
        raise measure.MeasureError("an input amplitude is not positive")
    gains = [output / amplitude for output, amplitude in zip(fundamentals, amplitudes)]
    squares = [0.75 * amplitude ** 2 for amplitude in amplitudes]
    if not all(math.isfinite(gain) for gain in gains):
        raise measure.MeasureError("a level has no finite gain")
    mean_square = math.fsum(squares) / len(squares)
    mean_gain = math.fsum(gains) / len(gains)
    spread = math.fsum((square - mean_square) ** 2 for square in squares)
    if spread <= 0:
        raise measure.MeasureError("the fit needs more than one level")
    a3 = math.fsum((square - mean_square) * (gain - mean_gain) for square, gain in zip(squares, gains)) / spread
    return mean_gain - a3 * mean_square, a3


def intercept(a1, a3, ohms=SOURCE_OHMS):
    """IIP3 in dBm available and whether the fit compresses; an expanding fit still gives its intercept."""
    if a1 == 0 or a3 == 0:
        raise measure.MeasureError(f"no intercept from a1 = {a1:g}, a3 = {a3:g}")
    amplitude = math.sqrt(4 / 3 * abs(a1 / a3))
    return available_dbm(amplitude, ohms), a3 / a1 < 0


def compression_point(levels, gains, drop=1.0):
    """Input level at which the gain has fallen drop dB below its value at the lowest level, interpolated."""
    pairs = sorted(zip(levels, gains))
    reference = pairs[0][1]
    for (level0, gain0), (level1, gain1) in zip(pairs, pairs[1:]):
        fall0, fall1 = reference - gain0, reference - gain1
        if fall0 < drop <= fall1:
            return level0 + (drop - fall0) * (level1 - level0) / (fall1 - fall0)
    raise measure.MeasureError(f"the gain falls {reference - pairs[-1][1]:.3f} dB by {pairs[-1][0]} dBm, "
                               f"less than {drop:g} dB")


def model(table, key, levels=FIT_LEVELS_DBM):
    """a1, a3, IIP3, its sense and the polynomial's P1dB for one output, referred to the available input power."""
    chosen = [row for row in table if row["level_dbm"] in levels]
    if len(chosen) != len(levels):
        raise measure.MeasureError(f"the fit wants levels {list(levels)} dBm")
    a1, a3 = fit_odd([row["emf_v"] for row in chosen], [row[key] for row in chosen])
    iip3, compressive = intercept(a1, a3)
    return {"a1": a1, "a3": a3, "iip3": iip3, "compressive": compressive,
            "p1db": iip3 - P1DB_BELOW_IIP3_DB if compressive else None}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def record(label, tone_hz, code, header, netlist, folder):
    params = cal.code_params(code) | {"tone_hz": tone_hz, "dwell": DWELL_S, "ramp": RAMP_S}
    params |= {f"level{step}": level for step, level in enumerate(LEVELS_DBM)}
    log = cal.simulate(f"records_{label}", cal.compose("records.sp", header, netlist, params), folder)
    cal.operating_point(f"records_{label}", log)
    raw = folder / f"records_{label}.raw"
    (folder / "records.raw").replace(raw)
    seconds = re.search(r"(?im)^\s*total analysis time \(seconds\)\s*=\s*([\d.eE+-]+)", log)
    if not seconds:
        raise measure.MeasureError(f"records_{label}.log gives no analysis time")
    return rows(tone_hz, level_phasors(raw, tone_hz)), float(seconds[1])


def figures_of(label, table):
    """Intercepts, compression points and the small-signal gain of one tone, with notes and problems.

    The cubic's gain at every level goes into table beside the measured one."""
    figures, notes, problems = {}, [], []
    for key, name in (("diff_v", ""), ("outp_v", "outp_"), ("outn_v", "outn_")):
        fit = model(table, key)
        figures[f"iip3_{name}dbm_{label}"] = fit["iip3"]
        figures[f"a3_sign_{name}{label}"] = -1 if fit["compressive"] else 1
        if not fit["compressive"]:
            notes.append(f"{label}: the cubic of {key[:-2]} expands (a3/a1 > 0), its IIP3 is an expansion intercept")
        if key == "diff_v":
            for row in table:
                row["cubic_db"] = measure.db20(fit["a1"] + 0.75 * fit["a3"] * row["emf_v"] ** 2)
            if fit["p1db"] is not None:
                figures[f"p1db_poly_dbm_{label}"] = fit["p1db"]
    levels = [row["level_dbm"] for row in table]
    for name, curve in (("", "transducer_db"), ("pin_", "gain_db")):
        try:
            figures[f"p1db_{name}dbm_{label}"] = compression_point(levels, [row[curve] for row in table])
        except measure.MeasureError as error:
            problems.append(f"{label}: {error}")
    figures[f"gain_db_{label}"] = table[0]["gain_db"]
    return figures, notes, problems


def balance_figures(table, levels=BALANCE_LEVELS_DBM):
    chosen = {row["level_dbm"]: row["imbalance_db"] for row in table if row["level_dbm"] in levels}
    missing = set(levels) - set(chosen)
    if missing:
        raise measure.MeasureError(f"no imbalance at {sorted(missing)} dBm")
    figures = {f"imbalance_db_m{-level}": chosen[level] for level in levels}
    figures["imbalance_spread_db"] = max(chosen.values()) - min(chosen.values())
    return figures


def write_csv(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=CSV_FIELDS)
        writer.writeheader()
        for row in table:
            writer.writerow({name: f"{row[name]:.7g}" for name in CSV_FIELDS})


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="sahbal compression and balance against input level")
    parser.add_argument("--code", type=int, required=True, help="trim code held on the pins")
    parser.add_argument("--tones", default=",".join(TONES_HZ), help="tones to run, of " + ",".join(TONES_HZ))
    arguments = parser.parse_args()
    header, netlist = cal.setting("SIGNOFF_HEADER"), cal.setting("SIGNOFF_NETLIST")
    folder = Path(cal.setting("SIGNOFF_DIR"))
    labels = arguments.tones.split(",")
    unknown = [label for label in labels if label not in TONES_HZ]
    if unknown:
        raise measure.MeasureError(f"unknown tones {unknown}")

    table, figures, notes, problems = [], {"code": arguments.code}, [], []
    for label in labels:
        found, seconds = record(label, TONES_HZ[label], arguments.code, header, netlist, folder)
        figures[f"tran_cpu_s_{label}"] = seconds
        more, remarks, trouble = figures_of(label, found)
        figures |= more
        notes += remarks
        problems += trouble
        if label == BALANCE_TONE:
            figures |= balance_figures(found)
        table += found
        write_csv(folder / "records.csv", table)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # An expanding cubic is reported, not failed, since its intercept still gives the low-level products.
    for note in notes:
        print(f"Note: {note}")
    problems += unsettled(table)
    if problems:
        raise measure.MeasureError("; ".join(problems))


if __name__ == "__main__":
    measure.run(main)
