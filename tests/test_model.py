# ==============================================================================
# test_model.py    the behavioural model's own arithmetic
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import bench  # noqa: E402
import measure  # noqa: E402
import sahbal_model as model  # noqa: E402

STEP_S = 1e-4
G0_STEPS = 21.0
BALANCE_CODE = 12.4
SLOPE_V_PER_DB = 2e-3


# ------------------------------------------------------------------------------
# A circuit with a known law
# ------------------------------------------------------------------------------
# OUTP is 1 V per volt. OUTN is gm/(G0 + k code) with G0 = 21 steps, equal to
# OUTP at code 12.4. The detector drops 2 mV per dB.

def known_circuit(balance_code=BALANCE_CODE):
    trim = model.TrimArray(frequency=4e9, conductance=[STEP_S * code for code in model.CODES],
                           capacitance=[0.0] * 32)
    outn = 1 / (STEP_S * (G0_STEPS + model.RESET_CODE))
    branches = model.branch_parameters(4e9, [1.0, -(G0_STEPS + balance_code) / (G0_STEPS + model.RESET_CODE), 0.0, 1.0],
                                       [0.0, outn, 0.0, 0.0])
    amplitudes = [0.01 * 10 ** (step / 20) for step in range(0, 41, 2)]
    detector = model.Detector(amplitudes=amplitudes,
                              drops=[SLOPE_V_PER_DB * 20 * math.log10(a / amplitudes[0]) for a in amplitudes])
    return model.Circuit(branches=branches, trim=trim, detector=detector, outp_amplitude=0.045,
                         tone_shift_db=0.0, search_shift_db=0.0)


def test_balance_follows_the_law():
    circuit = known_circuit()
    for code in (0, 12, 31):
        expected = 20 * math.log10((G0_STEPS + code) / (G0_STEPS + BALANCE_CODE))
        assert model.balance_db(circuit.branches, circuit.trim, code) == pytest.approx(expected, abs=1e-9)


def test_no_offset_lands_below_the_balance():
    result = model.calibrate(known_circuit(), model.Draw())
    assert (result.first, result.second, result.code) == (12, 12, 12)


def test_offset_moves_the_passes_apart_and_the_mean_back():
    # 2 mV is 1 dB: pass 1 stops where OUTN is 1 dB weak, 21 + c = 33.4 * 10^(1/20), so 16;
    # pass 2 where it is 1 dB strong, 21 + c = 33.4 / 10^(1/20), so 8
    result = model.calibrate(known_circuit(), model.Draw(offset_v=2e-3))
    assert (result.first, result.second) == (16, 8)
    assert result.code == 12
    assert abs(result.trimmed_db) < 0.2


def test_swap_turns_the_offset_round():
    plus = model.calibrate(known_circuit(), model.Draw(offset_v=2e-3))
    minus = model.calibrate(known_circuit(), model.Draw(offset_v=-2e-3))
    assert plus.first > plus.second
    assert minus.first < minus.second
    assert (minus.first, minus.second) == (8, 16)


def test_pass_that_clips():
    result = model.calibrate(known_circuit(), model.Draw(offset_v=20e-3))
    assert (result.first, result.second, result.clipped) == (31, 0, 2)
    one = model.calibrate(known_circuit(balance_code=27.0), model.Draw(offset_v=4e-3))
    assert one.first == 31 and one.second < 31 and one.clipped == 1


def test_untrimmed_and_trimmed_imbalance():
    result = model.calibrate(known_circuit(), model.Draw(balance_offset_db=1.0))
    assert result.untrimmed_db == pytest.approx(20 * math.log10(33 / 33.4) + 1.0, abs=1e-9)
    assert result.code < 12


def test_law_mean_matches_the_geometric_mean():
    for first in model.CODES:
        for second in model.CODES:
            target = math.sqrt((21.5 + first) * (21.5 + second)) - 21
            code = model.law_mean(first, second)
            assert abs(code - target) <= 0.5 + 1e-9
            if abs(code - target) == pytest.approx(0.5):
                assert code < target


def test_law_mean_tie_goes_low():
    # (43 + 6)(43 + 38) = 63^2 = (43 + 2 * 10)^2
    assert model.law_mean(3, 19) == 10
    assert model.law_mean(19, 3) == 10
    with pytest.raises(model.ModelError):
        model.law_mean(32, 0)


def test_trim_law_gives_g0_in_steps():
    circuit = known_circuit()
    g0, k = model.outn_law(circuit.branches, circuit.trim)
    assert g0 == pytest.approx(G0_STEPS) and k == pytest.approx(STEP_S)


def test_shared_node_couples_the_trim_into_outp():
    # a transimpedance from OUTN to OUTP: with the outputs in antiphase, OUTP rises as the trim
    # loads OUTN and takes its current's share away
    circuit = known_circuit()
    circuit.branches.from_outn[0] = 0.5 * circuit.branches.from_outn[1]
    outp = [abs(model.node_voltages(circuit.branches, circuit.trim, code)[0]) for code in (0, 12, 31)]
    assert outp[0] < outp[1] < outp[2]
    assert outp[1] == pytest.approx(1.0)


def test_trim_moves_every_node_by_one_update():
    # a network solved by hand: OUTN's own admittance and a transimpedance from OUTN to RFIN
    circuit = known_circuit()
    circuit.branches.from_outn[3] = 0.2 * circuit.branches.from_outn[1]
    nodes = model.node_voltages(circuit.branches, circuit.trim, 0)
    own = STEP_S * G0_STEPS
    current = -STEP_S * (G0_STEPS + BALANCE_CODE)
    assert nodes[1] == pytest.approx(current / own)
    rfin = 1.0 - circuit.branches.from_outn[3] * (-12 * STEP_S) * nodes[1]
    assert nodes[3] == pytest.approx(rfin)
    expected = (nodes[0] - nodes[1]) / nodes[3]
    assert model.differential_gain_db(circuit.branches, circuit.trim, 0) == pytest.approx(20 * math.log10(abs(expected)))


def test_parameters_need_every_node():
    with pytest.raises(model.ModelError):
        model.branch_parameters(4e9, [1.0, -1.0, 0.0], [0.0, 100.0, 0.0])
    with pytest.raises(model.ModelError):
        model.branch_parameters(4e9, [1.0, -1.0, 0.0, 1.0], [0.0, 0.0, 0.0, 0.0])


def test_step_scale_pivots_on_the_reset_code():
    trim = known_circuit().trim
    assert trim.admittance(12, 1.1) == pytest.approx(trim.admittance(12))
    assert trim.admittance(31, 1.1) - trim.admittance(12) == pytest.approx(1.1 * 19 * STEP_S)


def test_detector_rejects_a_curve_that_does_not_fall():
    with pytest.raises(model.ModelError):
        model.Detector(amplitudes=[0.01, 0.02, 0.03], drops=[0.0, 2e-3, 1e-3])
    with pytest.raises(model.ModelError):
        model.Detector(amplitudes=[0.02, 0.01], drops=[0.0, 1e-3])


def test_detector_slope():
    detector = known_circuit().detector
    assert detector.slope_mv_per_db(0.045) == pytest.approx(2.0, rel=1e-6)


def test_yield_counts_the_worse_of_tone_and_small_signal():
    inside = model.Calibration(1, 1, 1, 0.0, 0.5, 0.55)
    outside = model.Calibration(1, 1, 1, 0.0, 0.5, -0.65)
    assert model.yield_pct([inside, outside], 0.6) == pytest.approx(50.0)
    assert model.yield_pct([outside, inside], 0.6) == pytest.approx(50.0)
    with pytest.raises(model.ModelError):
        model.yield_pct([], 0.6)


def test_draws_repeat_with_the_seed():
    spread = model.Spread(balance_sigma_db=0.3, step_sigma=0.01, offset_mean_v=0.0, offset_sigma_v=2e-3)
    first = model.draws(spread, 50, numpy.random.default_rng(3))
    second = model.draws(spread, 50, numpy.random.default_rng(3))
    assert first == second
    offsets = [draw.offset_v for draw in model.draws(spread, 4000, numpy.random.default_rng(4))]
    assert numpy.std(offsets) == pytest.approx(2e-3, rel=0.05)


def test_spread_needs_finite_samples():
    with pytest.raises(model.ModelError):
        model.spread_from_samples([0.1, float("nan")], [3.0, 3.1], [0.0, 1e-3])
    with pytest.raises(model.ModelError):
        model.spread_from_samples([0.1], [3.0], [0.0])


# ------------------------------------------------------------------------------
# Readers of the block runs
# ------------------------------------------------------------------------------

KNOWN = {0: (1.0, 0.5), 6: (2.0, -1.0), 11: (3.0, 0.0)}


def ac_raw(path):
    """An ASCII raw file of 12 points from 3.4 to 4.5 GHz with known values at the model's three."""
    lines = ["Title: model reader case", "Plotname: AC Analysis", "Flags: complex", "No. Variables: 2",
             "No. Points: 12", "Variables:", "\t0\tfrequency\tfrequency", "\t1\tv(outp)\tvoltage", "Values:"]
    for point in range(12):
        real, imaginary = KNOWN.get(point, (0.1 * point, 0.0))
        lines += [f" {point}\t{3.4e9 + point * 0.1e9:.15e},0.0", f"\t{real:.6e},{imaginary:.6e}", ""]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ac_points_reads_the_model_frequencies(tmp_path):
    points = bench.ac_points(ac_raw(tmp_path / "ac.raw"), ["v(outp)"])
    assert points["v(outp)"] == [complex(1.0, 0.5), complex(2.0, -1.0), complex(3.0, 0.0)]


def test_ac_points_fails_on_missing_or_garbled_output(tmp_path):
    with pytest.raises(measure.MeasureError):
        bench.ac_points(tmp_path / "absent.raw", ["v(outp)"])
    raw = ac_raw(tmp_path / "ac.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(raw.read_text().replace("2.000000e+00,-1", "2.0x0,-1"))
    with pytest.raises(measure.MeasureError):
        bench.ac_points(garbled, ["v(outp)"])
    with pytest.raises(measure.MeasureError):
        bench.ac_points(raw, ["v(outn)"])


def detector_log(**changes):
    values = {"a0": 0.40, "a1": 0.396, "a2": 0.391, "a3": 0.385, "b0": 0.401, "b1": 0.404, "b2": 0.4065,
              "b3": 0.4085, "a3_early": 0.385, "b3_early": 0.4085, "common_v": 0.4005}
    values.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in values.items() if value is not None)


def test_detector_curve_from_the_pair(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "run", lambda *arguments, **keywords: detector_log())
    curve, common = bench.detector_curve(0.045, "header", "netlist", tmp_path)
    assert common == pytest.approx(0.4005)
    assert curve.amplitudes[0] == pytest.approx(0.045 / 10 ** (6 / 20))
    # B's fall of 7.5 mV over 6 dB puts the lowest amplitude 7.5 mV below the reference
    assert curve.drop(0.045) == pytest.approx(7.5e-3)
    assert curve.drop(0.045 * 10 ** (6 / 20)) == pytest.approx(7.5e-3 + 15e-3)


def test_detector_curve_fails_on_a_missing_level(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "run", lambda *arguments, **keywords: detector_log(a2=None))
    with pytest.raises(measure.MeasureError):
        bench.detector_curve(0.045, "header", "netlist", tmp_path)


def test_detector_curve_fails_when_unsettled(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "run", lambda *arguments, **keywords: detector_log(a3_early=0.3870))
    with pytest.raises(measure.MeasureError):
        bench.detector_curve(0.045, "header", "netlist", tmp_path)


def test_trim_reader_fails_on_a_missing_code(monkeypatch, tmp_path):
    lines = [f"{kind}_{tag}_{unit}_{code} = 1.0" for kind, unit in (("g", "us"), ("c", "ff"))
             for tag in ("3g4", "4g0", "4g5") for code in model.CODES if code != 17]
    monkeypatch.setattr(bench, "run", lambda *arguments, **keywords: "\n".join(lines))
    with pytest.raises(measure.MeasureError):
        bench.trim_arrays("header", "netlist", tmp_path)
