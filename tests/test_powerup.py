# ==============================================================================
# test_powerup.py    schedule, hand-over and readings of the power-up bench
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
import powerup  # noqa: E402
import powerup_table  # noqa: E402

VDDA = 1.2


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

def test_schedule_vddl_first():
    params, release = powerup.schedule(1e-6, "vddl")
    assert release == pytest.approx(21.9e-6)
    assert params["stop"] == pytest.approx(21.7e-6)
    assert (params["vddl_start"], params["vdda_start"]) == (0.0, 1e-6)
    assert params["clock_delay"] == pytest.approx(29.5e-9)


def test_schedule_vdda_first():
    params, release = powerup.schedule(100e-6, "vdda")
    assert release == pytest.approx(210e-6)
    assert (params["vddl_start"], params["vdda_start"]) == (100e-6, 0.0)
    assert params["clock_delay"] == pytest.approx(9.5e-9)


@pytest.mark.parametrize("ramp, first", [(0.0, "vddl"), (-1e-6, "vdda"), (1e-6, "vss")])
def test_schedule_refuses(ramp, first):
    with pytest.raises(measure.MeasureError):
        powerup.schedule(ramp, first)


# ------------------------------------------------------------------------------
# Hand-over
# ------------------------------------------------------------------------------

def ramp_end(**changes):
    nodes = {"vddl": 0.8, "vdda": VDDA, "rst_n": 0.0, "trim0": 0.0, "trim1": 0.0, "trim2": 0.0, "trim3": VDDA,
             "trim4": VDDA, "trim5": 0.0, "det_en": VDDA, "sel_a": VDDA, "sel_b": 0.0, "xdut.vx": 0.4}
    nodes |= changes
    vectors = {"time": [21.66e-6, 21.7e-6]}
    vectors |= {f"v({node})": [0.0, value] for node, value in nodes.items()}
    vectors |= {"i(vddl)": [0.0, -1.5e-3], "xdut.xrf.xcore.xm1#dbody": [0.0, 0.1]}
    return vectors


def test_end_state_takes_the_last_point_of_every_node():
    state = powerup.end_state(ramp_end(), 21.7e-6)
    assert state["xdut.vx"] == 0.4
    assert "i(vddl)" not in state and not any("#" in node for node in state)
    powerup.check_end_state(state, 0.8, VDDA)
    assert ".ic v(xdut.vx)=0.4" in powerup.initial_conditions(state).split("\n")


def test_end_state_must_reach_the_stop():
    with pytest.raises(measure.MeasureError):
        powerup.end_state(ramp_end(), 21.9e-6)


@pytest.mark.parametrize("wrong", [{"vdda": 0.6}, {"vddl": 0.4}, {"rst_n": VDDA}, {"trim3": 0.0}, {"trim0": VDDA},
                                   {"trim5": VDDA}, {"det_en": 0.0}])
def test_end_state_refuses(wrong):
    with pytest.raises(measure.MeasureError):
        powerup.check_end_state(powerup.end_state(ramp_end(**wrong), 21.7e-6), 0.8, VDDA)


def test_end_state_needs_the_pins():
    vectors = ramp_end()
    del vectors["v(trim3)"]
    with pytest.raises(measure.MeasureError):
        powerup.check_end_state(powerup.end_state(vectors, 21.7e-6), 0.8, VDDA)


# ------------------------------------------------------------------------------
# Calibration after release
# ------------------------------------------------------------------------------
# A run on a 1 ns grid: release at 200 ns, clock edges at 10 ns past each
# 40 ns, the swap at 700 ns and done on the 26th edge after release (1210 ns).
# Pass 1 ends on trial 11 with the comparator low, pass 2 leaves 13 on the
# pins and the final code is 12.

def synthetic(final=12, done_edge=1210, stop=1320, level_of_bits=VDDA):
    time = [k * 1e-9 for k in range(stop + 1)]

    def code_at(ns):
        if ns < 650:
            return 12
        if ns < 1170:
            return 11 if ns < 700 else 13
        return final if ns >= done_edge else 13

    run = {"time": time}
    run["v(clk)"] = [VDDA if 10 <= ns % 40 < 30 else 0.0 for ns in range(stop + 1)]
    run["v(rst_n)"] = [VDDA if ns >= 200 else 0.0 for ns in range(stop + 1)]
    run["v(done)"] = [VDDA if ns >= done_edge else 0.0 for ns in range(stop + 1)]
    run["v(sel_a)"] = [0.0 if 700 <= ns < done_edge else VDDA for ns in range(stop + 1)]
    run["v(cmp)"] = [0.0] * (stop + 1)
    for bit in range(6):
        run[f"v(trim{bit})"] = [level_of_bits if code_at(ns) >> bit & 1 else 0.0 for ns in range(stop + 1)]
    return time, run


def test_calibration_reads_code_cycles_and_passes():
    time, run = synthetic()
    figures = powerup.calibration(time, run, 0.5 * VDDA)
    assert figures == {"code": 12, "done_cycles": 26, "pass1_code": 11, "pass2_code": 13}


def test_calibration_reads_another_code():
    time, run = synthetic(final=44)
    assert powerup.calibration(time, run, 0.5 * VDDA)["code"] == 44


def test_calibration_refuses_a_short_run_or_a_pin_between_levels():
    time, run = synthetic(stop=1220)
    with pytest.raises(measure.MeasureError):
        powerup.calibration(time, run, 0.5 * VDDA)
    time, run = synthetic(level_of_bits=0.6)
    with pytest.raises(measure.MeasureError):
        powerup.calibration(time, run, 0.5 * VDDA)


def test_calibration_needs_done():
    time, run = synthetic(done_edge=5000)
    with pytest.raises(measure.MeasureError):
        powerup.calibration(time, run, 0.5 * VDDA)


def test_release_state_averages_before_release():
    time = [k * 1e-9 for k in range(301)]
    run = {"v(rfin)": [0.0] * 301, "v(xdut.vx)": [0.4 if k >= 150 else 0.0 for k in range(301)],
           "i(vddl)": [-1.5e-3] * 301, "i(vdda)": [-2e-5] * 301,
           "i(@n.xdut.xbias.xsink.xsink.nsg13_lv_nmos[ids])": [45e-6] * 301}
    printed = powerup.release_state(time, run, 200e-9)
    assert measure.printed(printed, "v(xdut.vx)") == pytest.approx(0.4)
    assert measure.printed(printed, "i(vddl)") == pytest.approx(-1.5e-3)
    assert measure.printed(printed, "@n.xdut.xbias.xsink.xsink.nsg13_lv_nmos[ids]") == pytest.approx(45e-6)


def test_cpu_seconds_needs_exactly_one_figure():
    assert powerup.cpu_seconds("run", "Total analysis time (seconds) = 912.5\n") == 912.5
    for log in ("", "Total analysis time (seconds) = 1\nTotal analysis time (seconds) = 2\n"):
        with pytest.raises(measure.MeasureError):
            powerup.cpu_seconds("run", log)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def make_run(root, bench, corner, text):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_table_compares_with_the_settled_code(tmp_path):
    make_run(tmp_path, "cal", "tt", "code = 11\ndone_cycles = 26\n")
    make_run(tmp_path, "cal", "ss_cold", "code = 13\n")
    make_run(tmp_path, "powerup_1us_vddl_first", "tt", "vx_release_v = 0.40915\nvddl_release_ma = 1.44389\n"
             "code = 11\ndone_cycles = 26\nramp_cpu_s = 40\ntran_cpu_s = 900\n")
    make_run(tmp_path, "powerup_100us_vdda_first", "ss_cold",
             "code = 14\ndone_cycles = 26\nramp_cpu_s = 60\ntran_cpu_s = 1000\n")
    make_run(tmp_path, "powerup_1us_vdda_first", "tt", "vx_release_v = 0.3\nError: VX at 0.3 V, not half of 0.8 V\n")
    found = {(row["corner"], row["ramp_us"], row["first"]): row for row in powerup_table.rows([tmp_path / "spec"])}
    assert found["tt", 1, "VDDL"]["status"] == "pass"
    assert found["tt", 1, "VDDL"]["cpu_s"] == 940
    assert found["ss_cold", 100, "VDDA"]["status"] == "fails: code +1 from settled"
    assert found["tt", 1, "VDDA"]["status"].startswith("fails: VX at 0.3 V")
    text = powerup_table.table(powerup_table.rows([tmp_path / "spec"]))
    assert "| tt | 1 | VDDL | 0.4092 | 1.444 | 11 | 11 | 26 | 940 | pass |" in text
    assert "| tt | 1 | VDDA | 0.3000 | - | - | 11 | - | - | fails: VX at 0.3 V" in text


def test_table_fails_without_the_settled_run(tmp_path):
    make_run(tmp_path, "powerup_1us_vddl_first", "tt", "code = 11\ndone_cycles = 26\ntran_cpu_s = 900\n")
    with pytest.raises(ValueError):
        powerup_table.rows([tmp_path / "spec"])
    make_run(tmp_path, "cal", "ff_hot", "code = 11\n")
    assert powerup_table.rows([tmp_path / "spec"])[0]["status"].startswith("fails: settled code missing")


def test_table_fails_on_cycles_or_garbled_log(tmp_path):
    make_run(tmp_path, "cal", "tt", "code = 11\n")
    make_run(tmp_path, "powerup_1us_vddl_first", "tt", "code = 11\ndone_cycles = 41\ntran_cpu_s = 900\n")
    make_run(tmp_path, "powerup_100us_vddl_first", "tt", "code = eleven\n")
    found = {row["ramp_us"]: row["status"] for row in powerup_table.rows([tmp_path / "spec"])}
    assert found == {1: "fails: done after 41 cycles", 100: "fails: no code or cycle count"}
