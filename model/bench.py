#!/usr/bin/env python3
# ==============================================================================
# bench.py    block runs, the balun's equations and their check
# ==============================================================================

import argparse
import csv
import re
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
TAGS = ("3g4", "4g0", "4g5")
TONE_HZ = 4.0e9
LIMIT_DB = 0.6
OFFSET_SEEDS = offset.SEEDS
CORE_SEEDS = range(201, 221)
MISMATCH_ARRAY_CODES = (0, 12, 31)
TONE_WINDOW_S = (20e-9, 40e-9)
SETTLE_TOLERANCE_DB = 0.05
CURVE_STEPS_DB = (-6, -4, -2, 0, 2, 4, 6)
DETECTOR_PINS = {"off": (0, 0, 0), "pass1": (1, 1, 0), "pass2": (1, 0, 1)}
SIGNAL_NODES = ("rfin", "src", "g2", "outp", "outn", "vx", "irep")
GROUND = "0"


def run(template, name, header, netlist, folder, params=None):
    return cal.simulate(name, cal.compose(template, header, netlist, params or {}), folder)


def run_with_control(template, name, header, netlist, folder, lines, params=None):
    """A deck with a second control section of the bench's own after the deck's."""
    text = cal.compose(template, header, netlist, params or {})
    head, end = text.rsplit(".end", 1)
    return cal.simulate(name, head + "\n".join([".control", *lines, ".endc", ""]) + ".end" + end, folder)


def ac_points(path, names):
    """Each named vector of an AC raw file at the model's frequencies."""
    plot = measure.plot(measure.read_raw(path), "AC")
    frequency = [value.real for value in measure.vector(plot, "frequency")]
    return {name: [measure.at_frequency(frequency, measure.vector(plot, name), point) for point in FREQUENCIES]
            for name in names}


NODE_VECTORS = ["v(outp)", "v(outn)", "v(xdut.vx)", "v(rfin)"]


def node_points(path):
    """The nodes at each of the model's frequencies, as the run gives them (per volt of a unit source)."""
    points = ac_points(path, NODE_VECTORS)
    return [[points[name][index] for name in NODE_VECTORS] for index in range(len(FREQUENCIES))]


def balance(nodes):
    """OUTP's tank voltage over OUTN's in dB, against VX as the cal bench takes it."""
    outp, outn, vx = nodes[:3]
    return measure.db20(outp - vx) - measure.db20(outn - vx)


def node_balance(nodes):
    """OUTP's amplitude over OUTN's against ground, as the detectors see them."""
    outp, outn = nodes[:2]
    return measure.db20(outp) - measure.db20(outn)


# ------------------------------------------------------------------------------
# Trim pins
# ------------------------------------------------------------------------------
# b0 is the fine unit and b1 to b5 the array, as the controller drives them.

def pin_params(code):
    if code not in model.CODES:
        raise measure.MeasureError(f"trim code {code} out of range")
    return cal.code_params(code)


def pin_lines(params, supply):
    """alter lines that set the fixture's trim pins as params would."""
    lines = []
    for name, bit in sorted(params.items()):
        match = re.fullmatch(r"b(\d+)", name)
        if not match:
            raise measure.MeasureError(f"trim pin parameter {name}")
        lines.append(f"alter vt{match[1]} dc = {bit * supply:g}")
    return lines


# ------------------------------------------------------------------------------
# Netlist topology
# ------------------------------------------------------------------------------
# The capacitors and coils around the signal path come from the netlist that
# is simulated, with their values printed by ngspice itself. Every node that
# is not one of the signal path's is AC ground; a coupling between two signal
# nodes that the equations do not hold goes to ground on both sides.

def spice_number(text):
    match = re.fullmatch(r"(?i)([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text)
    if not match:
        raise measure.MeasureError(f"{text} is no SPICE number")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
             "f": 1e-15}.get((match[2] or "").lower(), 1.0)
    return float(match[1]) * scale


def subckt(text, name):
    """A subcircuit's ports and element lines, lower case, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b(.*?)$(.*?)^\.ends", joined)
    if not match:
        raise measure.MeasureError(f"the netlist holds no {name}")
    ports = [word for word in match[1].lower().split() if "=" not in word]
    lines = [line.split() for line in match[2].lower().split("\n")]
    return ports, [words for words in lines if words and not words[0].startswith("*")]


def capacitors(rf_text, netlist_text):
    """(ngspice path, node, node) of every capacitor in sahbal_rf, lna_core and decap, in sahbal_rf's nets."""
    ports, lines = subckt(rf_text, "sahbal_rf")
    found = []
    for words in lines:
        if words[0].startswith("c"):
            found.append((f"c.xdut.xrf.{words[0]}", words[1], words[2]))
        elif "cap_cmim" in words:
            found.append((f"c.xdut.xrf.{words[0]}.c1", words[1], words[2]))
        elif words[0].startswith("x") and any(word in ("lna_core", "decap") for word in words[1:]):
            cell = next(word for word in words[1:] if word in ("lna_core", "decap"))
            child_ports, child_lines = subckt(netlist_text, cell)
            nets = words[1:words.index(cell)]
            if len(nets) != len(child_ports):
                raise measure.MeasureError(f"{words[0]} has {len(nets)} nets for {len(child_ports)} ports of {cell}")
            mapping = dict(zip(child_ports, nets))
            for child in child_lines:
                if child[0].startswith("c") and len(child) >= 4:
                    path = f"c.xdut.xrf.{words[0]}.{child[0]}"
                elif "cap_cmim" in child:
                    path = f"c.xdut.xrf.{words[0]}.{child[0]}.c1"
                else:
                    continue
                found.append((path, mapping.get(child[1], child[1]), mapping.get(child[2], child[2])))
    return found


def coils(rf_text):
    """Inductance of each coil in sahbal_rf, by its pair of nets."""
    _, lines = subckt(rf_text, "sahbal_rf")
    found = {}
    for words in lines:
        if "coil" in words:
            values = dict(word.split("=", 1) for word in words if "=" in word)
            if "l" not in values:
                raise measure.MeasureError(f"coil {words[0]} has no l=")
            found[frozenset(node if node in SIGNAL_NODES else GROUND for node in words[1:3])] = \
                spice_number(values["l"])
    return found


def pad(fixture_text):
    match = re.search(r"(?im)^\s*(cpad)\s+rfin\s+0\s+(\S+)", fixture_text)
    if not match:
        raise measure.MeasureError("the fixture holds no pad at rfin")
    return match[1].lower()


def resistors(netlist_text, ends):
    """Names of lna_core's rppd devices between the two nets."""
    _, lines = subckt(netlist_text, "lna_core")
    names = [words[0] for words in lines if "rppd" in words and set(words[1:3]) == set(ends)]
    if not names:
        raise measure.MeasureError(f"no rppd of lna_core lies between {' and '.join(ends)}")
    return names


def ground(node):
    return node if node in SIGNAL_NODES else GROUND


PAIRS = {
    frozenset(("rfin", "src")):  "c_dc",
    frozenset(("src", "g2")):    "c_c",
    frozenset(("src", "outp")):  "c_src_outp",
    frozenset(("g2", "outn")):   "c_g2_outn",
    frozenset(("irep", "src")):  "c_gate_src",
    frozenset(("irep", "outp")): "c_gate_outp",
}
NODE_PARAMETERS = {"irep": "c_gate"}


def sort_capacitors(values):
    """Each capacitance by the parameter it joins, and what was folded to ground."""
    sums = {name: 0.0 for name in PAIRS.values()}
    sums |= {NODE_PARAMETERS.get(node, f"c_{node}"): 0.0 for node in SIGNAL_NODES}
    folded = 0.0
    for (first, second), value in values:
        nodes = {ground(first), ground(second)}
        if nodes == {GROUND} or len(nodes) == 1:
            continue
        if GROUND in nodes:
            node = (nodes - {GROUND}).pop()
            sums[NODE_PARAMETERS.get(node, f"c_{node}")] += value
        elif frozenset(nodes) in PAIRS:
            sums[PAIRS[frozenset(nodes)]] += value
        else:
            for node in nodes:
                sums[NODE_PARAMETERS.get(node, f"c_{node}")] += value
            folded += value
    return sums, folded


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

MOS_VARIABLES = ("gm", "gmb", "gds", "cdd", "cdg", "cds", "csd", "csg", "css", "cgg", "cgd", "cgs", "cgsol", "cgdol",
                 "cjs", "cjd", "sid")


def operating_point(header, netlist, folder):
    """Devices at the whole circuit's operating point and the value of every capacitor (model_op.sp)."""
    netlist_text = Path(netlist).read_text()
    rf_text = (ROOT / "circuits/sahbal.spice").read_text()
    roles = cal.core_devices(netlist_text)
    devices = {"m1": (roles["m1"], "nsg13_lv_pmos"), "m2": (roles["m2"], "nsg13_lv_nmos")}
    lines = []
    for names, kind in devices.values():
        for name in names:
            lines += [f"print @n.xdut.xrf.xcore.{name}.{kind}[{variable}]" for variable in MOS_VARIABLES + ("tk",)]
    r1_names, rb_names = roles["loads"], resistors(netlist_text, ("g2", "vg2"))
    lines += [f"print @n.xdut.xrf.xcore.{name}.nr1[r_dc]" for name in r1_names + rb_names]
    found = capacitors(rf_text, netlist_text)
    found.append((pad((ROOT / "benches/rf_fixture.sp").read_text()), "rfin", GROUND))
    lines += [f"print @{path}[capacitance]" for path, _, _ in found]
    log = run_with_control("model_op.sp", "op", header, netlist, folder, lines)
    cal.operating_point("op", log)

    def value(path):
        return measure.printed(log, f"@{path}")

    mos = {}
    for role, (names, kind) in devices.items():
        mos[role] = model.Mos(**{variable: sum(value(f"n.xdut.xrf.xcore.{name}.{kind}[{variable}]")
                                               for name in names) for variable in MOS_VARIABLES})
    temperature = value(f"n.xdut.xrf.xcore.{roles['m1'][0]}.{devices['m1'][1]}[tk]")

    # r_ac leaves out the two contact resistances, which r_dc holds; at the few millivolts
    # across R1 and Rb, r_dc is the small-signal resistance between the terminals
    def parallel(names):
        return 1 / sum(1 / value(f"n.xdut.xrf.xcore.{name}.nr1[r_dc]") for name in names)

    caps, folded = sort_capacitors([((first, second), value(f"{path}[capacitance]")) for path, first, second in found])
    inductors = coils(rf_text)
    try:
        l1 = inductors[frozenset(("outp", "vx"))]
        l2 = inductors[frozenset(("vx", "outn"))]
        l3 = inductors[frozenset(("src", GROUND))]
    except KeyError as error:
        raise measure.MeasureError(f"no coil between {set(error.args[0])}") from None
    parameters = model.Parameters(m1=mos["m1"], m2=mos["m2"], l1=l1, l2=l2, l3=l3, r1=parallel(r1_names),
                                  rb=parallel(rb_names), temperature=temperature, **caps)
    return parameters, folded


def trim_arrays(header, netlist, folder):
    """The array's conductance and capacitance at every code and frequency (blocks/trim.sp)."""
    log = run("blocks/trim.sp", "trim", header, netlist, folder)
    return [([1e-6 * measure.printed(log, f"g_{tag}_us_{code}") for code in model.ARRAY_CODES],
             [1e-15 * measure.printed(log, f"c_{tag}_ff_{code}") for code in model.ARRAY_CODES]) for tag in TAGS]


def fine_units(header, netlist, folder):
    """The fine unit off and on at each frequency (blocks/trim_fine.sp)."""
    log = run("blocks/trim_fine.sp", "trim_fine", header, netlist, folder)
    return [([1e-6 * measure.printed(log, f"g_fine_{tag}_us_{state}") for state in (0, 1)],
             [1e-15 * measure.printed(log, f"c_fine_{tag}_ff_{state}") for state in (0, 1)]) for tag in TAGS]


def detector_loads(header, netlist, folder):
    """The detector path's admittance on each output in each state (model_loads.sp)."""
    loads = [({}, {}) for _ in TAGS]
    for state, (enable, path_a, path_b) in DETECTOR_PINS.items():
        log = run("model_loads.sp", f"loads_{state}", header, netlist, folder,
                  {"en": enable, "sa": path_a, "sb": path_b})
        for index, tag in enumerate(TAGS):
            loads[index][0][state] = [1e-6 * measure.printed(log, f"g_{side}_{tag}_us") for side in ("outp", "outn")]
            loads[index][1][state] = [1e-15 * measure.printed(log, f"c_{side}_{tag}_ff") for side in ("outp", "outn")]
    return loads


def tone_shift(code, header, netlist, folder):
    """The tone's shifts from the small-signal balance and OUTP's tone amplitude (model_tone.sp).

    Both are differences within one deck at one code: the tone's compression, across the tanks
    and at the outputs against ground."""
    log = run("model_tone.sp", "tone", header, netlist, folder, pin_params(code))
    cal.operating_point("tone", log)
    small = node_points(folder / "model_tone_off.raw")[FREQUENCIES.index(TONE_HZ)]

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
    return balance(late) - balance(small), node_balance(late) - node_balance(small), abs(late[0])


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
    supply = float(cal.setting("SIGNOFF_VDDA"))
    index = FREQUENCIES.index(TONE_HZ)
    lines = []
    for array_code in MISMATCH_ARRAY_CODES:
        lines += pin_lines(pin_params(array_code << model.FINE_BITS), supply)
        lines += ["ac lin 12 3.4e9 4.5e9", f"write model_mismatch_{array_code}.raw v(rfin) v(outp) v(outn) v(xdut.vx)"]
    balances, spans = [], []
    for seed in CORE_SEEDS:
        seeded = folder / f"header_{seed:03d}.spice"
        seeded.write_text(offset.mismatch_header(header_text, seed, offset.library_sections))
        log = run_with_control("model_mismatch.sp", f"mismatch_{seed:03d}", seeded, netlist, folder, lines)
        cal.operating_point(f"mismatch_{seed:03d}", log)
        by_code = {code: balance(node_points(folder / f"model_mismatch_{code}.raw")[index])
                   for code in MISMATCH_ARRAY_CODES}
        balances.append(by_code[model.RESET_CODE >> model.FINE_BITS])
        spans.append(by_code[MISMATCH_ARRAY_CODES[-1]] - by_code[MISMATCH_ARRAY_CODES[0]])
    return balances, spans


# ------------------------------------------------------------------------------
# Check: the whole circuit's AC and .noise
# ------------------------------------------------------------------------------

def transistors(code, header, netlist, folder):
    """Gain, tank balance, S11 and noise figure of the whole circuit at the code (benches/ac.sp, noise.sp)."""
    params = pin_params(code)
    log = run("ac.sp", "ac", header, netlist, folder, params)
    cal.operating_point("ac", log)
    points = node_points(folder / "ac.raw")
    gains = [measure.db20((outp - outn) / rfin) for outp, outn, _, rfin in points]
    balances = [balance(nodes) for nodes in points]
    s11 = [measure.db20(2 * rfin - 1) for _, _, _, rfin in points]

    log = run("noise.sp", "noise", header, netlist, folder, params)
    cal.operating_point("noise", log)
    noise = measure.plot(measure.read_raw(folder / "noise.raw"), "Noise Spectral")
    frequency = measure.vector(noise, "frequency")
    inoise = measure.vector(noise, "inoise_spectrum")
    figures = [measure.noise_figure_db(measure.at_frequency(frequency, inoise, point)) for point in FREQUENCIES]
    return model.Check(code=code, frequencies=list(FREQUENCIES), gain_db=gains, balance_db=balances,
                       nf_db=figures), s11


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def write_draws(path, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["draw", "untrimmed_db", "trimmed_db", "pass1", "pass2", "code"])
        for number, result in enumerate(results):
            writer.writerow([number, f"{result.untrimmed_db:.5f}", f"{model.imbalance_after_trim(result):.5f}",
                             result.first, result.second, result.code])


def bands(arrays, fines, loads):
    return [model.Band(frequency=frequency, trim_g=array[0], trim_c=array[1], fine_g=fine[0], fine_c=fine[1],
                       detector_g=load[0], detector_c=load[1])
            for frequency, array, fine, load in zip(FREQUENCIES, arrays, fines, loads)]


def tank_balance_code(parameters, band):
    return min(model.CODES, key=lambda code: abs(model.tank_balance_db(parameters, band, code)))


def main():
    parser = argparse.ArgumentParser(description="sahbal behavioural model against its block runs")
    parser.parse_args()
    header, netlist = cal.setting("SIGNOFF_HEADER"), cal.setting("SIGNOFF_NETLIST")
    folder = Path(cal.setting("SIGNOFF_DIR"))

    parameters, folded = operating_point(header, netlist, folder)
    arrays = trim_arrays(header, netlist, folder)
    fines = fine_units(header, netlist, folder)
    band_set = bands(arrays, fines, detector_loads(header, netlist, folder))
    tone_band = band_set[FREQUENCIES.index(TONE_HZ)]

    tone_code = tank_balance_code(parameters, tone_band)
    tank_shift_db, search_shift_db, outp_amplitude = tone_shift(tone_code, header, netlist, folder)
    detector, common_v = detector_curve(outp_amplitude, header, netlist, folder)
    offsets_v = offsets(common_v, header, netlist, folder)
    balances_db, spans_db = core_mismatch(header, netlist, folder)

    circuit = model.Circuit(parameters=parameters, bands=band_set, tone_hz=TONE_HZ, detector=detector,
                            outp_amplitude=outp_amplitude, tone_code=tone_code, tone_shift_db=tank_shift_db,
                            search_shift_db=search_shift_db)
    spread = model.spread_from_samples(balances_db, spans_db, offsets_v)
    nominal = model.calibrate(circuit, model.Draw())
    samples = model.draws(spread, model.DRAWS, numpy.random.default_rng(model.DRAW_SEED))
    results = [model.calibrate(circuit, draw) for draw in samples]
    write_draws(folder / "draws.csv", results)
    worst = max(range(model.DRAWS), key=lambda number: model.imbalance_after_trim(results[number]))

    circuit.check, s11_transistors = transistors(nominal.code, header, netlist, folder)
    differences = model.agreement(circuit)
    (folder / "parameters.json").write_text(model.to_json(circuit, spread, cal.setting("SIGNOFF_CORNER")))

    g0_codes, step_s = model.g0_codes(circuit)
    conditions = model.conditions(parameters, tone_band, nominal.code)
    s11_model = [model.db20(model.s11(parameters, band, "off", nominal.code)) for band in band_set]
    omega = tone_band.omega()
    capacitance = {"outp": model.outp_shunt(parameters, tone_band, "off").imag / omega,
                   "outn": model.outn_shunt(parameters, tone_band, "off", nominal.code).imag / omega}

    figures = {
        "yield_pct": model.yield_pct(results, LIMIT_DB),
        "gain_error_db": abs(model.worst(differences["gain"])),
        "balance_error_db": abs(model.worst(differences["balance"])),
        "nf_error_db": abs(model.worst(differences["nf"])),
        "s11_error_db": abs(model.worst([m - t for m, t in zip(s11_model, s11_transistors)])),
    }
    for kind in ("gain", "balance", "nf"):
        figures |= {f"{kind}_error_{tag}_db": value for tag, value in zip(TAGS, differences[kind])}
    index = FREQUENCIES.index(TONE_HZ)
    figures |= {
        "model_gain_db": circuit.check.gain_db[index] + differences["gain"][index],
        "transistor_gain_db": circuit.check.gain_db[index],
        "model_nf_3g4_db": circuit.check.nf_db[0] + differences["nf"][0],
        "transistor_nf_3g4_db": circuit.check.nf_db[0],
        "model_balance_db": circuit.check.balance_db[index] + differences["balance"][index],
        "transistor_balance_db": circuit.check.balance_db[index],
        "code": nominal.code,
        "pass1_code": nominal.first,
        "pass2_code": nominal.second,
        "balance_code": tone_code,
        "worst_imbalance_db": model.imbalance_after_trim(results[worst]),
        "worst_draw": worst,
        "worst_offset_mv": 1e3 * samples[worst].offset_v,
        "worst_untrimmed_db": results[worst].untrimmed_db,
        "worst_pass1_code": results[worst].first,
        "worst_pass2_code": results[worst].second,
        "clipped_pct": 100.0 * sum(result.clipped for result in results) / (2 * len(results)),
        "law_g0_codes": g0_codes,
        "trim_step_us": 1e6 * step_s * (1 << model.FINE_BITS),
        "tone_shift_db": tank_shift_db,
        "search_shift_db": search_shift_db,
        "outp_tone_mv": 1e3 * outp_amplitude,
        "detector_slope_mv_per_db": detector.slope_mv_per_db(outp_amplitude),
        "balance_sigma_db": spread.balance_sigma_db,
        "step_sigma_pct": 100 * spread.step_sigma,
        "offset_mean_mv": 1e3 * spread.offset_mean_v,
        "offset_sigma_mv": 1e3 * spread.offset_sigma_v,
        "gm1_ms": 1e3 * parameters.m1.gm,
        "gmb1_ms": 1e3 * parameters.m1.gmb,
        "gds1_ms": 1e3 * parameters.m1.gds,
        "gm2_ms": 1e3 * parameters.m2.gm,
        "gds2_ms": 1e3 * parameters.m2.gds,
        "r1_ohm": parameters.r1,
        "c_outp_ff": 1e15 * parameters.c_outp,
        "c_outn_ff": 1e15 * parameters.c_outn,
        "c_outp_node_ff": 1e15 * capacitance["outp"],
        "c_outn_node_ff": 1e15 * capacitance["outn"],
        "c_folded_ff": 1e15 * folded,
        "tank1_ohm": conditions["r1_ohm"],
        "tank2_ohm": conditions["r2_ohm"],
        "cc_divider": conditions["divider"],
        "balance_gm1_r1": conditions["gm1_r1"],
        "balance_gm2_r2": conditions["gm2_r2"],
        "cancel_r1_over_rs": conditions["r1_over_rs"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    measure.run(main)
