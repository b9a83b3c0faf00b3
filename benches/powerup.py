#!/usr/bin/env python3
# ==============================================================================
# powerup.py    calibration after a power-up ramp
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cal  # noqa: E402
import measure  # noqa: E402

SETTLING_S = 20e-6
RAIL_FRACTION = 0.9
LEAD_S = 200e-9
CLOCK_PERIOD_S = 40e-9
CLOCK_DELAY_S = 9.5e-9
CYCLES = (30, 40)
RELEASE_WINDOW_S = 20e-9
HANDOVER_TOLERANCE_S = 1e-12
RAIL_TOLERANCE_V = 1e-3
# Nodes set by the stimulus get no .ic. KLU refuses one on a node held by a
# voltage source alone (done, a bridge output or the clock's unit pulse) and
# aborts the run.
DRIVEN = {"vddl", "vdda", "emf", "clk_unit", "clk_src", "rst_src", "done",
          "qtrim0", "qtrim1", "qtrim2", "qtrim3", "qtrim4", "qtrim5", "qsel_a", "qsel_b", "qdet_en", "qcmp_clk", "qdone"}
CPU = re.compile(r"(?im)^\s*total analysis time \(seconds\)\s*=\s*([\d.eE+-]+)")


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

def schedule(ramp, first):
    """Ramp deck parameters and the release time: the second rail starts when the first is up,
    reset is released 20 us after both pass 90%, and the ramp deck stops 200 ns before that."""
    if ramp <= 0:
        raise measure.MeasureError(f"ramp time {ramp:g} s is not positive")
    if first not in ("vddl", "vdda"):
        raise measure.MeasureError(f"rail {first} is neither vddl nor vdda")
    starts = {"vddl": 0.0, "vdda": 0.0}
    starts["vdda" if first == "vddl" else "vddl"] = ramp
    release = ramp + RAIL_FRACTION * ramp + SETTLING_S
    stop = release - LEAD_S

    # powerup.sp's clock has its edges CLOCK_DELAY_S after each period from its own start
    phase = round((stop + CLOCK_DELAY_S) % CLOCK_PERIOD_S, 15)
    params = {"ramp": ramp, "vddl_start": starts["vddl"], "vdda_start": starts["vdda"],
              "stop": stop, "clock_delay": phase}
    return params, release


# ------------------------------------------------------------------------------
# Hand-over
# ------------------------------------------------------------------------------

def node_of(name):
    """The node that a raw file's vector holds, or None for currents, device values and inner nodes."""
    match = re.fullmatch(r"(?i)v\((.+)\)", name)
    node = match[1] if match else name
    if name.lower() == "time" or "#" in node or node.startswith("@") or re.match(r"(?i)i\(", node):
        return None
    return node


def end_state(vectors, stop):
    """Every node's voltage at the ramp run's last point, which must be at stop."""
    time = measure.vector(vectors, "time")
    if abs(time[-1] - stop) > HANDOVER_TOLERANCE_S:
        raise measure.MeasureError(f"the ramp run ends at {time[-1]:g} s, not {stop:g} s")
    state = {}
    for name, values in vectors.items():
        node = node_of(name)
        if node is not None:
            state[node.lower()] = values[-1]
    if not state:
        raise measure.MeasureError("the ramp run saved no node")
    return state


def check_end_state(state, vdd, vdda):
    """Rails at their final values, reset still low and the pins at code 24 with the detectors on."""
    def level(node):
        if node not in state:
            raise measure.MeasureError(f"the ramp run saved no node {node}")
        return state[node]

    for node, rail in (("vddl", vdd), ("vdda", vdda)):
        if abs(level(node) - rail) > RAIL_TOLERANCE_V:
            raise measure.MeasureError(f"{node} ends at {level(node):.4f} V, not {rail} V")
    if level("rst_n") > 0.1 * vdda:
        raise measure.MeasureError(f"reset is at {level('rst_n'):.3f} V before release")
    high = [level(node) > 0.5 * vdda for node in ("trim3", "trim4", "det_en", "sel_a")]
    low = [level(node) < 0.5 * vdda for node in ("trim0", "trim1", "trim2", "trim5", "sel_b")]
    if not all(high + low):
        raise measure.MeasureError("the pins do not hold code 24 with the detectors on at the end of the ramp")


def initial_conditions(state):
    return "\n".join(f".ic v({node})={value:.9g}" for node, value in sorted(state.items()) if node not in DRIVEN)


# ------------------------------------------------------------------------------
# Calibration after release
# ------------------------------------------------------------------------------

def release_state(time, run, released):
    """The operating-point prints that cal.operating_point reads, averaged over the 20 ns before release."""
    replica = "@n.xdut.xbias.xsink.xsink.nsg13_lv_nmos[ids]"
    names = {"v(rfin)": "v(rfin)", "v(xdut.vx)": "v(xdut.vx)", "i(vddl)": "i(vddl)", "i(vdda)": "i(vdda)",
             replica: f"i({replica})"}
    start = released - RELEASE_WINDOW_S
    means = {name: measure.average(time, measure.vector(run, saved), start, released) for name, saved in names.items()}
    return "\n".join(f"{name} = {value:.9g}" for name, value in means.items()) + "\n"


def calibration(time, run, level):
    signal = {name: measure.vector(run, name) for name in ("v(clk)", "v(rst_n)", "v(done)", "v(sel_a)", "v(cmp)")}
    released = measure.crossings(time, signal["v(rst_n)"], level)
    if not released:
        raise measure.MeasureError("reset is never released")
    cycles = measure.done_cycles(time, signal["v(clk)"], signal["v(rst_n)"], signal["v(done)"], level)
    finished = [moment for moment in measure.crossings(time, signal["v(done)"], level) if moment > released[0]][0]
    swaps = [moment for moment in measure.crossings(time, signal["v(sel_a)"], level, rising=False)
             if moment > released[0]]
    if not swaps:
        raise measure.MeasureError("the swap never follows reset release")

    bits = [measure.vector(run, f"v(trim{bit})") for bit in range(6)]
    moment = finished + cal.SETTLE_AFTER_DONE_S
    if time[-1] < moment:
        raise measure.MeasureError(f"the run ends {(moment - time[-1]) * 1e9:.1f} ns before the code settles after done")
    at_end = [cal.sample(time, values, moment) for values in bits]
    if any(level * 0.4 < value < level * 1.6 for value in at_end):
        raise measure.MeasureError(f"a trim pin sits between levels after done: {at_end}")
    figures = {"code": sum(1 << bit for bit, value in enumerate(at_end) if value > level), "done_cycles": cycles}
    figures["pass1_code"], figures["pass2_code"] = cal.pass_codes(time, bits, signal["v(cmp)"], swaps[0],
                                                                  finished, level)
    return figures


def cpu_seconds(name, log):
    found = CPU.findall(log)
    if len(found) != 1:
        raise measure.MeasureError(f"the {name} log gives {len(found)} analysis times")
    return float(found[0])


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="sahbal calibration after a power-up ramp")
    parser.add_argument("--ramp", type=float, required=True, help="ramp time of each rail (s)")
    parser.add_argument("--first", choices=("vddl", "vdda"), required=True, help="the rail that ramps first")
    arguments = parser.parse_args()
    header, netlist = cal.setting("SIGNOFF_HEADER"), cal.setting("SIGNOFF_NETLIST")
    folder = Path(cal.setting("SIGNOFF_DIR"))
    vdd, vdda = float(cal.setting("SIGNOFF_VDD")), float(cal.setting("SIGNOFF_VDDA"))

    if not cal.CONTROLLER.exists():
        raise measure.MeasureError(f"{cal.CONTROLLER} is missing; run make cosim first")
    link = folder / "controller.so"
    link.unlink(missing_ok=True)
    link.symlink_to(cal.CONTROLLER)

    # ramp with reset held
    params, _ = schedule(arguments.ramp, arguments.first)
    ramp_log = cal.simulate("powerup_ramp", cal.compose("powerup_ramp.sp", header, netlist, params), folder)
    state = end_state(measure.plot(measure.read_raw(folder / "powerup_ramp.raw"), "Transient"), params["stop"])
    check_end_state(state, vdd, vdda)

    # tone on, release and calibration
    deck = cal.compose("powerup.sp", header, netlist, {})
    deck = deck[:deck.rindex(".end")] + initial_conditions(state) + "\n.end\n"
    log = cal.simulate("powerup", deck, folder)
    run = measure.plot(measure.read_raw(folder / "powerup.raw"), "Transient")
    time = measure.vector(run, "time")
    level = 0.5 * vdda
    released = measure.crossings(time, measure.vector(run, "v(rst_n)"), level)
    if not released:
        raise measure.MeasureError("reset is never released")

    printed = release_state(time, run, released[0])
    figures = {
        "release_us": (params["stop"] + released[0]) * 1e6,
        "vx_release_v": measure.printed(printed, "v(xdut.vx)"),
        "vddl_release_ma": -measure.printed(printed, "i(vddl)") * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    cal.operating_point("powerup", printed)

    figures = calibration(time, run, level)
    figures["ramp_cpu_s"] = cpu_seconds("powerup_ramp", ramp_log)
    figures["tran_cpu_s"] = cpu_seconds("powerup", log)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if not CYCLES[0] <= figures["done_cycles"] <= CYCLES[1]:
        raise measure.MeasureError(f"done after {figures['done_cycles']} cycles, outside {CYCLES[0]} to {CYCLES[1]}")


if __name__ == "__main__":
    measure.run(main)
