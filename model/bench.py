#!/usr/bin/env python3
# ==============================================================================
# bench.py    block runs, mismatch draws and the model's agreement
# ==============================================================================

import argparse
import csv
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import cal  # noqa: E402
import measure  # noqa: E402
import offset  # noqa: E402
import sahbal_model as model  # noqa: E402

FREQUENCIES = (3.4e9, 4.0e9, 4.5e9)
TONE_HZ = 4.0e9
LIMIT_DB = 0.6
OFFSET_SEEDS = offset.SEEDS
CORE_SEEDS = range(201, 221)
MISMATCH_CODES = (0, 12, 31)
TONE_WINDOW_S = (20e-9, 40e-9)
SETTLE_TOLERANCE_DB = 0.05
CURVE_STEPS_DB = (-6, -4, -2, 0, 2, 4, 6)


def run(template, name, header, netlist, folder, params=None):
    return cal.simulate(name, cal.compose(template, header, netlist, params or {}), folder)


def ac_points(path, names):
    """Each named vector of an AC raw file at the model's frequencies."""
    plot = measure.plot(measure.read_raw(path), "AC")
    frequency = [value.real for value in measure.vector(plot, "frequency")]
    return {name: [measure.at_frequency(frequency, measure.vector(plot, name), point) for point in FREQUENCIES]
            for name in names}


NODE_VECTORS = ["v(outp)", "v(outn)", "v(xdut.vx)", "v(rfin)"]


def node_points(path):
    """The model's nodes at each of its frequencies, as the run gives them (per volt of a unit source)."""
    points = ac_points(path, NODE_VECTORS)
    return [[points[name][index] for name in NODE_VECTORS] for index in range(len(FREQUENCIES))]


def balance(nodes):
    """OUTP's tank voltage over OUTN's in dB, against VX as the cal bench takes it."""
    outp, outn, vx = nodes[:3]
    return measure.db20(outp - vx) - measure.db20(outn - vx)


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def trim_arrays(header, netlist, folder):
    """Conductance and capacitance of the array alone at every code (blocks/trim.sp)."""
    log = run("blocks/trim.sp", "trim", header, netlist, folder)
    arrays = []
    for frequency, tag in zip(FREQUENCIES, ("3g4", "4g0", "4g5")):
        arrays.append(model.TrimArray(
            frequency=frequency,
            conductance=[1e-6 * measure.printed(log, f"g_{tag}_us_{code}") for code in model.CODES],
            capacitance=[1e-15 * measure.printed(log, f"c_{tag}_ff_{code}") for code in model.CODES]))
    return arrays


def core_sweep(header, netlist, folder):
    """Node voltages per volt of EMF at every code, and each node for a unit current into OUTN (model_core.sp)."""
    log = run("model_core.sp", "core", header, netlist, folder)
    cal.operating_point("core", log)
    from_outn = node_points(folder / "model_outn.raw")
    voltages = [node_points(folder / f"model_rf_{code}.raw") for code in model.CODES]
    return voltages, from_outn


def branches(voltages, from_outn):
    """Each frequency's parameters from the reset code's runs."""
    return [model.branch_parameters(frequency, voltages[model.RESET_CODE][index], from_outn[index])
            for index, frequency in enumerate(FREQUENCIES)]


def node_balance(nodes):
    """OUTP's amplitude over OUTN's against ground, as the detectors see them."""
    outp, outn = nodes[:2]
    return measure.db20(outp) - measure.db20(outn)


def tone_shift(code, header, netlist, folder):
    """The tone's shifts from the small-signal balance and OUTP's tone amplitude (model_tone.sp).

    The tank balance shift is what the cal bench's tone imbalance adds after calibration. The
    detectors compare the outputs against ground with the detectors on, so the shift that the
    search sees adds the detector load's change to the tone's shift of the node balance."""
    log = run("model_tone.sp", "tone", header, netlist, folder, cal.code_params(code))
    cal.operating_point("tone", log)
    index = FREQUENCIES.index(TONE_HZ)
    small_off = node_points(folder / "model_tone_off.raw")[index]
    small_on = node_points(folder / "model_tone_on.raw")[index]

    run_plot = measure.plot(measure.read_raw(folder / "model_tone.raw"), "Transient")
    time = measure.vector(run_plot, "time")

    def tones(window):
        return [measure.phasor(time, measure.vector(run_plot, name), TONE_HZ, *window) for name in NODE_VECTORS]

    # the window's halves must agree: VX rings after the tone starts and leaks into a short phasor
    start, stop = TONE_WINDOW_S
    middle = (start + stop) / 2
    late, first_half, second_half = tones(TONE_WINDOW_S), tones((start, middle)), tones((middle, stop))
    for measure_balance in (balance, node_balance):
        moved = measure_balance(second_half) - measure_balance(first_half)
        if abs(moved) > SETTLE_TOLERANCE_DB:
            raise measure.MeasureError(f"the tone balance moves {moved:+.3f} dB between its window's halves")
    tank_shift = balance(late) - balance(small_off)
    search_shift = node_balance(late) - node_balance(small_off) + node_balance(small_on) - node_balance(small_off)
    return tank_shift, search_shift, abs(late[0])


def detector_curve(amplitude, header, netlist, folder):
    """The detector's drop against amplitude about the tone at OUTP (model_detector.sp)."""
    log = run("model_detector.sp", "detector", header, netlist, folder, {"amplitude": amplitude})
    a = [measure.printed(log, f"a{step}") for step in range(4)]
    b = [measure.printed(log, f"b{step}") for step in range(4)]
    for name, last, early in (("A", a[3], "a3_early"), ("B", b[3], "b3_early")):
        if abs(measure.printed(log, early) - last) > 0.1e-3:
            raise measure.MeasureError(f"detector {name} has not settled in its last step")
    # A steps up from the common level and B down; each detector's own level at 0 dB is its reference
    levels = {0: 0.0}
    for step in (1, 2, 3):
        levels[2 * step] = a[0] - a[step]
        levels[-2 * step] = b[0] - b[step]
    steps = sorted(levels)
    if steps != list(CURVE_STEPS_DB):
        raise measure.MeasureError(f"detector curve steps {steps}")
    lowest = levels[steps[0]]
    curve = model.Detector(amplitudes=[amplitude * 10 ** (step / 20) for step in steps],
                           drops=[levels[step] - lowest for step in steps])
    return curve, measure.printed(log, "common_v")


def offsets(common_v, header, netlist, folder):
    """Pair and comparator offsets over the offset bench's 20 seeds (benches/offset.py)."""
    header_text = Path(header).read_text()
    totals = []
    for seed in OFFSET_SEEDS:
        pair_mv, comparator_mv = offset.sample(seed, header_text, netlist, folder, common_v)
        totals.append(1e-3 * offset.total_offset(pair_mv, comparator_mv))
    return totals


def core_mismatch(header, netlist, folder):
    """Untrimmed balance and trim span over 20 seeds of the whole circuit (model_mismatch.sp)."""
    header_text = Path(header).read_text()
    index = FREQUENCIES.index(TONE_HZ)
    balances, spans = [], []
    for seed in CORE_SEEDS:
        seeded = folder / f"header_{seed:03d}.spice"
        seeded.write_text(offset.mismatch_header(header_text, seed, offset.library_sections))
        log = run("model_mismatch.sp", f"mismatch_{seed:03d}", seeded, netlist, folder)
        cal.operating_point(f"mismatch_{seed:03d}", log)
        by_code = {code: balance(node_points(folder / f"model_mismatch_{code}.raw")[index])
                   for code in MISMATCH_CODES}
        balances.append(by_code[model.RESET_CODE])
        spans.append(by_code[31] - by_code[0])
    return balances, spans


def transistor_gain(code, header, netlist, folder):
    """Differential gain at 4 GHz from the whole circuit's AC at the code (benches/ac.sp)."""
    log = run("ac.sp", "ac", header, netlist, folder, cal.code_params(code))
    cal.operating_point("ac", log)
    points = ac_points(folder / "ac.raw", ["v(rfin)", "v(outp)", "v(outn)"])
    index = FREQUENCIES.index(TONE_HZ)
    return measure.db20((points["v(outp)"][index] - points["v(outn)"][index]) / points["v(rfin)"][index])


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def law_error(voltages, branch_set, arrays):
    """Largest distance of the model's balance and gain from the swept AC's over codes and frequencies."""
    worst = 0.0
    for index in range(len(FREQUENCIES)):
        for code in model.CODES:
            outp, outn, _, rfin = voltages[code][index]
            worst = max(worst,
                        abs(model.balance_db(branch_set[index], arrays[index], code) - balance(voltages[code][index])),
                        abs(model.differential_gain_db(branch_set[index], arrays[index], code)
                            - measure.db20((outp - outn) / rfin)))
    return worst


def balance_code(branches_4g, array_4g):
    return min(model.CODES, key=lambda code: abs(model.balance_db(branches_4g, array_4g, code)))


def write_draws(path, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["draw", "untrimmed_db", "trimmed_db", "pass1", "pass2", "code"])
        for number, result in enumerate(results):
            writer.writerow([number, f"{result.untrimmed_db:.5f}", f"{model.imbalance_after_trim(result):.5f}",
                             result.first, result.second, result.code])


def main():
    parser = argparse.ArgumentParser(description="sahbal behavioural model against its block runs")
    parser.parse_args()
    header, netlist = cal.setting("SIGNOFF_HEADER"), cal.setting("SIGNOFF_NETLIST")
    folder = Path(cal.setting("SIGNOFF_DIR"))
    index = FREQUENCIES.index(TONE_HZ)

    arrays = trim_arrays(header, netlist, folder)
    voltages, from_outn = core_sweep(header, netlist, folder)
    branch_set = branches(voltages, from_outn)
    code_at_balance = balance_code(branch_set[index], arrays[index])
    tank_shift_db, search_shift_db, outp_amplitude = tone_shift(code_at_balance, header, netlist, folder)
    detector, common_v = detector_curve(outp_amplitude, header, netlist, folder)
    offsets_v = offsets(common_v, header, netlist, folder)
    balances_db, spans_db = core_mismatch(header, netlist, folder)

    circuit = model.Circuit(branches=branch_set[index], trim=arrays[index], detector=detector,
                            outp_amplitude=outp_amplitude, tone_shift_db=tank_shift_db,
                            search_shift_db=search_shift_db)
    spread = model.spread_from_samples(balances_db, spans_db, offsets_v)
    nominal = model.calibrate(circuit, model.Draw())
    samples = model.draws(spread, model.DRAWS, numpy.random.default_rng(model.DRAW_SEED))
    results = [model.calibrate(circuit, draw) for draw in samples]
    write_draws(folder / "draws.csv", results)
    worst = max(range(model.DRAWS), key=lambda number: model.imbalance_after_trim(results[number]))

    model_gain = model.differential_gain_db(circuit.branches, circuit.trim, nominal.code)
    transistors = transistor_gain(nominal.code, header, netlist, folder)
    g0_codes, step_s = model.outn_law(circuit.branches, circuit.trim)

    (folder / "parameters.json").write_text(model.to_json(circuit, spread, cal.setting("SIGNOFF_CORNER")))

    figures = {
        "yield_pct": model.yield_pct(results, LIMIT_DB),
        "gain_error_db": abs(model_gain - transistors),
        "model_gain_db": model_gain,
        "transistor_gain_db": transistors,
        "code": nominal.code,
        "pass1_code": nominal.first,
        "pass2_code": nominal.second,
        "balance_code": code_at_balance,
        "worst_imbalance_db": model.imbalance_after_trim(results[worst]),
        "worst_draw": worst,
        "worst_offset_mv": 1e3 * samples[worst].offset_v,
        "worst_untrimmed_db": results[worst].untrimmed_db,
        "worst_pass1_code": results[worst].first,
        "worst_pass2_code": results[worst].second,
        "clipped_pct": 100.0 * sum(result.clipped for result in results) / (2 * len(results)),
        "law_error_db": law_error(voltages, branch_set, arrays),
        "law_g0_codes": g0_codes,
        "trim_step_us": 1e6 * step_s,
        "tone_shift_db": tank_shift_db,
        "search_shift_db": search_shift_db,
        "outp_tone_mv": 1e3 * outp_amplitude,
        "detector_slope_mv_per_db": detector.slope_mv_per_db(outp_amplitude),
        "balance_sigma_db": spread.balance_sigma_db,
        "step_sigma_pct": 100 * spread.step_sigma,
        "offset_mean_mv": 1e3 * spread.offset_mean_v,
        "offset_sigma_mv": 1e3 * spread.offset_sigma_v,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    measure.run(main)
