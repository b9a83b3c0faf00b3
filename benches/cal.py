#!/usr/bin/env python3
# ==============================================================================
# cal.py    calibration transient, then small-signal benches at its code
# ==============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import measure  # noqa: E402
import figures as flow_figures  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

REPLICA_UNITS = 33
VREF_A = 4e-6
TOLERANCE = 0.20
SERVO_TOLERANCE_V = 0.02
BAND = (3.4e9, 4.5e9)
TONE_HZ = 4.0e9
# trim0 is the half-unit LSB, so the reset code 24 is the array's code 12
BITS = 6
RESET_CODE = 24
RELEASE_S = 50e-9
UNTRIMMED_WINDOW_S = (25e-9, 45e-9)
SETTLE_AFTER_DONE_S = 20e-9
WINDOW_S = 20e-9
VX_SPAN_S = 1e-9
VX_TOLERANCE_V = 2e-3
CONTROLLER = ROOT / "build/cosim/sahbal_cal_cosim.so"
ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                    r"^\s*\.?meas\w*\s.*failed!|no such vector|cannot open|singular matrix(?!:\s+check node \S+#NOI\s*$)")
# KLU's note on a singular first matrix of an operating point, which ngspice then solves by gmin stepping
RECOVERED = re.compile(r"(?im)^\s*warning: singular matrix:\s+check node \S+\s*\n\s*"
                       r"note: starting dynamic gmin stepping\s*\n\s*note: dynamic gmin stepping completed\s*$")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def setting(name):
    value = os.environ.get(name)
    if not value:
        raise measure.MeasureError(f"{name} is not set; run this through signoff")
    return value


def compose(template, header, netlist, params):
    """A runnable deck: the kit and cells that signoff gives, the top level, the bench and its overrides."""
    lines = (BENCHES / template).read_text().split("\n")
    body = []
    for line in lines[1:]:
        match = re.match(r"(?i)\s*\.include\s+(\S+)", line)
        if match:
            body.append(f'.include "{(BENCHES / match[1]).resolve()}"')
        elif line.strip().lower() != ".end":
            body.append(line)
    text = [lines[0], f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT / "circuits/sahbal.spice"}"', *body]
    text += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(text + [".end", ""])


def problem(output):
    """The first line of ngspice's output that means a failed run, or None.

    A singular-matrix warning passes only where gmin stepping is seen to complete right after it."""
    return ERRORS.search(RECOVERED.sub("", output))


def simulate(name, text, folder):
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    output = log.read_text(errors="replace") if log.exists() else ""
    bad = problem(output + done.stdout)
    if done.returncode or bad:
        reason = bad[0].strip() if bad else f"exit {done.returncode}"
        raise measure.MeasureError(f"ngspice {name}: {reason}; see {log}")
    return output


def operating_point(name, log):
    """RFIN at 0 V, VX at half the rail and VDDL drawing what the replica asks for, or no figure means anything.

    The constant-gm bias moves the current by tens of percent over corners, so the budget is the
    replica's own current times the 32 units of M1 and the replica itself, plus the reference divider."""
    rfin = measure.printed(log, "v(rfin)")
    vx = measure.printed(log, "v(xdut.vx)")
    supply = -measure.printed(log, "i(vddl)")
    budget = REPLICA_UNITS * abs(measure.printed(log, "@n.xdut.xbias.xsink.xsink.nsg13_lv_nmos[ids]")) + VREF_A
    rail = float(setting("SIGNOFF_VDD"))
    if abs(rfin) > 1e-3:
        raise measure.MeasureError(f"{name}: RFIN at {rfin:.4g} V, not 0 V")
    if abs(vx - rail / 2) > SERVO_TOLERANCE_V:
        raise measure.MeasureError(f"{name}: VX at {vx:.4f} V, not half of {rail} V")
    if abs(supply / budget - 1) > TOLERANCE:
        raise measure.MeasureError(f"{name}: VDDL draws {supply * 1e3:.3f} mA, outside 20% of {budget * 1e3:.3f} mA")
    return supply


# ------------------------------------------------------------------------------
# Noise groups
# ------------------------------------------------------------------------------
# An extracted core numbers its devices afresh, so M1, M2 and R1 are found by
# their terminals in the netlist that is simulated, schematic or extracted.
# Each of M1's fingers is a device of its own there.

CORE_ROLES = {
    "m1":    ("sg13_lv_pmos", {"outp", "src"}, "irep"),
    "m2":    ("sg13_lv_nmos", {"outn", "vss"}, "g2"),
    "loads": ("rppd", {"outp", "vx"}, None),
}


def core_devices(text):
    """Names of M1's, M2's and R1's devices in lna_core, lower case, by role."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(r"(?ims)^\.subckt\s+lna_core\b.*?$(.*?)^\.ends", joined)
    if not match:
        raise measure.MeasureError("the netlist holds no lna_core")
    roles = {role: [] for role in CORE_ROLES}
    for line in match[1].lower().split("\n"):
        words = line.split()
        if not words or not words[0].startswith("x"):
            continue
        for role, (model, ends, gate) in CORE_ROLES.items():
            if model not in words:
                continue
            nodes = words[1:words.index(model)]
            if gate is None and set(nodes[:2]) == ends or gate and nodes[1] == gate and {nodes[0], nodes[2]} == ends:
                roles[role].append(words[0])
    for role, names in roles.items():
        if not names:
            raise measure.MeasureError(f"no device of lna_core has the terminals of {role}")
    return roles


def core_pattern(names):
    return r"^\w\.xdut\.xrf\.xcore\.(%s)\." % "|".join(re.escape(name) for name in names)


def noise_groups(roles):
    return {
        "l3":    r"^\w\.xdut\.xrf\.xl3\.",
        "m1":    core_pattern(roles["m1"]),
        "m2":    core_pattern(roles["m2"]),
        "loads": r"^\w\.xdut\.xrf\.(xl1|xl2|xtrim)\.|" + core_pattern(roles["loads"]),
    }


# ------------------------------------------------------------------------------
# Small-signal figures at one code
# ------------------------------------------------------------------------------

def code_params(code):
    if not 0 <= code < 1 << BITS:
        raise measure.MeasureError(f"trim code {code} out of range")
    return {f"b{bit}": (code >> bit) & 1 for bit in range(BITS)}


def small_signal(code, header, netlist, folder):
    figures = {}
    params = code_params(code)

    log = simulate("ac", compose("ac.sp", header, netlist, params), folder)
    figures["op_vddl_ma"] = operating_point("ac", log) * 1e3
    ac = measure.plot(measure.read_raw(folder / "ac.raw"), "AC")
    frequency = [value.real for value in measure.vector(ac, "frequency")]
    rfin, outp, outn, vx = (measure.vector(ac, name) for name in ("v(rfin)", "v(outp)", "v(outn)", "v(xdut.vx)"))
    gain = [measure.db20((p - n) / i) for p, n, i in zip(outp, outn, rfin)]
    figures["gain_min_db"] = measure.worst(gain, "min")
    figures["gain_4g_db"] = measure.at_frequency(frequency, gain, TONE_HZ)
    balance = [measure.db20((p - x) / (n - x)) for p, n, x in zip(outp, outn, vx)]
    figures["ac_imbalance_db"] = measure.at_frequency(frequency, balance, TONE_HZ)

    log = simulate("sp", compose("sp.sp", header, netlist, params), folder)
    operating_point("sp", log)
    sp = measure.plot(measure.read_raw(folder / "sp.raw"), "S")
    figures["s11_max_db"] = measure.worst([measure.db20(value) for value in measure.vector(sp, "s_1_1")], "max")

    log = simulate("noise", compose("noise.sp", header, netlist, params), folder)
    operating_point("noise", log)
    noise = measure.plot(measure.read_raw(folder / "noise.raw"), "Noise Spectral")
    frequency = measure.vector(noise, "frequency")
    inoise, onoise = measure.vector(noise, "inoise_spectrum"), measure.vector(noise, "onoise_spectrum")
    figure = [measure.noise_figure_db(value) for value in inoise]
    figures["nf_max_db"] = measure.worst(figure, "max")
    figures["nf_3g4_db"] = measure.at_frequency(frequency, figure, BAND[0])
    low = frequency.index(measure.at_frequency(frequency, frequency, BAND[0]))
    source = 4 * measure.BOLTZMANN * measure.T_REFERENCE * 50.0 * (onoise[low] / inoise[low]) ** 2
    totals = measure.device_totals(noise)
    roles = core_devices(Path(netlist).read_text())
    shares = measure.noise_shares(totals, low, noise_groups(roles), source)
    excess = 10 ** (figures["nf_3g4_db"] / 10) - 1
    if abs(sum(shares.values()) / excess - 1) > 0.02:
        raise measure.MeasureError(f"noise shares add to {sum(shares.values()):.3f}, not F - 1 = {excess:.3f}")
    for name, share in shares.items():
        figures[f"share_{name}"] = share
    resistors = measure.noise_shares(totals, low, {"rppd": core_pattern(roles["loads"]), "coil": r"\.xl[12]\.r1$"},
                                     source)
    for name in ("rppd", "coil"):
        if resistors[name] <= 0:
            raise measure.MeasureError(f"the {name} resistors make no noise")
        figures[f"share_{name}"] = resistors[name]
    return figures


def ac_balance(code, header, netlist, folder):
    """The tank balance at 4 GHz from the AC at a code, run in a folder of its own."""
    folder.mkdir(exist_ok=True)
    log = simulate("ac", compose("ac.sp", header, netlist, code_params(code)), folder)
    operating_point(f"ac at code {code}", log)
    ac = measure.plot(measure.read_raw(folder / "ac.raw"), "AC")
    frequency = [value.real for value in measure.vector(ac, "frequency")]
    outp, outn, vx = (measure.at_frequency(frequency, measure.vector(ac, name), TONE_HZ)
                      for name in ("v(outp)", "v(outn)", "v(xdut.vx)"))
    return measure.db20((outp - vx) / (outn - vx))


def unit_step_db(below, above, balance_below, balance_above):
    """The balance's rise over one unit of the array, two codes of the half-unit LSB, from two codes about the
    calibrated one. A larger code loads OUTN more, so the balance must rise with the code."""
    if not above > below:
        raise measure.MeasureError(f"codes {below} and {above} do not rise")
    step = (balance_above - balance_below) * 2 / (above - below)
    if not step > 0:
        raise measure.MeasureError(f"the balance falls by {-step:.4f} dB a unit between codes {below} and {above}")
    return step


def residual(code, imbalance_db, header, netlist, folder):
    """The imbalance after trim in units of the array's step at the code reached."""
    below, above = max(code - 1, 0), min(code + 1, (1 << BITS) - 1)
    balances = [ac_balance(neighbour, header, netlist, folder / f"code_{neighbour}") for neighbour in (below, above)]
    step = unit_step_db(below, above, *balances)
    return {"trim_unit_db": step, "residual_units": abs(imbalance_db) / step}


# ------------------------------------------------------------------------------
# Calibration transient
# ------------------------------------------------------------------------------

def calibration(header, netlist, folder):
    if not CONTROLLER.exists():
        raise measure.MeasureError(f"{CONTROLLER} is missing; run make cosim first")
    link = folder / "controller.so"
    link.unlink(missing_ok=True)
    link.symlink_to(CONTROLLER)
    tone = os.environ.get("SAHBAL_TONE_DBM")
    log = simulate("cal", compose("cal.sp", header, netlist, {"tone_dbm": float(tone)} if tone else {}), folder)
    operating_point("cal", log)
    settled = measure.printed(log, "vx_settled")
    supply_high = float(os.environ["SIGNOFF_VDDA"])

    run = measure.plot(measure.read_raw(folder / "cal.raw"), "Transient")
    time = measure.vector(run, "time")
    signal = {name: measure.vector(run, name) for name in
              ("v(rfin)", "v(outp)", "v(outn)", "v(xdut.vx)", "v(clk)", "v(rst_n)", "v(done)")}
    level = 0.5 * supply_high
    before = time.index(next(moment for moment in time if moment >= UNTRIMMED_WINDOW_S[0]))
    held = [measure.vector(run, name)[before] > level for name in ("v(trim3)", "v(trim4)", "v(det_en)")]
    held += [measure.vector(run, name)[before] < level for name in ("v(trim0)", "v(trim1)", "v(trim2)", "v(trim5)")]
    if not all(held):
        raise measure.MeasureError(f"reset does not hold code {RESET_CODE} with the detectors on before release")
    figures = {"done_cycles": measure.done_cycles(time, signal["v(clk)"], signal["v(rst_n)"], signal["v(done)"], level)}
    finished = [moment for moment in measure.crossings(time, signal["v(done)"], level) if moment > RELEASE_S][0]
    start = finished + SETTLE_AFTER_DONE_S
    released = measure.crossings(time, signal["v(rst_n)"], level)[0]
    swaps = [moment for moment in measure.crossings(time, measure.vector(run, "v(sel_a)"), level, rising=False)
             if moment > released]
    if not swaps:
        raise measure.MeasureError("the swap never follows reset release")

    def tone(name, window):
        return measure.phasor(time, signal[name], TONE_HZ, *window)

    def balance(window):
        vx = tone("v(xdut.vx)", window)
        return measure.db20((tone("v(outp)", window) - vx) / (tone("v(outn)", window) - vx))

    window = (start, start + WINDOW_S)
    figures["vx_pass1_mv"] = 1e3 * measure.excursion(time, signal["v(xdut.vx)"], released, swaps[0], settled, VX_SPAN_S)
    figures["vx_window_mv"] = 1e3 * measure.excursion(time, signal["v(xdut.vx)"], *window, settled, VX_SPAN_S)
    figures["tone_gain_db"] = measure.db20((tone("v(outp)", window) - tone("v(outn)", window)) / tone("v(rfin)", window))
    figures["tone_imbalance_db"] = balance(window)
    figures["untrimmed_db"] = balance(UNTRIMMED_WINDOW_S)

    supply = {rail: measure.average(time, measure.vector(run, f"i({rail})"), *window) for rail in ("vddl", "vdda")}
    figures["rails_power_mw"] = -1e3 * (supply["vddl"] * float(os.environ["SIGNOFF_VDD"]) + supply["vdda"] * float(os.environ["SIGNOFF_VDDA"]))
    # The controller runs in d_cosim, so its own cells draw nothing here: the
    # routed controller's power after done, from the flow's record, is added.
    try:
        figures["controller_after_done_uw"] = flow_figures.read_record()
    except flow_figures.ReportError as error:
        raise measure.MeasureError(str(error))
    figures["power_mw"] = figures["rails_power_mw"] + 1e-3 * figures["controller_after_done_uw"]

    bits = [measure.vector(run, f"v(trim{bit})") for bit in range(BITS)]
    at_end = [values[time.index(next(moment for moment in time if moment >= window[1]))] for values in bits]
    code = sum(1 << bit for bit, value in enumerate(at_end) if value > level)
    if any(level * 0.4 < value < level * 1.6 for value in at_end):
        raise measure.MeasureError(f"a trim pin sits between levels at the end: {at_end}")
    figures["code"] = code
    figures["pass1_code"], figures["pass2_code"] = pass_codes(time, bits, measure.vector(run, "v(cmp)"), swaps[0],
                                                              finished, level)

    steps = re.search(r"(?im)^\s*transient timepoints\s*=\s*(\d+)", log)
    seconds = re.search(r"(?im)^\s*total analysis time \(seconds\)\s*=\s*([\d.eE+-]+)", log)
    if not (steps and seconds):
        raise measure.MeasureError("the transient log gives no step count or analysis time")
    figures["tran_points"] = int(steps[1])
    figures["tran_cpu_s"] = float(seconds[1])
    return code, figures


def sample(time, values, moment):
    """The value at the last time point before moment."""
    before = [index for index, point in enumerate(time) if point < moment]
    if not before:
        raise measure.MeasureError(f"the run starts after {moment:g} s")
    return values[before[-1]]


def pass_codes(time, bits, decision, swap, finished, level, lead=2e-9):
    """Each pass's code from the pins: pass 1 keeps its last trial bit when the comparator is low at the swap
    edge, and pass 2's code stands on the pins for the clock cycle before done."""
    def code_at(moment):
        levels = [sample(time, values, moment) for values in bits]
        return sum(1 << bit for bit, value in enumerate(levels) if value > level)

    trial = code_at(swap - lead)
    if not trial & 1:
        raise measure.MeasureError(f"the last trial code of pass 1, {trial}, does not try bit 0")
    first = trial if sample(time, decision, swap - lead) < level else trial & ~1
    return first, code_at(finished - lead)


def check_shared_node(figures):
    """Both passes must see one circuit, and the result must be read on a settled one."""
    for name in ("vx_pass1_mv", "vx_window_mv"):
        if figures[name] > VX_TOLERANCE_V * 1e3:
            raise measure.MeasureError(f"VX moves {figures[name]:.2f} mV from its settled value ({name})")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="sahbal calibration and small-signal benches")
    parser.add_argument("--code", type=int, help="skip the calibration and measure at this trim code")
    arguments = parser.parse_args()
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
    folder = Path(setting("SIGNOFF_DIR"))

    figures = {}
    code = arguments.code
    if code is None:
        code, figures = calibration(header, netlist, folder)
    figures["code"] = code
    figures |= small_signal(code, header, netlist, folder)
    if "tone_imbalance_db" in figures:
        figures["imbalance_db"] = max(abs(figures["tone_imbalance_db"]), abs(figures["ac_imbalance_db"]))
        figures |= residual(code, figures["imbalance_db"], header, netlist, folder)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if "vx_pass1_mv" in figures:
        check_shared_node(figures)


if __name__ == "__main__":
    measure.run(main)
