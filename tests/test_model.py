# ==============================================================================
# test_model.py    the balun's equations, the calibration and the readers
# ==============================================================================

import json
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

CASES = ROOT / "tests/cases"
OMEGA = 2 * math.pi * 4e9
HUGE_L = 1e3
HUGE_C = 1.0
HUGE_R = 1e15


# ------------------------------------------------------------------------------
# An ideal balun
# ------------------------------------------------------------------------------
# Every coil, plate and coupling is out of the way: VX, M1's gate and M2's
# bias are grounded by huge capacitors, Cdc and Cc are shorts, and the only
# loads are R1 on OUTP and the trim on OUTN. Then OUTP = gm1 R1 v and
# OUTN = -gm2 v / G2 with v at SRC.

def device(gm=0.0, gmb=0.0, gds=0.0, sid=0.0, **capacitances):
    names = ("cdd", "cdg", "cds", "csd", "csg", "css", "cgg", "cgd", "cgs", "cgsol", "cgdol", "cjs", "cjd")
    return model.Mos(gm=gm, gmb=gmb, gds=gds, sid=sid, **{name: capacitances.get(name, 0.0) for name in names})


def ideal(m1=None, m2=None, r1=200.0, **changes):
    fields = dict(m1=m1 or device(gm=17e-3, gmb=3e-3), m2=m2 or device(gm=25e-3), l1=HUGE_L, l2=HUGE_L, l3=HUGE_L,
                  r1=r1, rb=HUGE_R, c_dc=HUGE_C, c_c=HUGE_C, c_src_outp=0.0, c_gate_src=0.0, c_gate_outp=0.0,
                  c_g2_outn=0.0, c_rfin=0.0, c_src=0.0, c_g2=0.0, c_outp=0.0, c_outn=0.0, c_vx=HUGE_C,
                  c_gate=HUGE_C, temperature=model.T_REFERENCE)
    fields.update(changes)
    return model.Parameters(**fields)


STEP_S = 1e-4
OWN_STEPS = 20.0


def band(step=STEP_S, own=OWN_STEPS * STEP_S, capacitance=0.0):
    """A trim whose array code n gives own + 2 n step and whose fine unit gives one step."""
    return model.Band(frequency=4e9, trim_g=[own + 2 * step * code for code in model.ARRAY_CODES],
                      trim_c=[capacitance] * len(model.ARRAY_CODES), fine_g=[0.0, step], fine_c=[0.0, 0.0],
                      detector_g={state: [0.0, 0.0] for state in model.DETECTOR_STATES},
                      detector_c={state: [0.0, 0.0] for state in model.DETECTOR_STATES})


# ------------------------------------------------------------------------------
# Equations with known answers
# ------------------------------------------------------------------------------

def test_coil_has_q_of_ten_at_4ghz():
    impedance = model.coil_impedance(2.94e-9, OMEGA)
    assert impedance.imag / impedance.real == pytest.approx(10.0)
    assert model.coil_resistance(2.94e-9) == pytest.approx(7.3890, abs=1e-4)


def test_tank_at_resonance_is_r1_parallel_with_the_coil_loss():
    # L with series R of Q 10 is L (1 + 1/Q^2) in parallel with R (1 + Q^2); C tunes it out at 4 GHz
    inductance = 2.94e-9
    parallel_l = inductance * (1 + 1 / model.COIL_Q ** 2)
    loss = model.coil_resistance(inductance) * (1 + model.COIL_Q ** 2)
    capacitance = 1 / (OMEGA ** 2 * parallel_l)
    p = ideal(l1=inductance, r1=300.0, c_outp=capacitance)
    tank = model.z1(p, band(), "off")
    assert tank.imag == pytest.approx(0.0, abs=1e-9)
    assert tank.real == pytest.approx(300.0 * loss / (300.0 + loss), rel=1e-9)


def test_common_gate_input_conductance_is_gm_plus_gmb():
    p = ideal(m1=device(gm=17e-3, gmb=3e-3))
    assert model.m1_source_admittance(p, OMEGA) == pytest.approx(20e-3)
    assert model.m1_transadmittance(p, OMEGA) == pytest.approx(20e-3)


def test_common_gate_input_resistance_with_gds_and_load():
    # Rin = (R + ro) / (1 + (gm + gmb) ro), with M2 and everything else away from SRC
    gm, ro, load = 20e-3, 1e3, 200.0
    p = ideal(m1=device(gm=gm, gds=1 / ro), m2=device(), r1=load)
    admittance = model.input_admittance(p, band(own=1.0), "off", 0)
    assert 1 / admittance.real == pytest.approx((load + ro) / (1 + gm * ro), rel=1e-6)


def test_gate_that_follows_the_source_takes_gm_away():
    # a gate held by C against a Cgs of C follows the source by half, so half of gm is left
    p = ideal(m1=device(gm=20e-3, cgs=1e-12, csg=1e-12, cgg=1e-12), c_gate=1e-12)
    assert model.m1_transadmittance(p, OMEGA).real == pytest.approx(10e-3, rel=1e-9)


def test_cc_divider():
    cc, gate = 10e-12, 0.4e-12
    p = ideal(c_c=cc, m2=device(gm=25e-3, cgg=gate))
    divider, miller, _ = model.cc_divider(p, OMEGA)
    assert divider == pytest.approx(cc / (cc + gate), rel=1e-9)
    assert miller == pytest.approx(0.0)
    with_rb = ideal(c_c=cc, rb=500.0, m2=device(gm=25e-3, cgg=gate))
    expected = 1j * OMEGA * cc / (1j * OMEGA * (cc + gate) + 1 / 500.0)
    assert model.cc_divider(with_rb, OMEGA)[0] == pytest.approx(expected, rel=1e-9)


def test_differential_gain_adds_both_branches():
    # matched source, so SRC carries half the EMF; OUTN is antiphase, so the branches add
    p = ideal(m1=device(gm=17e-3, gmb=3e-3), m2=device(gm=25e-3), r1=200.0)
    trim = band(own=5e-3)
    nodes = model.solve(p, trim, "off", 0)
    assert nodes["src"] == pytest.approx(0.5, rel=1e-6)
    assert nodes["outp"] == pytest.approx(20e-3 * 200.0 * 0.5, rel=1e-6)
    assert nodes["outn"] == pytest.approx(-25e-3 / 5e-3 * 0.5, rel=1e-6)
    gain = 20 * math.log10(20e-3 * 200.0 + 25e-3 / 5e-3)
    assert model.differential_gain_db(p, trim, 0) == pytest.approx(gain, abs=1e-6)


def test_balance_is_positive_when_outn_is_weaker():
    p = ideal(m2=device(gm=20e-3), r1=200.0)
    # OUTP is 20 mS x 200 ohm = 4 per volt; OUTN is 20 mS / G2
    for own, expected in ((4e-3, 20 * math.log10(4 / 5)), (6e-3, 20 * math.log10(4 / (20 / 6)))):
        trim = band(own=own)
        assert model.tank_balance_db(p, trim, 0) == pytest.approx(expected, abs=1e-6)
        assert model.node_balance_db(p, trim, 0, "off") == pytest.approx(expected, abs=1e-6)


def test_shared_node_shifts_the_tanks_against_ground():
    # a finite decap lets both tank currents move VX; the tank balance is taken across the tanks
    p = ideal(c_vx=5e-12, l1=3e-9, l2=3e-9)
    nodes = model.solve(p, band(own=5e-3), "off", 0)
    assert abs(nodes["vx"]) > 1e-3
    across = model.db20(nodes["outp"] - nodes["vx"]) - model.db20(nodes["outn"] - nodes["vx"])
    assert model.tank_balance_db(p, band(own=5e-3), 0) == pytest.approx(across)
    assert model.node_balance_db(p, band(own=5e-3), 0, "off") != pytest.approx(across, abs=1e-3)


def test_input_match_of_a_matched_stage():
    p = ideal(m1=device(gm=17e-3, gmb=3e-3))
    assert abs(model.s11(p, band(), "off", 0)) < 1e-6
    mismatched = ideal(m1=device(gm=30e-3, gmb=10e-3))
    assert model.s11(mismatched, band(), "off", 0) == pytest.approx((25 - 50) / (25 + 50), rel=1e-6)


def test_trim_admittance_is_array_plus_fine_unit():
    trim = band(step=1e-4, own=2e-3, capacitance=1e-13)
    omega = trim.omega()
    for code in (0, 1, 24, 25, 63):
        expected = 2e-3 + 1e-4 * code + 1j * omega * 1e-13
        assert model.trim_admittance(trim, code) == pytest.approx(expected)
    assert model.trim_admittance(trim, 63, 1.1) - model.trim_admittance(trim, 24) == pytest.approx(1.1 * 39e-4)
    with pytest.raises(model.ModelError):
        model.trim_admittance(trim, 64)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_noise_of_the_common_gate_load():
    # matched CG stage, M2 off: F - 1 = 4 Rs / R1 at 290 K
    p = ideal(m1=device(gm=20e-3), m2=device(), r1=400.0)
    noise = model.input_noise(p, band(own=1e6), 0)
    total = 4 * model.BOLTZMANN * model.T_REFERENCE * model.SOURCE_OHM
    assert noise["r1"] / total == pytest.approx(4 * 50 / 400.0, rel=1e-6)
    assert model.noise_figure_db(p, band(own=1e6), 0) == pytest.approx(10 * math.log10(1.5), abs=1e-6)


def test_m1_noise_cancels_where_gm2_r2_equals_r1_over_rs():
    sid = 4 * model.BOLTZMANN * model.T_REFERENCE * 20e-3
    r1 = 200.0
    for gm2, cancelled in ((20e-3, True), (10e-3, False)):
        # G2 sets R2 so that gm2 R2 = R1 / Rs = 4 where cancelled
        p = ideal(m1=device(gm=20e-3, sid=sid), m2=device(gm=gm2), r1=r1)
        noise = model.input_noise(p, band(own=20e-3 / 4), 0)
        if cancelled:
            assert noise["m1"] < 1e-9 * sid * 50 ** 2
        else:
            assert noise["m1"] > 0.01 * sid * 50 ** 2


def test_cancellation_and_balance_figures():
    p = ideal(m1=device(gm=20e-3), m2=device(gm=20e-3), r1=200.0)
    figures = model.conditions(p, band(own=5e-3), 0)
    assert figures["r1_ohm"] == pytest.approx(200.0)
    assert figures["r2_ohm"] == pytest.approx(200.0)
    assert figures["gm1_r1"] == pytest.approx(4.0)
    assert figures["gm2_r2"] == pytest.approx(4.0)
    assert figures["r1_over_rs"] == pytest.approx(4.0)


def test_noise_density_must_not_be_negative():
    p = ideal()
    trim = band(own=-1e-3)
    with pytest.raises(model.ModelError):
        model.input_noise(p, trim, 0)


# ------------------------------------------------------------------------------
# Controller
# ------------------------------------------------------------------------------

SLOPE_V_PER_DB = 2e-3


def known_circuit(balance_code=24.8, shift_db=0.0):
    """OUTN follows 1/(G0 + code) in half steps, with G0 = 42 and balance at balance_code."""
    p = ideal(m1=device(gm=20e-3), m2=device(gm=20e-3), r1=200.0)
    # OUTP is 4 per volt at SRC; OUTN is 20 mS / (step (G0 + code)), equal at balance_code
    step = 20e-3 / (4 * (model.LAW_G0 + balance_code))
    trim = band(step=step, own=model.LAW_G0 * step)
    amplitudes = [0.01 * 10 ** (value / 20) for value in range(0, 41, 2)]
    detector = model.Detector(amplitudes=amplitudes,
                              drops=[SLOPE_V_PER_DB * 20 * math.log10(a / amplitudes[0]) for a in amplitudes])
    return model.Circuit(parameters=p, bands=[trim], tone_hz=4e9, detector=detector, outp_amplitude=0.045,
                         tone_code=model.RESET_CODE, tone_shift_db=shift_db, search_shift_db=0.0)


def test_known_circuit_follows_the_law():
    circuit = known_circuit()
    for code in (0, 24, 63):
        expected = 20 * math.log10((model.LAW_G0 + code) / (model.LAW_G0 + 24.8))
        assert model.tank_balance_db(circuit.parameters, circuit.band(), code) == pytest.approx(expected, abs=1e-9)
    assert model.g0_codes(circuit)[0] == pytest.approx(model.LAW_G0, rel=1e-9)


def test_search_tries_six_bits_from_the_top():
    tried = []
    assert model.search(lambda code: tried.append(code) or code <= 37) == 37
    assert tried == [32, 48, 40, 36, 38, 37]
    assert model.search(lambda code: True) == 63
    assert model.search(lambda code: False) == 0


def test_done_cycles():
    assert model.DONE_CYCLES == 30


def test_law_mean_counts_odd_squares_below_the_product():
    assert model.law_mean(23, 23) == 24
    assert model.law_mean(0, 0) == 1
    assert model.law_mean(63, 63) == 63
    # (86 + 24)(86 + 72) = 17380: 131^2 = 17161 lies below, 133^2 = 17689 above, so c = 0..23
    assert model.law_mean(12, 36) == 24
    assert model.law_mean(36, 12) == 24
    for first in model.CODES:
        for second in model.CODES:
            target = math.sqrt((43 + first) * (43 + second)) - 42
            if target <= 62.5:
                assert abs(model.law_mean(first, second) - target) < 0.5
    with pytest.raises(model.ModelError):
        model.law_mean(64, 0)


def test_no_offset_stops_each_pass_below_the_balance():
    result = model.calibrate(known_circuit(), model.Draw())
    assert (result.first, result.second) == (24, 24)
    assert result.code == 25
    assert abs(result.trimmed_db) < 0.1


def test_offset_moves_the_passes_apart_and_the_mean_back():
    # 2 mV is 1 dB: pass 1 stops where OUTN is 1 dB weak, 42 + c = 66.8 * 10^(1/20), so 32;
    # pass 2 where it is 1 dB strong, 42 + c = 66.8 / 10^(1/20), so 17
    result = model.calibrate(known_circuit(), model.Draw(offset_v=2e-3))
    assert (result.first, result.second) == (32, 17)
    assert result.code == 25
    minus = model.calibrate(known_circuit(), model.Draw(offset_v=-2e-3))
    assert (minus.first, minus.second) == (17, 32)


def test_pass_that_clips():
    result = model.calibrate(known_circuit(), model.Draw(offset_v=20e-3))
    assert (result.first, result.second, result.clipped) == (63, 0, 2)
    one = model.calibrate(known_circuit(balance_code=55.0), model.Draw(offset_v=4e-3))
    assert one.first == 63 and one.second < 63 and one.clipped == 1


def test_untrimmed_and_tone_imbalance():
    result = model.calibrate(known_circuit(shift_db=0.1), model.Draw(balance_offset_db=1.0))
    expected = 20 * math.log10((model.LAW_G0 + 24) / (model.LAW_G0 + 24.8)) + 1.0
    assert result.untrimmed_db == pytest.approx(expected, abs=1e-9)
    assert result.tone_trimmed_db - result.trimmed_db == pytest.approx(0.1)
    assert result.code < 24


def test_decisions_give_one_answer_a_code_in_each_pass():
    first, second = model.decisions(known_circuit(), model.Draw())
    assert len(first) == len(second) == 64
    # pass 1: A (OUTP) larger once the code passes the balance, pass 2 the other way
    assert first[24] is False and first[25] is True
    assert second[24] is True and second[25] is False


# ------------------------------------------------------------------------------
# Detector, draws and yield
# ------------------------------------------------------------------------------

def test_detector_rejects_a_curve_that_does_not_fall():
    with pytest.raises(model.ModelError):
        model.Detector(amplitudes=[0.01, 0.02, 0.03], drops=[0.0, 2e-3, 1e-3])
    with pytest.raises(model.ModelError):
        model.Detector(amplitudes=[0.02, 0.01], drops=[0.0, 1e-3])


def test_detector_slope():
    assert known_circuit().detector.slope_mv_per_db(0.045) == pytest.approx(2.0, rel=1e-6)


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


def test_worst_keeps_the_sign_in_either_order():
    assert model.worst([0.1, -0.3, 0.2]) == -0.3
    assert model.worst([-0.3, 0.1, 0.2]) == -0.3
    assert model.worst([0.4, -0.3]) == 0.4
    with pytest.raises(model.ModelError):
        model.worst([])
    with pytest.raises(model.ModelError):
        model.worst([0.1, float("nan")])


# ------------------------------------------------------------------------------
# Parameter files and the check
# ------------------------------------------------------------------------------

TT = CASES / "model_parameters_tt.json"


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"])
def test_recorded_corner_agrees_with_its_transistors(corner):
    circuit, _, name = model.from_json((CASES / f"model_parameters_{corner}.json").read_text())
    assert name == corner
    differences = model.agreement(circuit)
    assert len(differences["gain"]) == 3
    assert max(abs(value) for value in differences["gain"]) < 0.5


def test_check_fails_with_gm2_twenty_percent_low():
    circuit, _, _ = model.from_json(TT.read_text())
    circuit.parameters.m2.gm *= 0.8
    assert max(abs(value) for value in model.agreement(circuit)["gain"]) > 0.5


def test_parameter_file_round_trip():
    circuit, spread, corner = model.from_json(TT.read_text())
    again, spread_again, corner_again = model.from_json(model.to_json(circuit, spread, corner))
    assert again.parameters == circuit.parameters
    assert spread_again == spread and corner_again == corner
    assert model.calibrate(again, model.Draw()) == model.calibrate(circuit, model.Draw())


def edited(change):
    data = json.loads(TT.read_text())
    change(data)
    return json.dumps(data)


@pytest.mark.parametrize("change", [
    lambda data: data["circuit"]["parameters"].pop("r1"),
    lambda data: data["circuit"]["parameters"]["m2"].pop("gm"),
    lambda data: data["circuit"]["parameters"].update(extra=1.0),
    lambda data: data["circuit"]["parameters"].update(l1="two"),
    lambda data: data["circuit"]["parameters"].update(l1=float("nan")),
    lambda data: data["circuit"]["bands"][0]["trim_g"].pop(),
    lambda data: data["circuit"]["bands"][0]["detector_g"].pop("pass2"),
    lambda data: data["circuit"]["check"]["gain_db"].pop(),
    lambda data: data["circuit"].update(tone_code=64),
    lambda data: data["circuit"].update(tone_hz=5e9),
    lambda data: data["spread"].pop("offset_sigma_v"),
    lambda data: data.pop("corner"),
])
def test_parameter_file_refuses_a_missing_or_wrong_field(change):
    with pytest.raises(model.ModelError):
        model.from_json(edited(change))


def test_parameter_file_refuses_garbled_text():
    with pytest.raises(model.ModelError):
        model.from_json(TT.read_text()[:-40])
    with pytest.raises(model.ModelError):
        model.from_json("")


def test_parameter_file_says_it_is_generated():
    assert "generated by model/bench.py" in json.loads(TT.read_text())["generated"]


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
             for tag in bench.TAGS for code in model.ARRAY_CODES if code != 17]
    monkeypatch.setattr(bench, "run", lambda *arguments, **keywords: "\n".join(lines))
    with pytest.raises(measure.MeasureError):
        bench.trim_arrays("header", "netlist", tmp_path)


def loads_log(state, missing=None):
    values = {f"{kind}_{side}_{tag}_{unit}": scale * (1 + index) + (side == "outn")
              for kind, unit, scale in (("g", "us", 100.0), ("c", "ff", 30.0)) for side in ("outp", "outn")
              for index, tag in enumerate(bench.TAGS)}
    values = {name: value + (10.0 if state == "pass1" else 0.0) for name, value in values.items() if name != missing}
    return "\n".join(f"{name} = {value}" for name, value in values.items())


def test_detector_loads_by_state_and_side(monkeypatch, tmp_path):
    states = {(0, 0, 0): "off", (1, 1, 0): "pass1", (1, 0, 1): "pass2"}
    monkeypatch.setattr(bench, "run", lambda template, name, header, netlist, folder, params:
                        loads_log(states[(params["en"], params["sa"], params["sb"])]))
    loads = bench.detector_loads("header", "netlist", tmp_path)
    conductance, capacitance = loads[1]
    assert conductance["off"] == pytest.approx([200e-6, 201e-6])
    assert conductance["pass1"] == pytest.approx([210e-6, 211e-6])
    assert capacitance["pass2"] == pytest.approx([60e-15, 61e-15])


def test_detector_loads_fail_on_a_missing_value(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "run", lambda *arguments, **keywords: loads_log("off", missing="c_outn_4g5_ff"))
    with pytest.raises(measure.MeasureError):
        bench.detector_loads("header", "netlist", tmp_path)


def fine_log(missing=None):
    values = {f"{kind}_fine_{tag}_{unit}_{state}": scale * (1 + index) * state + (kind == "c")
              for kind, unit, scale in (("g", "us", 70.0), ("c", "ff", 2.0))
              for index, tag in enumerate(bench.TAGS) for state in (0, 1)}
    return "\n".join(f"{name} = {value}" for name, value in values.items() if name != missing)


def test_fine_unit_off_and_on_by_frequency(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "run", lambda *arguments, **keywords: fine_log())
    fines = bench.fine_units("header", "netlist", tmp_path)
    assert fines[0][0] == pytest.approx([0.0, 70e-6])
    assert fines[2][0] == pytest.approx([0.0, 210e-6])
    assert fines[1][1] == pytest.approx([1e-15, 5e-15])


def test_fine_unit_reader_fails_on_a_missing_state(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "run", lambda *arguments, **keywords: fine_log(missing="g_fine_4g0_us_1"))
    with pytest.raises(measure.MeasureError):
        bench.fine_units("header", "netlist", tmp_path)


def test_spice_numbers():
    assert bench.spice_number("2.94n") == pytest.approx(2.94e-9)
    assert bench.spice_number("75u") == pytest.approx(75e-6)
    assert bench.spice_number("10f") == pytest.approx(10e-15)
    assert bench.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert bench.spice_number("3.3e-2") == pytest.approx(0.033)
    with pytest.raises(measure.MeasureError):
        bench.spice_number("l=2n")


RF = """
.subckt sahbal_rf rfin outp outn vx vg2 irep t0 vddl vss
XCORE   rfin src outp outn vx vg2 irep vddl vss  lna_core
XDECAP  vx vss                                  decap
XL3     vddl src   coil l=1.31n
XL1     outp vx    coil l=2.94n
XL2     vx   outn  coil l=2.78n
CWP     outp vss   10f
XMIXN   outn vss   cap_cmim w=10u l=10u
.ends sahbal_rf
"""

NETLIST = """
.subckt lna_core rfin src outp outn vx vg2 irep vddl vss
X53 rfin src cap_cmim l=53u w=53u
X28 src g2 cap_cmim l=58u w=58u
X9 irep vddl cap_cmim l=52u w=52u
X77 g2 vg2 vss rppd l=10u w=0.5u b=0
Cw0 g2 outn 1.1e-14
Cw1 outp src
+ 4.9e-14
Cw2 outp outn 3e-16
.ends lna_core
.subckt decap top bottom
X0 top bottom cap_cmim l=50u w=50u
.ends decap
"""


def test_capacitors_are_named_in_the_signal_path_nets():
    found = {path: (first, second) for path, first, second in bench.capacitors(RF, NETLIST)}
    assert found["c.xdut.xrf.xcore.x53.c1"] == ("rfin", "src")
    assert found["c.xdut.xrf.xcore.cw1"] == ("outp", "src")
    assert found["c.xdut.xrf.xdecap.x0.c1"] == ("vx", "vss")
    assert found["c.xdut.xrf.xmixn.c1"] == ("outn", "vss")
    assert found["c.xdut.xrf.cwp"] == ("outp", "vss")
    assert bench.coils(RF)[frozenset(("src", bench.GROUND))] == pytest.approx(1.31e-9)
    assert bench.resistors(NETLIST, ("g2", "vg2")) == ["x77"]


def test_capacitors_sorted_into_the_equations():
    values = [(("rfin", "src"), 4e-12), (("src", "rfin"), 4e-12), (("g2", "outn"), 1e-14),
              (("irep", "vddl"), 4e-12), (("outp", "outn"), 3e-16), (("vss", "vddl"), 1e-12),
              (("outp", "irep"), 2e-14), (("src", "vss"), 5e-14)]
    sums, folded = bench.sort_capacitors(values)
    assert sums["c_dc"] == pytest.approx(8e-12)
    assert sums["c_g2_outn"] == pytest.approx(1e-14)
    assert sums["c_gate"] == pytest.approx(4e-12)
    assert sums["c_gate_outp"] == pytest.approx(2e-14)
    assert sums["c_src"] == pytest.approx(5e-14)
    assert sums["c_outp"] == pytest.approx(3e-16) and sums["c_outn"] == pytest.approx(3e-16)
    assert folded == pytest.approx(3e-16)


def test_pin_lines_set_each_pin():
    assert bench.pin_lines({"b0": 1, "b1": 0, "b2": 1}, 1.2) == ["alter vt0 dc = 1.2", "alter vt1 dc = 0",
                                                                 "alter vt2 dc = 1.2"]
    with pytest.raises(measure.MeasureError):
        bench.pin_lines({"trim0": 1}, 1.2)


def test_pins_take_the_whole_code_with_the_fine_bit_first():
    assert bench.pin_params(25) == {"b0": 1, "b1": 0, "b2": 0, "b3": 1, "b4": 1, "b5": 0}
    assert bench.pin_params(24) == {"b0": 0, "b1": 0, "b2": 0, "b3": 1, "b4": 1, "b5": 0}
    with pytest.raises(measure.MeasureError):
        bench.pin_params(64)
