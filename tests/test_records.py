# ==============================================================================
# test_records.py    compression fit and level phasors of the records bench
# ==============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import records  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def cubic(a1, a3, levels=records.FIT_LEVELS_DBM):
    amplitudes = [records.emf_peak(level) for level in levels]
    return amplitudes, [a1 * amplitude + 0.75 * a3 * amplitude ** 3 for amplitude in amplitudes]


# ------------------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------------------

def test_emf_of_available_power():
    assert records.emf_peak(-25) == pytest.approx(math.sqrt(8 * 50 * 10 ** (-5.5)))
    assert records.emf_peak(10) == pytest.approx(2.0)
    assert records.available_dbm(records.emf_peak(-37.5)) == pytest.approx(-37.5)


def test_windows_hold_whole_cycles_before_the_ramp():
    early, late = records.windows(2, 4.5e9)
    assert late[1] == pytest.approx(3 * records.DWELL_S - records.RAMP_S)
    assert early[1] == pytest.approx(late[0])
    cycles = (late[1] - late[0]) * 4.5e9
    assert cycles == pytest.approx(round(cycles)) and round(cycles) == 22


# ------------------------------------------------------------------------------
# Compression model
# ------------------------------------------------------------------------------

def test_fit_returns_known_coefficients():
    a1, a3 = records.fit_odd(*cubic(5.0, -2.0))
    assert a1 == pytest.approx(5.0, rel=1e-9)
    assert a3 == pytest.approx(-2.0, rel=1e-6)


def test_known_intercept_to_a_tenth_of_a_decibel():
    target = 8.0
    amplitude = records.emf_peak(target)
    a1 = 4.0
    a3 = -4 / 3 * a1 / amplitude ** 2
    fitted = records.fit_odd(*cubic(a1, a3, levels=(-45, -35, -25, -15, -10)))
    iip3, compressive = records.intercept(*fitted)
    assert iip3 == pytest.approx(target, abs=0.1)
    assert compressive


def test_expansion_is_reported():
    iip3, compressive = records.intercept(*records.fit_odd(*cubic(4.0, +30.0)))
    assert not compressive
    assert math.isfinite(iip3)
    table = [{"level_dbm": level, "emf_v": amplitude, "diff_v": output}
             for level, amplitude, output in zip(records.FIT_LEVELS_DBM, *cubic(4.0, +30.0))]
    fit = records.model(table, "diff_v")
    assert fit["compressive"] is False and fit["p1db"] is None


def test_polynomial_compression_point_lies_9_6_db_below_the_intercept():
    assert records.P1DB_BELOW_IIP3_DB == pytest.approx(9.64, abs=0.01)
    amplitude = records.emf_peak(0.0)
    a1, a3 = 2.0, -4 / 3 * 2.0 / amplitude ** 2
    levels = range(-40, -3)
    gains = [20 * math.log10(abs(a1 + 0.75 * a3 * records.emf_peak(level) ** 2)) for level in levels]
    assert records.compression_point(levels, gains) == pytest.approx(-9.64, abs=0.05)


def test_compression_point_interpolates_and_refuses_a_short_sweep():
    assert records.compression_point([-20, -10, 0], [20.0, 19.5, 18.0]) == pytest.approx(-10 + 10 / 3)
    with pytest.raises(measure.MeasureError):
        records.compression_point([-20, -10, 0], [20.0, 19.8, 19.5])


def test_fit_needs_levels_and_a_gain():
    with pytest.raises(measure.MeasureError):
        records.fit_odd([0.01, 0.02], [0.1, 0.2])
    with pytest.raises(measure.MeasureError):
        records.fit_odd([0.01, 0.0, 0.03], [0.1, 0.2, 0.3])
    with pytest.raises(measure.MeasureError):
        records.intercept(1.0, 0.0)


# ------------------------------------------------------------------------------
# Phasors
# ------------------------------------------------------------------------------

def test_phasor_between_uneven_steps_and_unaligned_edges():
    frequency = 4.0e9
    time, moment = [], 0.0
    while moment < 12e-9:
        time.append(moment)
        moment += 7e-12 if len(time) % 3 else 10e-12
    values = [0.3 * math.cos(2 * math.pi * frequency * point - 0.7) + 0.05 for point in time]
    edges = [1.003e-9, 6.003e-9, 11.003e-9]
    for found in records.phasors(time, values, frequency, edges):
        assert abs(found) == pytest.approx(0.3, rel=1e-4)
        assert math.atan2(found.imag, found.real) == pytest.approx(-0.7, abs=1e-3)


def test_phasor_refuses_a_window_past_the_run():
    time = [index * 1e-11 for index in range(100)]
    with pytest.raises(measure.MeasureError):
        records.phasors(time, [0.0] * 100, 4e9, [0.5e-9, 1.5e-9])
    with pytest.raises(measure.MeasureError):
        records.phasors(time, [0.0] * 100, 4e9, [0.5e-9, 0.2e-9])


# ------------------------------------------------------------------------------
# Level phasors from a raw file
# ------------------------------------------------------------------------------

def stepped_raw(path, tone_hz=4.0e9, levels=(-30, -20), gain=4.0, imbalance_db=0.5, step=10e-12):
    """An ASCII raw file of a stepped tone, with OUTP and OUTN around VX in a known ratio."""
    ratio = 10 ** (imbalance_db / 20)
    points = []
    time = 0.0
    stop = len(levels) * records.DWELL_S
    while time <= stop + step / 2:
        index = min(int(time / records.DWELL_S), len(levels) - 1)
        amplitude = 0.5 * records.emf_peak(levels[index])
        tone = math.sin(2 * math.pi * tone_hz * time)
        rfin = amplitude * tone
        vx = 0.4 + 0.1 * rfin
        branch = gain * rfin / (1 + ratio)
        points.append((time, rfin, vx + ratio * branch, vx - branch, vx))
        time += step
    names = ("time", "v(rfin)", "v(outp)", "v(outn)", "v(xdut.vx)")
    lines = ["Title: stepped", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, point in enumerate(points):
        lines.append(f" {index}\t{point[0]!r}")
        lines += [f"\t{value!r}" for value in point[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_level_phasors_give_gain_and_imbalance(tmp_path):
    raw = stepped_raw(tmp_path / "stepped.raw")
    table = records.rows(4.0e9, records.level_phasors(raw, 4.0e9, levels=(-30, -20)))
    assert [row["level_dbm"] for row in table] == [-30, -20]
    for row in table:
        assert row["gain_db"] == pytest.approx(20 * math.log10(4.0), abs=1e-3)
        assert row["imbalance_db"] == pytest.approx(0.5, abs=1e-3)
        assert abs(row["gain_settle_db"]) < 1e-3
    assert table[1]["rfin_v"] / table[0]["rfin_v"] == pytest.approx(10 ** 0.5, rel=1e-3)
    assert records.unsettled(table) == []


def test_swapped_outputs_flip_the_imbalance(tmp_path):
    raw = stepped_raw(tmp_path / "stepped.raw", imbalance_db=-0.5)
    table = records.rows(4.0e9, records.level_phasors(raw, 4.0e9, levels=(-30, -20)))
    assert table[0]["imbalance_db"] == pytest.approx(-0.5, abs=1e-3)


def test_balance_figures_and_spread():
    table = [{"level_dbm": level, "imbalance_db": 0.01 * step} for step, level in enumerate(records.LEVELS_DBM)]
    figures = records.balance_figures(table)
    assert figures["imbalance_db_m45"] == pytest.approx(0.0)
    assert figures["imbalance_db_m20"] == pytest.approx(0.05)
    assert figures["imbalance_spread_db"] == pytest.approx(0.05)
    with pytest.raises(measure.MeasureError):
        records.balance_figures(table[1:])


def test_unsettled_levels_are_named():
    moving = {"tone_ghz": 4.0, "level_dbm": -20, "gain_settle_db": 0.0, "imbalance_settle_db": 0.02}
    assert len(records.unsettled([moving])) == 1
    assert records.unsettled([moving | {"level_dbm": -5}]) == []
    assert len(records.unsettled([moving | {"level_dbm": -5, "gain_settle_db": -0.05}])) == 1


def test_missing_raw_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        records.level_phasors(tmp_path / "absent.raw", 4.0e9)


def test_garbled_raw_fails(tmp_path):
    raw = stepped_raw(tmp_path / "stepped.raw")
    text = raw.read_text()
    raw.write_text(text.replace("Values:\n 0\t0.0", "Values:\n 0\tzero", 1))
    with pytest.raises(measure.MeasureError):
        records.level_phasors(raw, 4.0e9, levels=(-30, -20))
    raw.write_text(text[: len(text) // 2])
    with pytest.raises(measure.MeasureError):
        records.level_phasors(raw, 4.0e9, levels=(-30, -20))


def test_short_run_fails(tmp_path):
    raw = stepped_raw(tmp_path / "stepped.raw", levels=(-30,))
    with pytest.raises(measure.MeasureError):
        records.level_phasors(raw, 4.0e9, levels=(-30, -20))
