# ==============================================================================
# test_cal.py    operating-point check and code pins of the cal bench
# ==============================================================================

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cal  # noqa: E402
import measure  # noqa: E402


def log(rfin=0.0, vx=0.4, vddl=-1.5e-3, replica=-45e-6):
    return (f"v(rfin) = {rfin}\nv(xdut.vx) = {vx}\ni(vddl) = {vddl}\ni(vdda) = -2e-5\n"
            f"@n.xdut.xbias.xsink.xsink.nsg13_lv_nmos[ids] = {replica}\n")


@pytest.fixture(autouse=True)
def rail(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.8")


def test_operating_point_accepts_the_replica_budget():
    assert cal.operating_point("ac", log()) == pytest.approx(1.5e-3)
    assert cal.operating_point("ac", log(vddl=-1.3e-3)) == pytest.approx(1.3e-3)


@pytest.mark.parametrize("wrong", [
    {"rfin": 0.04},
    {"vx": 0.35},
    {"vddl": -2.5e-3},
    {"vddl": -0.6e-3},
    {"replica": -100e-6},
])
def test_operating_point_refuses(wrong):
    with pytest.raises(measure.MeasureError):
        cal.operating_point("ac", log(**wrong))


def test_operating_point_needs_every_print():
    with pytest.raises(measure.MeasureError):
        cal.operating_point("ac", log().replace("v(xdut.vx) = 0.4\n", ""))


def test_code_pins():
    assert cal.code_params(24) == {"b0": 0, "b1": 0, "b2": 0, "b3": 1, "b4": 1, "b5": 0}
    assert cal.code_params(35) == {"b0": 1, "b1": 1, "b2": 0, "b3": 0, "b4": 0, "b5": 1}
    for code in (-1, 64):
        with pytest.raises(measure.MeasureError):
            cal.code_params(code)


def test_shared_node_check_takes_either_window():
    cal.check_shared_node({"vx_pass1_mv": 1.9, "vx_window_mv": 0.2})
    for figures in ({"vx_pass1_mv": 2.1, "vx_window_mv": 0.2}, {"vx_pass1_mv": 0.2, "vx_window_mv": 2.1}):
        with pytest.raises(measure.MeasureError):
            cal.check_shared_node(figures)


def test_pass_codes_read_from_the_pins():
    time = [k * 1e-9 for k in range(100)]
    # trial code 13 (bit 0 tried) up to the swap at 40 ns, pass 2 code 18 from 80 ns, done at 90 ns
    codes = [13 if t < 40e-9 else 16 if t < 80e-9 else 18 if t < 90e-9 else 15 for t in time]
    bits = [[1.2 * ((code >> bit) & 1) for code in codes] for bit in range(5)]
    low = [0.0] * 100
    high = [1.2] * 100
    assert cal.pass_codes(time, bits, low, 40e-9, 90e-9, 0.6) == (13, 18)
    assert cal.pass_codes(time, bits, high, 40e-9, 90e-9, 0.6) == (12, 18)


def test_pass_codes_refuse_a_trial_without_bit_zero():
    time = [k * 1e-9 for k in range(100)]
    bits = [[1.2 * ((12 >> bit) & 1)] * 100 for bit in range(5)]
    with pytest.raises(measure.MeasureError):
        cal.pass_codes(time, bits, [0.0] * 100, 40e-9, 90e-9, 0.6)


# ------------------------------------------------------------------------------
# Core devices by their terminals
# ------------------------------------------------------------------------------

SCHEMATIC = """.subckt lna_core rfin src outp outn vx vg2 irep vddl vss
XM1     outp  irep  src   vddl  sg13_lv_pmos w=480u l=0.15u ng=96
XMREP   irep  irep  vddl  vddl  sg13_lv_pmos w=15u l=0.15u ng=3
XRB     vg2   g2    vss   rppd w=0.5u l=10u
XM2     outn  g2    vss   vss   sg13_lv_nmos w=270u l=0.13u ng=54
XR1     outp  vx    vss   rppd w=2u l=3.3u
.ends lna_core
"""

EXTRACTED = """.subckt lna_core rfin src outp outn vx vg2 irep vddl vss
X0 outn g2 vss vss sg13_lv_nmos w=5u l=0.13u
X1 src irep outp vddl sg13_lv_pmos w=5u l=0.15u
X2 outp irep src vddl
+ sg13_lv_pmos w=5u l=0.15u
X3 vss g2 outn vss sg13_lv_nmos w=5u l=0.13u
X4 vddl vddl vddl vddl sg13_lv_pmos w=5u l=0.15u
X5 irep irep vddl vddl sg13_lv_pmos w=5u l=0.15u
X6 g2 vg2 vss rppd l=10u w=0.5u b=0
X7 vx outp vss rppd l=3.3u w=2u b=0
Cw0 outp src 1e-14
.ends
"""


def test_core_devices_of_the_schematic():
    assert cal.core_devices(SCHEMATIC) == {"m1": ["xm1"], "m2": ["xm2"], "loads": ["xr1"]}


def test_core_devices_of_an_extraction_either_way_round():
    assert cal.core_devices(EXTRACTED) == {"m1": ["x1", "x2"], "m2": ["x0", "x3"], "loads": ["x7"]}


def test_core_pattern_takes_whole_names():
    pattern = cal.core_pattern(["x1", "x2"])
    assert re.search(pattern, "n.xdut.xrf.xcore.x1.nsg13_lv_pmos")
    assert not re.search(pattern, "n.xdut.xrf.xcore.x13.nsg13_lv_pmos")
    assert not re.search(pattern, "n.xdut.xbias.xcore.x1.nsg13_lv_pmos")


@pytest.mark.parametrize("text", [
    "",
    SCHEMATIC.replace("lna_core", "other_core"),
    SCHEMATIC.replace("XR1     outp  vx", "XR1     outp  vy"),
    SCHEMATIC.replace("XM2     outn  g2", "XM2     outn  vg2"),
])
def test_core_devices_refuse_a_netlist_without_them(text):
    with pytest.raises(measure.MeasureError):
        cal.core_devices(text)


def test_errors_pass_only_klus_note_on_a_noise_node():
    note = "Warning: singular matrix:  check node n.xdut.xbias.xcore.xsu_dn.nsg13_lv_nmos#NOI\n"
    assert not cal.problem(note)
    assert cal.problem("Warning: singular matrix:  check node xdut.vx\n")
    assert cal.problem("Error: singular matrix\n")


RECOVERED = ("Warning: singular matrix:  check node xdut.vx\n\n"
             "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


def test_errors_pass_a_singular_first_matrix_that_gmin_stepping_solves():
    assert not cal.problem("Using KLU\n" + RECOVERED + "No. of Data Rows : 1\n")


@pytest.mark.parametrize("text", [
    RECOVERED.replace("completed", "failed"),
    RECOVERED.replace("Note: Dynamic gmin stepping completed\n", ""),
    RECOVERED + "Warning: singular matrix:  check node xdut.g2\n",
    RECOVERED + "doAnalyses: TRAN:  Timestep too small\n",
])
def test_errors_still_catch_a_singular_matrix_left_unsolved(text):
    assert cal.problem(text)


def test_unit_step_spans_two_codes_either_way():
    assert cal.unit_step_db(23, 25, -0.1, 0.12) == pytest.approx(0.22)
    assert cal.unit_step_db(62, 63, 1.0, 1.1) == pytest.approx(0.2)


def test_unit_step_refuses_a_falling_balance_or_codes():
    with pytest.raises(measure.MeasureError):
        cal.unit_step_db(23, 25, 0.12, -0.1)
    with pytest.raises(measure.MeasureError):
        cal.unit_step_db(25, 23, -0.1, 0.12)
