# ==============================================================================
# test_plots.py    readers behind the datasheet plots
# ==============================================================================

import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
import plots  # noqa: E402

DRAWS = Path(__file__).resolve().parent / "cases" / "draws"


# ------------------------------------------------------------------------------
# Trim code from the pins
# ------------------------------------------------------------------------------

def test_trim_code_reads_trim0_as_the_least_bit():
    assert plots.trim_code([1.2, 0.0, 0.0, 0.0, 0.0, 0.0], 0.6) == 1
    assert plots.trim_code([0.0, 0.0, 0.0, 0.0, 0.0, 1.2], 0.6) == 32
    assert plots.trim_code([1.1, 1.1, 0.1, 1.1, 0.1, 0.1], 0.6) == 11


def test_trim_codes_follow_the_pins():
    bits = [[0.0, 1.2, 1.2], [0.0, 0.0, 1.2], [0.0, 0.0, 0.0], [1.2, 1.2, 0.0], [1.2, 1.2, 1.2], [0.0, 0.0, 0.0]]
    assert plots.trim_codes(bits, 0.6) == [24, 25, 19]


def test_trim_codes_need_six_pins_of_one_length():
    with pytest.raises(measure.MeasureError):
        plots.trim_codes([[0.0]] * 5, 0.6)
    with pytest.raises(measure.MeasureError):
        plots.trim_codes([[0.0], [0.0], [0.0], [0.0], [0.0], [0.0, 1.0]], 0.6)


# ------------------------------------------------------------------------------
# Sliding imbalance
# ------------------------------------------------------------------------------

def branches(ratios, frequency=4.0e9, step=10e-12, span=5e-9):
    """OUTP, OUTN and VX whose branch amplitude ratio is ratios[k] in the k-th window."""
    time = [index * step for index in range(int(len(ratios) * span / step) + 1)]
    outp, outn, vx = [], [], []
    for moment in time:
        ratio = ratios[min(int(moment / span), len(ratios) - 1)]
        tone = math.sin(2 * math.pi * frequency * moment)
        shared = 0.4 + 0.02 * tone
        vx.append(shared)
        outp.append(shared + 0.1 * ratio * tone)
        outn.append(shared - 0.1 * tone)
    return time, outp, outn, vx


def test_sliding_imbalance_steps_with_the_branches():
    ratios = [1.0, 10 ** (0.5 / 20), 10 ** (-0.25 / 20)]
    starts, balance = plots.sliding_imbalance(*branches(ratios))
    assert starts == pytest.approx([0.0, 5e-9, 10e-9])
    assert balance == pytest.approx([0.0, 0.5, -0.25], abs=2e-3)


def test_sliding_imbalance_sign_follows_outp_over_outn():
    time, outp, outn, vx = branches([2.0])
    assert plots.sliding_imbalance(time, outp, outn, vx)[1][0] == pytest.approx(20 * math.log10(2), abs=2e-3)
    assert plots.sliding_imbalance(time, outn, outp, vx)[1][0] == pytest.approx(-20 * math.log10(2), abs=2e-3)


def test_sliding_imbalance_needs_a_whole_window():
    time, outp, outn, vx = branches([1.0], span=2e-9)
    with pytest.raises(measure.MeasureError):
        plots.sliding_imbalance(time, outp, outn, vx)


# ------------------------------------------------------------------------------
# Model draws
# ------------------------------------------------------------------------------

def test_draws_are_read_per_corner():
    found = plots.model_corners(DRAWS)
    assert list(found) == ["tt", "ss_cold"]
    assert len(found["tt"]) == 8
    assert found["tt"][3] == {"draw": 3, "untrimmed_db": -1.204, "trimmed_db": -0.078,
                              "pass1": 17, "pass2": 16, "code": 16}


@pytest.mark.parametrize("text", [
    "draw,untrimmed_db,trimmed_db,pass1,pass2\n0,0.1,0.0,12,12\n",
    "draw,trimmed_db,untrimmed_db,pass1,pass2,code\n0,0.1,0.0,12,12,12\n",
    "draw,untrimmed_db,trimmed_db,pass1,pass2,code\n0,0.1,zero,12,12,12\n",
    "draw,untrimmed_db,trimmed_db,pass1,pass2,code\n0,0.1,0.0,12,12\n",
    "draw,untrimmed_db,trimmed_db,pass1,pass2,code\n0,0.1,0.0,12,12,64\n",
    "draw,untrimmed_db,trimmed_db,pass1,pass2,code\n0,nan,0.0,12,12,12\n",
    "draw,untrimmed_db,trimmed_db,pass1,pass2,code\n0,0.1,0.0,12,12,12\n0,0.2,0.0,12,12,12\n",
    "draw,untrimmed_db,trimmed_db,pass1,pass2,code\n",
    "",
])
def test_garbled_draws_fail(tmp_path, text):
    path = tmp_path / "draws.csv"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        plots.read_draws(path)


def test_a_corner_without_draws_fails(tmp_path):
    shutil.copytree(DRAWS, tmp_path / "run")
    (tmp_path / "run" / "ff_hot").mkdir()
    with pytest.raises(measure.MeasureError):
        plots.model_corners(tmp_path / "run")
    with pytest.raises(measure.MeasureError):
        plots.model_corners(tmp_path / "empty")


# ------------------------------------------------------------------------------
# Run folder captions
# ------------------------------------------------------------------------------

def test_caption_facts_of_a_run(tmp_path):
    (tmp_path / "header.spice").write_text("* ss_cold\n.temp 0\n.param vdd=0.72\n.param vdda=1.08\n")
    (tmp_path / "cells.spice").write_text("* The cells of bench cal\n* lna_core, extracted by the project\n"
                                          "* lna_core\n* trim_array, extracted by the project\n* coil\n")
    (tmp_path / "cal.sp").write_text(".param tone_dbm=-25\nVS emf 0 sin(0 1 4e9)\n.param tone_dbm=-35\n")
    (tmp_path / "command.log").write_text("code = 12\ngain_min_db = 16.6\ncode = 13\n")
    assert plots.corner_conditions(tmp_path) == {"temp": 0.0, "vdd": 0.72, "vdda": 1.08}
    assert plots.netlist_source(tmp_path).startswith("extracted lna_core, trim_array ")
    assert plots.tone_level(tmp_path) == -35.0
    assert plots.printed_code(tmp_path) == 13


def test_missing_caption_facts_fail(tmp_path):
    (tmp_path / "header.spice").write_text(".temp 27\n.param vdd=0.8\n")
    with pytest.raises(measure.MeasureError):
        plots.corner_conditions(tmp_path)
    with pytest.raises(measure.MeasureError):
        plots.netlist_source(tmp_path)
    (tmp_path / "command.log").write_text("gain_min_db = 16.6\n")
    with pytest.raises(measure.MeasureError):
        plots.printed_code(tmp_path)
