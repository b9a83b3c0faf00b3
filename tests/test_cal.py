# ==============================================================================
# test_cal.py    operating-point check and code pins of the cal bench
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cal  # noqa: E402
import measure  # noqa: E402


def log(rfin=0.0, vx=0.4, vddl=-1.25e-3, replica=-50e-6):
    return (f"v(rfin) = {rfin}\nv(xdut.vx) = {vx}\ni(vddl) = {vddl}\ni(vdda) = -2e-5\n"
            f"@n.xdut.xrf.xcore.xmrep.nsg13_lv_pmos[ids] = {replica}\n")


@pytest.fixture(autouse=True)
def rail(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.8")


def test_operating_point_accepts_the_replica_budget():
    assert cal.operating_point("ac", log()) == pytest.approx(1.25e-3)
    assert cal.operating_point("ac", log(vddl=-1.05e-3)) == pytest.approx(1.05e-3)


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
    assert cal.code_params(12) == {"b0": 0, "b1": 0, "b2": 1, "b3": 1, "b4": 0}
    assert cal.code_params(17) == {"b0": 1, "b1": 0, "b2": 0, "b3": 0, "b4": 1}
    with pytest.raises(measure.MeasureError):
        cal.code_params(32)
