# ==============================================================================
# test_reduce_pex.py    merging of extracted fingers
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import reduce_pex  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "pex_fingers.spice"


def devices(lines):
    return [line for line in lines if line.startswith("X")]


def params(line):
    return dict(token.split("=") for token in line.split() if "=" in token)


def test_fingers_merge_with_areas_kept():
    lines, counts = reduce_pex.reduce_lines(CASE.read_text().splitlines())
    mos = [line for line in devices(lines) if "sg13_lv" in line]
    assert counts["mos in"] == 4 and counts["mos out"] == 2

    merged = [line for line in mos if " a g b " in line or " b g a " in line]
    assert len(merged) == 1
    fields = params(merged[0])
    assert float(fields["m"]) == 3

    # a finger drawn b-to-a brings its source area to the drain of a-to-b
    nets = merged[0].split()[1:5]
    if nets[0] == "a":
        assert float(fields["ad"]) == pytest.approx((1e-12 + 1e-12 + 4e-12) / 3)
        assert float(fields["as"]) == pytest.approx((2e-12 + 2e-12 + 3e-12) / 3)
    else:
        assert float(fields["as"]) == pytest.approx((1e-12 + 1e-12 + 4e-12) / 3)
        assert float(fields["ad"]) == pytest.approx((2e-12 + 2e-12 + 3e-12) / 3)


def test_other_gate_stays_apart():
    lines, _ = reduce_pex.reduce_lines(CASE.read_text().splitlines())
    alone = [line for line in devices(lines) if " h " in line]
    assert len(alone) == 1 and float(params(alone[0])["m"]) == 1


def test_shorted_dummies_dropped_and_caps_summed():
    lines, counts = reduce_pex.reduce_lines(CASE.read_text().splitlines())
    assert not [line for line in devices(lines) if line.split()[1:5] == ["vss"] * 4]
    assert counts["dropped"] == 3
    caps = {tuple(sorted(line.split()[1:3])): float(line.split()[3])
            for line in lines if line.startswith("Cw")}
    assert caps == {("a", "vss"): pytest.approx(3.5e-15), ("b", "g"): pytest.approx(2e-17)}


def test_resistors_and_mim_pass_unchanged():
    lines, _ = reduce_pex.reduce_lines(CASE.read_text().splitlines())
    assert "X7 a b vss rppd l=5u w=0.5u b=0" in lines
    assert "X8 a vss cap_cmim l=5u w=5u" in lines
    assert lines[-1].startswith(".ends")


def test_garbled_inputs_fail():
    with pytest.raises(reduce_pex.NetlistError):
        reduce_pex.reduce_lines(["X1 a g b vss sg13_lv_nmos w=1u l=0.13u"])
    with pytest.raises(reduce_pex.NetlistError):
        reduce_pex.reduce_lines([".subckt x a", "Cw0 a b lots", ".ends x"])
    with pytest.raises(reduce_pex.NetlistError):
        reduce_pex.reduce_lines([".subckt x a", "X1 a g b vss sg13_lv_nmos w=1u ad", ".ends x"])
    with pytest.raises(reduce_pex.NetlistError):
        reduce_pex.reduce_lines([".subckt x a", "X1 a g b vss sg13_lv_nmos w=1u", "+ l=1u", ".ends x"])


def test_command_fails_on_missing_file(tmp_path):
    assert reduce_pex.main(["reduce_pex.py", str(tmp_path / "none.spice"), str(tmp_path / "out")]) == 1
