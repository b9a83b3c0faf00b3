#!/usr/bin/env python3
# ==============================================================================
# drift.py    trim held from one end of the temperature range to the other
# ==============================================================================

import argparse
import math
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import cal  # noqa: E402
import measure  # noqa: E402
import sahbal_model  # noqa: E402

COLD_C = 0
HOT_C = 85
ENDS = {"cold": COLD_C, "hot": HOT_C}
OTHER = {"cold": "hot", "hot": "cold"}
TONE_HZ = cal.TONE_HZ
BITS = cal.BITS
CODES = range(1 << BITS)
DECK = "drift.sp"
RAW = "drift.raw"
FIXTURE = ROOT / "benches/rf_fixture.sp"
LEVEL_TOLERANCE_V = 1e-3

# controller pins in each state: the two passes, then held after done
STATES = {
    "pass1": {"sel_a_on": 1, "sel_b_on": 0, "det_on": 1},
    "pass2": {"sel_a_on": 0, "sel_b_on": 1, "det_on": 1},
    "held":  {"sel_a_on": 0, "sel_b_on": 0, "det_on": 0},
}
PINS = {"sel_a_on": "v(sel_a)", "sel_b_on": "v(sel_b)", "det_on": "v(det_en)"}

TEMP_LINE = re.compile(r"(?im)^[ \t]*\.temp\b.*$")
OPTION_TEMP = re.compile(r"(?im)^[ \t]*\.options?\b.*\btemp\s*=")
ANALYSIS_TEMP = re.compile(r"(?m)^\s*Doing analysis at TEMP\s*=\s*(\S+)")


# ------------------------------------------------------------------------------
# Header at another temperature
# ------------------------------------------------------------------------------

def header_temperature(text):
    """The temperature that the header's one .temp line sets, in C."""
    lines = TEMP_LINE.findall(text)
    if len(lines) != 1:
        raise measure.MeasureError(f"the header holds {len(lines)} .temp lines, not one")
    if OPTION_TEMP.search(text):
        raise measure.MeasureError("the header also sets temp in an .option line")
    words = re.sub(r"(?i)^\s*\.temp\s*=?", "", lines[0]).split()
    if len(words) != 1:
        raise measure.MeasureError(f"'{lines[0].strip()}' gives no single temperature")
    try:
        return float(words[0])
    except ValueError:
        raise measure.MeasureError(f"'{lines[0].strip()}' gives no number") from None


def header_at(text, celsius):
    """The header with its .temp line set to celsius; the rest is kept as it is."""
    header_temperature(text)
    return TEMP_LINE.sub(f".temp {celsius:g}", text)


def write_headers(header, folder):
    """A copy of the header at each end of the range, next to the runs that include it."""
    text = Path(header).read_text()
    own = header_temperature(text)
    corner = os.environ.get("SIGNOFF_TEMP")
    if corner is not None and abs(float(corner) - own) > 1e-9:
        raise measure.MeasureError(f"the header sets {own:g} C, the corner {corner} C")
    paths = {}
    for end, celsius in ENDS.items():
        paths[end] = folder / f"header_{end}.spice"
        paths[end].write_text(header_at(text, celsius))
    return paths


def check_temperature(name, log, celsius):
    """Every analysis in the log must run at celsius."""
    found = [float(value) for value in ANALYSIS_TEMP.findall(log)]
    if not found:
        raise measure.MeasureError(f"{name}: the log names no analysis temperature")
    wrong = [value for value in found if abs(value - celsius) > 1e-6]
    if wrong:
        raise measure.MeasureError(f"{name}: analysis at {wrong[0]:g} C, not {celsius:g} C")


# ------------------------------------------------------------------------------
# Code pins and readings at 4 GHz
# ------------------------------------------------------------------------------

def fixture_bits(text):
    """The trim parameters b0.. that the fixture declares, in order."""
    names = re.findall(r"(?i)\bb(\d+)\s*=", "\n".join(re.findall(r"(?im)^\s*\.param\b.*$", text)))
    return sorted(int(name) for name in names)


def code_params(code):
    if code not in CODES:
        raise measure.MeasureError(f"trim code {code} out of range")
    return {f"b{bit}": (code >> bit) & 1 for bit in range(BITS)}


def decision(da, db):
    """The comparator's decision without offset: high when detector A's gate has the larger amplitude."""
    a, b = abs(da), abs(db)
    if not (a > 0 and b > 0) or math.isinf(a) or math.isinf(b):
        raise measure.MeasureError(f"detector gates at {da} and {db}")
    return a > b


def keeps(state, high):
    """Whether a pass keeps its trial bit: pass 1 on a low decision, pass 2 on a high one."""
    return high if state == "pass2" else not high


# The controller's pass and mean are the model's, which follow rtl/sahbal_cal.sv.
search = sahbal_model.search


def law_mean(first, second):
    """The controller's final code, whose 42 + code lies nearest the geometric mean of 43 + each pass."""
    try:
        return sahbal_model.law_mean(first, second)
    except sahbal_model.ModelError as error:
        raise measure.MeasureError(str(error)) from error


def tank_imbalance_db(outp, outn, vx):
    """OUTP over OUTN, each against VX; positive when OUTP is the larger."""
    if outn == vx:
        raise measure.MeasureError("OUTN equals VX")
    return measure.db20((outp - vx) / (outn - vx))


def at_tone(ac, name):
    frequency = [value.real for value in measure.vector(ac, "frequency")]
    return measure.at_frequency(frequency, measure.vector(ac, name), TONE_HZ)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# The static calibration takes each decision from the small-signal amplitudes
# at the detector gates, so it leaves out what the transient of bench cal
# holds: the offset of the detector pair and comparator, the detectors' large-
# signal response to the tone and the tone's own balance. Its code can
# therefore differ from the transient's by a code or so at a corner (ss_cold
# gave 12 against 13 on the five-bit trim), and make drift-transient
# calibrates with the transient where that matters.

class Runs:
    """AC runs at one code, state and temperature, each in the run folder under its own name."""

    def __init__(self, headers, netlist, folder):
        self.headers, self.netlist, self.folder = headers, netlist, folder
        self.supply_high = float(cal.setting("SIGNOFF_VDDA"))
        self.decisions = []

    def ac(self, end, state, code):
        name = f"{end}_{state}_{code}"
        params = code_params(code) | STATES[state]
        raw = self.folder / RAW
        raw.unlink(missing_ok=True)
        log = cal.simulate(name, cal.compose(DECK, self.headers[end], self.netlist, params), self.folder)
        check_temperature(name, log, ENDS[end])
        supply = cal.operating_point(name, log)
        for param, pin in PINS.items():
            level = measure.printed(log, pin)
            if abs(level - params[param] * self.supply_high) > LEVEL_TOLERANCE_V:
                raise measure.MeasureError(f"{name}: {pin} at {level:.4g} V")
        if not raw.exists():
            raise measure.MeasureError(f"{name}: ngspice wrote no {RAW}")
        kept = raw.rename(self.folder / f"{name}.raw")
        return supply, measure.plot(measure.read_raw(kept), "AC")

    def static_pass(self, end, state):
        def decide(code):
            _, ac = self.ac(end, state, code)
            da, db = at_tone(ac, "v(xdut.xdet.da)"), at_tone(ac, "v(xdut.xdet.db)")
            high = decision(da, db)
            self.decisions.append((end, state, code, measure.db20(da) - measure.db20(db), int(high)))
            return keeps(state, high)

        return search(decide)

    def static_calibration(self, end):
        first = self.static_pass(end, "pass1")
        second = self.static_pass(end, "pass2")
        return first, second, law_mean(first, second)

    def imbalance(self, end, code):
        supply, ac = self.ac(end, "held", code)
        balance = tank_imbalance_db(at_tone(ac, "v(outp)"), at_tone(ac, "v(outn)"), at_tone(ac, "v(xdut.vx)"))
        return balance, supply

    def write_decisions(self):
        lines = ["end,state,code,da_over_db_db,decision"]
        lines += [f"{end},{state},{code},{ratio:.6f},{high}" for end, state, code, ratio, high in self.decisions]
        (self.folder / "decisions.csv").write_text("\n".join(lines) + "\n")


def transient_calibration(end, headers, netlist, folder):
    """The calibration transient of bench cal, controller co-simulated, at one end of the range."""
    sub = folder / f"cal_{end}"
    sub.mkdir(exist_ok=True)
    code, figures = cal.calibration(headers[end], netlist, sub)
    check_temperature(f"cal_{end}", (sub / "cal.log").read_text(errors="replace"), ENDS[end])
    return figures["pass1_code"], figures["pass2_code"], code, figures


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="sahbal trim held across the temperature range")
    parser.add_argument("--transient", action="store_true",
                        help="calibrate with the transient of bench cal, controller co-simulated")
    arguments = parser.parse_args()
    header, netlist = cal.setting("SIGNOFF_HEADER"), cal.setting("SIGNOFF_NETLIST")
    folder = Path(cal.setting("SIGNOFF_DIR"))

    fixture = fixture_bits(FIXTURE.read_text())
    if fixture != list(range(BITS)):
        raise measure.MeasureError(f"rf_fixture.sp declares trim bits {fixture}, the controller {BITS}")
    headers = write_headers(header, folder)
    runs = Runs(headers, netlist, folder)
    figures, checks = {}, []

    # calibration at each end
    codes = {}
    for end in ENDS:
        first, second, code = runs.static_calibration(end)
        prefix = "static_" if arguments.transient else ""
        figures[f"{prefix}code_{end}"] = code
        figures[f"{prefix}pass1_code_{end}"] = first
        figures[f"{prefix}pass2_code_{end}"] = second
        codes[end] = code
    runs.write_decisions()

    if arguments.transient:
        for end in ENDS:
            first, second, code, transient = transient_calibration(end, headers, netlist, folder)
            figures[f"code_{end}"] = code
            figures[f"pass1_code_{end}"] = first
            figures[f"pass2_code_{end}"] = second
            figures[f"tone_residual_{end}_db"] = transient["tone_imbalance_db"]
            figures[f"untrimmed_{end}_db"] = transient["untrimmed_db"]
            figures[f"done_cycles_{end}"] = transient["done_cycles"]
            figures[f"tran_cpu_{end}_s"] = transient["tran_cpu_s"]
            codes[end] = code
            checks.append(transient)

    # readings with the code held
    supply = {}
    for end in ENDS:
        other = OTHER[end]
        figures[f"residual_{end}_db"], supply[end, end] = runs.imbalance(end, codes[end])
        figures[f"{end}_to_{other}_db"], supply[end, other] = runs.imbalance(other, codes[end])

    # VDDL at one code and both temperatures, so that only the temperature differs
    figures["vddl_cold_ma"] = supply["cold", "cold"] * 1e3
    figures["vddl_hot_ma"] = supply["cold", "hot"] * 1e3
    figures["imbalance_db"] = max(abs(figures["cold_to_hot_db"]), abs(figures["hot_to_cold_db"]))

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = used.ru_utime + used.ru_stime

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for transient in checks:
        cal.check_shared_node(transient)


if __name__ == "__main__":
    measure.run(main)
