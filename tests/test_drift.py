# ==============================================================================
# test_drift.py    decisions, imbalance and headers of the drift bench
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import drift  # noqa: E402
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
HEADER = (CASES / "offset_header.spice").read_text()

# AC at 4 GHz of bench drift at ss_cold and 0 C with code 26, held and in pass 1,
# typed in from that run's raw files (commit c08550f); each test writes them.
NODES = ("v(rfin)", "v(outp)", "v(outn)", "v(xdut.vx)", "v(xdut.xdet.da)", "v(xdut.xdet.db)")
HELD = (complex(4.863298225193786e-01, -4.605750255445794e-02),
        complex(1.902094085574324e+00, -2.216019618188112e-01),
        complex(-1.808928254640344e+00, 6.119126539243750e-01),
        complex(1.215738307870462e-03, -2.357761958683394e-02),
        complex(1.616315287711479e+00, -6.338860095918373e-01),
        complex(-1.448628552400502e+00, 9.556399748732055e-01))
PASS1 = (complex(4.857644299868726e-01, -4.586181331087844e-02),
         complex(1.892740181536926e+00, -2.287397836023612e-01),
         complex(-1.797956442215629e+00, 6.176322025085926e-01),
         complex(1.099551038209538e-03, -2.350572355944454e-02),
         complex(1.590002915917718e+00, -6.568472503776392e-01),
         complex(-1.417453620102674e+00, 9.735803979093320e-01))
HELD_IMBALANCE_DB = -0.0330676
PASS1_RATIO_DB = 0.0037054


def ac_raw(path, values, frequency=4.0e9):
    """An ngspice ASCII raw file of one AC point with the drift deck's vectors."""
    lines = ["Title: sahbal small signal at 4 ghz in one controller state", "Plotname: AC Analysis",
             "Flags: complex", f"No. Variables: {len(NODES) + 1}", "No. Points: 1", "Variables:",
             "\t0\tfrequency\tfrequency"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(NODES, 1)]
    lines += ["Values:", f" 0\t{frequency:.15e},{0.0:.15e}"]
    lines += [f"\t{value.real:.15e},{value.imag:.15e}" for value in values]
    path.write_text("\n".join(lines) + "\n\n")
    return path


# ------------------------------------------------------------------------------
# Comparator decision
# ------------------------------------------------------------------------------

def test_decision_is_high_when_detector_a_is_larger():
    assert drift.decision(0.1 + 0.1j, 0.1) is True
    assert drift.decision(0.1, 0.1 + 0.1j) is False


def test_decision_takes_amplitude_not_phase():
    assert drift.decision(-0.2j, 0.19) is True
    assert drift.decision(0.19, -0.2j) is False
    assert drift.decision(-1.0, 0.5) is True


def test_decision_without_offset_is_low_on_a_tie():
    assert drift.decision(0.3j, -0.3) is False


@pytest.mark.parametrize("gates", [(0.0, 0.1), (0.1, 0.0), (float("nan"), 0.1), (0.1, float("inf"))])
def test_decision_refuses_a_dead_gate(gates):
    with pytest.raises(measure.MeasureError):
        drift.decision(*gates)


def test_passes_keep_on_opposite_decisions():
    assert drift.keeps("pass1", False) and not drift.keeps("pass1", True)
    assert drift.keeps("pass2", True) and not drift.keeps("pass2", False)


# ------------------------------------------------------------------------------
# Search and mean
# ------------------------------------------------------------------------------

def test_search_tries_six_bits_from_the_top():
    tried = []

    def decide(code):
        tried.append(code)
        return code <= 41

    assert drift.search(decide) == 41
    assert tried == [32, 48, 40, 44, 42, 41]


@pytest.mark.parametrize("first, second, code", [
    (24, 24, 25), (25, 25, 26), (0, 0, 1), (62, 62, 63), (63, 63, 63), (0, 63, 26), (63, 0, 26),
    (20, 30, 26), (30, 20, 26), (23, 24, 24), (24, 23, 24),
])
def test_law_mean_follows_the_controller(first, second, code):
    assert drift.law_mean(first, second) == code


def test_law_mean_is_the_nearest_code_to_the_geometric_mean():
    for first in drift.CODES:
        for second in drift.CODES:
            mean = ((43 + first) * (43 + second)) ** 0.5
            nearest = min(drift.CODES, key=lambda code: abs(42 + code - mean))
            assert drift.law_mean(first, second) == nearest


@pytest.mark.parametrize("codes", [(-1, 10), (10, 64)])
def test_law_mean_refuses_a_pass_out_of_range(codes):
    with pytest.raises(measure.MeasureError):
        drift.law_mean(*codes)


# ------------------------------------------------------------------------------
# Static search on a known balance
# ------------------------------------------------------------------------------
# OUTP is 1 V; OUTN follows (42 + crossing)/(42 + code), equal to OUTP at
# the crossing. Pass 1 puts OUTP on detector A, pass 2 OUTN.

class KnownRuns(drift.Runs):
    def __init__(self, folder, crossing, swap_error_db=0.0):
        super().__init__({}, "", folder)
        self.crossing, self.swap_error_db = crossing, swap_error_db
        self.tried = []

    def ac(self, end, state, code):
        self.tried.append((state, code))
        outp = 1.0
        outn = -(42 + self.crossing) / (42 + code)
        if state == "pass2":
            outp, outn = outn * 10 ** (self.swap_error_db / 20), outp
        return 1e-3, {"frequency": [4e9 + 0j], "v(xdut.xdet.da)": [outp], "v(xdut.xdet.db)": [outn]}


@pytest.fixture
def rails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDA", "1.2")
    monkeypatch.setenv("SIGNOFF_VDD", "0.8")


@pytest.mark.parametrize("crossing, passes, code", [
    (25.4, 25, 26), (24.6, 24, 25), (22.01, 22, 23), (0.3, 0, 1), (40.6, 40, 41), (62.5, 62, 63),
])
def test_static_calibration_stops_below_the_crossing(rails, tmp_path, crossing, passes, code):
    runs = KnownRuns(tmp_path, crossing)
    assert runs.static_calibration("cold") == (passes, passes, code)


def test_static_passes_try_the_controller_codes(rails, tmp_path):
    runs = KnownRuns(tmp_path, 25.4)
    runs.static_calibration("hot")
    assert runs.tried[:6] == [("pass1", code) for code in (32, 16, 24, 28, 26, 25)]
    assert runs.tried[6:] == [("pass2", code) for code in (32, 16, 24, 28, 26, 25)]
    assert [high for *_, high in runs.decisions[:2]] == [1, 0]
    assert [high for *_, high in runs.decisions[6:8]] == [0, 1]


def test_static_passes_split_and_meet_at_the_law_mean(rails, tmp_path):
    # pass 2's detector A gets 1.5 dB more, so pass 2 stops well above pass 1
    runs = KnownRuns(tmp_path, 24.6, swap_error_db=1.5)
    first, second, code = runs.static_calibration("cold")
    assert first == 24 and second > first + 2
    assert code == drift.law_mean(first, second)
    assert first < code < second


def test_decisions_are_written(rails, tmp_path):
    runs = KnownRuns(tmp_path, 25.4)
    runs.static_calibration("cold")
    runs.write_decisions()
    rows = (tmp_path / "decisions.csv").read_text().split("\n")
    assert rows[0] == "end,state,code,da_over_db_db,decision"
    assert rows[1].startswith("cold,pass1,32,")
    assert len(rows) == 2 + 2 * 6


# ------------------------------------------------------------------------------
# Imbalance
# ------------------------------------------------------------------------------

def test_imbalance_known_answer_and_sign():
    assert drift.tank_imbalance_db(2.0, -1.0, 0.0) == pytest.approx(6.0206, abs=1e-4)
    assert drift.tank_imbalance_db(1.1, -0.4, 0.1) == pytest.approx(6.0206, abs=1e-4)
    assert drift.tank_imbalance_db(-0.4, 1.1, 0.1) == pytest.approx(-6.0206, abs=1e-4)
    assert drift.tank_imbalance_db(1j, -0.5j, 0.0) == pytest.approx(6.0206, abs=1e-4)


def test_imbalance_refuses_outn_on_vx():
    with pytest.raises(measure.MeasureError):
        drift.tank_imbalance_db(1.0, 0.2, 0.2)


def test_imbalance_from_a_run(tmp_path):
    ac = measure.plot(measure.read_raw(ac_raw(tmp_path / "held.raw", HELD)), "AC")
    outp, outn, vx = (drift.at_tone(ac, name) for name in ("v(outp)", "v(outn)", "v(xdut.vx)"))
    assert drift.tank_imbalance_db(outp, outn, vx) == pytest.approx(HELD_IMBALANCE_DB, abs=1e-5)


def test_decision_from_a_run(tmp_path):
    ac = measure.plot(measure.read_raw(ac_raw(tmp_path / "pass1.raw", PASS1)), "AC")
    da, db = drift.at_tone(ac, "v(xdut.xdet.da)"), drift.at_tone(ac, "v(xdut.xdet.db)")
    assert measure.db20(da) - measure.db20(db) == pytest.approx(PASS1_RATIO_DB, abs=1e-5)
    assert drift.decision(da, db) is True
    assert drift.decision(db, da) is False


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

def test_garbled_raw_fails(tmp_path):
    text = ac_raw(tmp_path / "held.raw", HELD).read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[:text.index("\t-1.80")])
    with pytest.raises(measure.MeasureError):
        measure.read_raw(cut)
    bad = tmp_path / "bad.raw"
    bad.write_text(text.replace("-1.808928254640344e+00", "-1.80x8e+00"))
    with pytest.raises(measure.MeasureError):
        measure.read_raw(bad)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "none.raw")


def test_raw_without_the_tone_fails(tmp_path):
    other = ac_raw(tmp_path / "other.raw", HELD, frequency=4.1e9)
    with pytest.raises(measure.MeasureError):
        drift.at_tone(measure.plot(measure.read_raw(other), "AC"), "v(outp)")


def operating_log(temperature, sel_a):
    """An ngspice log of the held state's operating point, at a temperature and sel_a in volts."""
    return (f"Doing analysis at TEMP = {temperature:.6f} and TNOM = 27.000000\n"
            "v(rfin) = 0\nv(xdut.vx) = 0.4\ni(vddl) = -1.5e-3\ni(vdda) = -2e-5\n"
            "@n.xdut.xbias.xsink.xsink.nsg13_lv_nmos[ids] = -45e-6\n"
            f"v(sel_a) = {sel_a}\nv(sel_b) = 0\nv(det_en) = 0\n")


def test_run_without_a_raw_fails_even_with_a_stale_one(rails, monkeypatch, tmp_path):
    log = operating_log(85, 0)
    monkeypatch.setattr(drift.cal, "compose", lambda *arguments: "")
    monkeypatch.setattr(drift.cal, "simulate", lambda *arguments: log)
    ac_raw(tmp_path / drift.RAW, HELD)
    runs = drift.Runs({"hot": "header_hot.spice"}, "cells.spice", tmp_path)
    with pytest.raises(measure.MeasureError, match="wrote no"):
        runs.ac("hot", "held", 24)


def test_run_refuses_a_pin_off_its_state(rails, monkeypatch, tmp_path):
    log = operating_log(0, 1.2)
    monkeypatch.setattr(drift.cal, "compose", lambda *arguments: "")
    monkeypatch.setattr(drift.cal, "simulate", lambda *arguments: log)
    runs = drift.Runs({"cold": "header_cold.spice"}, "cells.spice", tmp_path)
    with pytest.raises(measure.MeasureError, match="det_en"):
        runs.ac("cold", "pass1", 24)


# ------------------------------------------------------------------------------
# Header at another temperature
# ------------------------------------------------------------------------------

def test_header_rewrite_changes_only_the_temperature():
    hot = drift.header_at(HEADER, 85)
    assert drift.header_temperature(HEADER) == 27
    assert drift.header_temperature(hot) == 85
    assert ".temp 85\n" in hot and ".temp 27" not in hot
    assert [line for line in hot.split("\n") if not line.startswith(".temp")] == \
           [line for line in HEADER.split("\n") if not line.startswith(".temp")]
    assert drift.header_temperature(drift.header_at(HEADER, 0)) == 0


def test_header_rewrite_takes_any_case():
    assert drift.header_temperature(drift.header_at(HEADER.replace(".temp", ".TEMP"), 85)) == 85


@pytest.mark.parametrize("text", [
    HEADER.replace(".temp 27\n", ""),
    HEADER + ".temp 85\n",
    HEADER.replace(".temp 27", ".temperature 27"),
    HEADER.replace(".temp 27", ".temp"),
    HEADER.replace(".temp 27", ".temp warm"),
    HEADER.replace(".temp 27", ".temp 0 85"),
    HEADER.replace("reltol=1e-4", "reltol=1e-4 temp=50"),
])
def test_header_rewrite_refuses(text):
    with pytest.raises(measure.MeasureError):
        drift.header_at(text, 85)


def test_headers_written_for_both_ends(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    paths = drift.write_headers(header, tmp_path)
    assert drift.header_temperature(paths["cold"].read_text()) == drift.COLD_C == 0
    assert drift.header_temperature(paths["hot"].read_text()) == drift.HOT_C == 85


def test_headers_refuse_a_corner_at_another_temperature(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    with pytest.raises(measure.MeasureError):
        drift.write_headers(header, tmp_path)


def test_log_temperature_check():
    log = "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n" * 2
    drift.check_temperature("run", log, 85)
    with pytest.raises(measure.MeasureError):
        drift.check_temperature("run", log, 0)
    with pytest.raises(measure.MeasureError):
        drift.check_temperature("run", log + "Doing analysis at TEMP = 0.000000 and TNOM = 27.000000\n", 85)
    with pytest.raises(measure.MeasureError):
        drift.check_temperature("run", "no analysis\n", 85)


# ------------------------------------------------------------------------------
# Code pins
# ------------------------------------------------------------------------------

def test_code_pins_are_six_bits():
    assert drift.code_params(24) == {"b0": 0, "b1": 0, "b2": 0, "b3": 1, "b4": 1, "b5": 0}
    assert drift.code_params(33) == {"b0": 1, "b1": 0, "b2": 0, "b3": 0, "b4": 0, "b5": 1}


@pytest.mark.parametrize("code", [-1, 64])
def test_code_pins_refuse_a_code_out_of_range(code):
    with pytest.raises(measure.MeasureError):
        drift.code_params(code)


def test_fixture_bits():
    assert drift.fixture_bits(drift.FIXTURE.read_text()) == list(range(6))
    assert drift.fixture_bits(".param b0=0 b1=0 b2=1\n.param b3=1 b4=0\n") == list(range(5))
    assert drift.fixture_bits("* no parameters\n") == []
