# ==============================================================================
# test_offset.py    mismatch header and statistics of the offset bench
# ==============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import offset  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
HEADER = (CASES / "offset_header.spice").read_text()
SECTIONS = {
    "MODELS/cornerMOSlv.lib": {"mos_tt", "mos_tt_mismatch"},
    "MODELS/cornerMOShv.lib": {"mos_tt", "mos_tt_mismatch"},
    "MODELS/cornerRES.lib": {"res_typ", "res_typ_mismatch"},
    "MODELS/cornerCAP.lib": {"cap_typ", "cap_typ_mismatch"},
    "MODELS/cornerDIO.lib": {"dio_tt"},
}


def sections(path):
    return SECTIONS[path]


# ------------------------------------------------------------------------------
# Mismatch header
# ------------------------------------------------------------------------------

def test_header_switches_libraries_and_seed():
    text = offset.mismatch_header(HEADER, 7, sections)
    assert ".lib MODELS/cornerMOSlv.lib mos_tt_mismatch" in text
    assert ".lib MODELS/cornerRES.lib res_typ_mismatch" in text
    assert ".lib MODELS/cornerCAP.lib cap_typ_mismatch" in text
    assert ".lib MODELS/cornerDIO.lib dio_tt\n" in text
    assert ".option seed=7 method=gear reltol=1e-4" in text
    assert "seed=1 " not in text


def test_header_already_switched_keeps_its_sections():
    once = offset.mismatch_header(HEADER, 3, sections)
    twice = offset.mismatch_header(once, 4, sections)
    assert "mismatch_mismatch" not in twice
    assert "seed=4" in twice


@pytest.mark.parametrize("damage", [
    lambda text: text.replace(".option seed=1 method=gear", ".option method=gear"),
    lambda text: text + ".option seed=2\n",
    lambda text: text.replace("mos_tt", "mos_xx"),
    lambda text: "",
])
def test_header_garbled_fails(damage):
    def known(path):
        return SECTIONS.get(path, set())
    with pytest.raises(measure.MeasureError):
        offset.mismatch_header(damage(HEADER), 5, known)


def test_library_sections_read_from_file():
    assert offset.library_sections(CASES / "offset_library.lib") == {"mos_tt", "mos_tt_mismatch", "mos_ss"}
    with pytest.raises(measure.MeasureError):
        offset.library_sections(CASES / "absent.lib")


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def test_mean_and_sample_sigma():
    mean, sigma = offset.mean_sigma([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))
    mean, sigma = offset.mean_sigma([-3.0, 3.0])
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx(math.sqrt(18))


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")], [float("inf"), 1.0]])
def test_mean_sigma_refuses(values):
    with pytest.raises(measure.MeasureError):
        offset.mean_sigma(values)


def test_referred_db():
    assert offset.referred_db(3.0, 1.5) == pytest.approx(2.0)
    assert offset.referred_db(-1.0, 2.5) == pytest.approx(-0.4)
    for slope in (0.0, -1.5, float("nan")):
        with pytest.raises(measure.MeasureError):
            offset.referred_db(1.0, slope)


def test_total_offset_adds_pair_and_comparator():
    assert offset.total_offset(1.0, -0.25) == pytest.approx(0.75)
    assert offset.total_offset(-0.25, 1.0) == pytest.approx(0.75)
    assert offset.total_offset(-2.0, -0.5) == pytest.approx(-2.5)


def test_printed_sample_values_must_be_there():
    log = "pair_offset_mv = 1.25\ncomparator_offset_mv = -0.5\n"
    assert measure.printed(log, "pair_offset_mv") == 1.25
    with pytest.raises(measure.MeasureError):
        measure.printed(log, "bracket_mv")
    with pytest.raises(measure.MeasureError):
        measure.printed("pair_offset_mv = garbage\n", "pair_offset_mv")
