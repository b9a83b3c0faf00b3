# ==============================================================================
# test_measure.py    known answers for the bench measurements
# ==============================================================================

import math
import random
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

REAL_PLOT = """Title: test
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 2
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tv(a)\tvoltage
Values:
 0\t0.0
\t1.0
 1\t1e-9
\t2.0
 2\t2e-9
\t-3.5
"""

COMPLEX_PLOT = """Title: test
Date: today
Plotname: AC Analysis
Flags: complex
No. Variables: 2
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tv(out)\tvoltage
Values:
 0\t1e9,0.0
\t0.5,-0.5
 1\t2e9,0.0
\t0.0,2.0
"""


def write(tmp_path, text):
    path = tmp_path / "case.raw"
    path.write_text(text)
    return path


def test_raw_real(tmp_path):
    vectors = measure.plot(measure.read_raw(write(tmp_path, REAL_PLOT)), "Transient")
    assert measure.vector(vectors, "V(A)") == [1.0, 2.0, -3.5]
    assert measure.vector(vectors, "time") == [0.0, 1e-9, 2e-9]


def test_raw_complex_keeps_sign_of_imaginary(tmp_path):
    vectors = measure.plot(measure.read_raw(write(tmp_path, COMPLEX_PLOT)), "AC")
    assert measure.vector(vectors, "v(out)") == [complex(0.5, -0.5), complex(0, 2)]


def test_raw_two_plots_takes_last_of_name(tmp_path):
    second = REAL_PLOT.replace("\t-3.5", "\t7.0")
    plots = measure.read_raw(write(tmp_path, REAL_PLOT + second))
    assert measure.vector(measure.plot(plots, "Transient"), "v(a)")[-1] == 7.0


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("No. Points: 3", "No. Points: 4"),
    lambda text: text.replace("\t2.0", "\ttwo"),
    lambda text: text.replace("Values:\n", ""),
    lambda text: text.replace("\t1\tv(a)\tvoltage\n", ""),
    lambda text: text.replace(" 1\t1e-9", " 5\t1e-9"),
    lambda text: "",
])
def test_raw_garbled_fails(tmp_path, damage):
    with pytest.raises(measure.MeasureError):
        measure.read_raw(write(tmp_path, damage(REAL_PLOT)))


def test_raw_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "absent.raw")


def test_missing_vector_and_plot_fail(tmp_path):
    plots = measure.read_raw(write(tmp_path, REAL_PLOT))
    with pytest.raises(measure.MeasureError):
        measure.plot(plots, "AC")
    with pytest.raises(measure.MeasureError):
        measure.vector(measure.plot(plots, "Transient"), "v(b)")


def test_printed():
    text = "v(rfin) = 1.5e-06\ni(vddl) = -1.2e-03\n"
    assert measure.printed(text, "i(vddl)") == -1.2e-3
    with pytest.raises(measure.MeasureError):
        measure.printed(text, "i(vdda)")
    with pytest.raises(measure.MeasureError):
        measure.printed(text + "i(vddl) = -1.3e-03\n", "i(vddl)")
    with pytest.raises(measure.MeasureError):
        measure.printed("v(rfin) = nonsense\n", "v(rfin)")


# ------------------------------------------------------------------------------
# Small-signal figures
# ------------------------------------------------------------------------------

def test_db20():
    assert measure.db20(10) == pytest.approx(20)
    assert measure.db20(complex(0, -0.5)) == pytest.approx(-6.0206, abs=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.db20(0)


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0], [2.0, 1.0, 3.0]])
def test_worst_either_order(values):
    assert measure.worst(values, "max") == 3.0
    assert measure.worst(values, "min") == 1.0


def test_worst_refuses_empty_and_nan():
    with pytest.raises(measure.MeasureError):
        measure.worst([], "max")
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, float("nan")], "min")


def test_at_frequency():
    assert measure.at_frequency([3.4e9, 4.0e9], [1, 2], 4.0e9) == 2
    with pytest.raises(measure.MeasureError):
        measure.at_frequency([3.4e9, 4.05e9], [1, 2], 4.0e9)


def test_noise_figure_is_one_plus_excess():
    source = 4 * measure.BOLTZMANN * 290 * 50
    # DUT noise equal to the source's: F = 2
    assert measure.noise_figure_db(math.sqrt(source)) == pytest.approx(3.0103, abs=1e-4)
    # excess of 3: F = 4 (6.02 dB), never 10 log 3 (4.77 dB)
    assert measure.noise_figure_db(math.sqrt(3 * source)) == pytest.approx(6.0206, abs=1e-4)
    assert measure.noise_figure_db(0) == 0
    with pytest.raises(measure.MeasureError):
        measure.noise_figure_db(float("nan"))


def test_device_totals_drop_parts():
    vectors = {
        "onoise_spectrum": [3.0],
        "onoise_n.x1.nr1": [1.0],
        "onoise_n.x1.nr1_body thermal noise": [0.9],
        "onoise_n.x2.m1": [2.0],
        "onoise_n.x2.m1_idid": [1.9],
        "inoise_spectrum": [0.1],
    }
    assert measure.device_totals(vectors) == {"n.x1.nr1": [1.0], "n.x2.m1": [2.0]}


def test_noise_shares_group_by_first_match():
    totals = {"n.xdut.xl3.r1": [0.0, 2.0], "n.xdut.xm2.m": [0.0, 1.0], "n.xdut.xr9": [0.0, 1.0]}
    shares = measure.noise_shares(totals, 1, {"l3": r"xl3", "m2": r"xm2"}, 4.0)
    assert shares == {"l3": 1.0, "m2": 0.25, "other": 0.25}


# ------------------------------------------------------------------------------
# Transient figures
# ------------------------------------------------------------------------------

def uneven_times(stop, steps, seed=7):
    generator = random.Random(seed)
    times = [0.0]
    while times[-1] < stop:
        times.append(times[-1] + steps * (0.3 + 1.4 * generator.random()))
    return times


def test_phasor_amplitude_and_phase():
    frequency = 4e9
    times = uneven_times(12e-9, 2e-12)
    cosine = [0.05 * math.cos(2 * math.pi * frequency * time) for time in times]
    sine = [0.025 * math.sin(2 * math.pi * frequency * time) + 0.4 for time in times]
    first = measure.phasor(times, cosine, frequency, 1e-9, 11e-9)
    second = measure.phasor(times, sine, frequency, 1e-9, 11e-9)
    assert abs(first) == pytest.approx(0.05, rel=2e-3)
    assert abs(second) == pytest.approx(0.025, rel=2e-3)
    assert first.real == pytest.approx(0.05, rel=2e-3)
    assert second.imag == pytest.approx(-0.025, rel=2e-3)
    assert measure.db20(first / second) == pytest.approx(6.0206, abs=0.02)
    assert measure.db20(second / first) == pytest.approx(-6.0206, abs=0.02)


def test_phasor_rejects_other_tone_and_short_window():
    times = uneven_times(12e-9, 2e-12)
    other = [0.05 * math.cos(2 * math.pi * 8e9 * time) for time in times]
    assert abs(measure.phasor(times, other, 4e9, 1e-9, 11e-9)) < 1e-3
    with pytest.raises(measure.MeasureError):
        measure.phasor(times, other, 4e9, 1e-9, 1.1e-9)
    with pytest.raises(measure.MeasureError):
        measure.phasor(times, other, 4e9, 5e-9, 20e-9)


def test_average():
    times = uneven_times(10e-9, 0.1e-9)
    ramp = [time * 1e9 for time in times]
    assert measure.average(times, [2.0] * len(times), 1e-9, 9e-9) == pytest.approx(2.0)
    assert measure.average(times, ramp, 2e-9, 8e-9) == pytest.approx(5.0, rel=2e-2)


def clock_run(release=50e-9, done_after_edge=25, period=40e-9, step=1e-9):
    times = [index * step for index in range(int(1.3e-6 / step))]
    clock = [1.2 if (time % period) >= period / 2 else 0.0 for time in times]
    reset_n = [1.2 if time >= release else 0.0 for time in times]
    edges = [period * (k + 0.5) for k in range(40) if period * (k + 0.5) > release]
    rise = edges[done_after_edge - 1] + 3e-9
    done = [1.2 if time >= rise else 0.0 for time in times]
    return times, clock, reset_n, done


def test_excursion_ignores_ripple_and_finds_a_step():
    times = [k * 1e-12 for k in range(20001)]
    ripple = [0.4 + 0.01 * math.sin(2 * math.pi * 4e9 * time) for time in times]
    assert measure.excursion(times, ripple, 0, 20e-9, 0.4, 1e-9) == pytest.approx(0, abs=2e-5)
    step = [value + (0.005 if time > 12e-9 else 0) for time, value in zip(times, ripple)]
    assert measure.excursion(times, step, 0, 20e-9, 0.4, 1e-9) == pytest.approx(0.005, rel=1e-3)
    dip = [value - (0.003 if 4e-9 < time < 6e-9 else 0) for time, value in zip(times, ripple)]
    assert measure.excursion(times, dip, 0, 20e-9, 0.4, 1e-9) == pytest.approx(0.003, rel=1e-3)


def test_excursion_refuses_a_window_it_cannot_fill():
    times = [k * 1e-9 for k in range(11)]
    with pytest.raises(measure.MeasureError):
        measure.excursion(times, [0.4] * 11, 0, 0.5e-9, 0.4, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.excursion(times, [0.4] * 11, 5e-9, 20e-9, 0.4, 1e-9)


def test_done_cycles_counts_edges_after_release():
    assert measure.done_cycles(*clock_run(done_after_edge=25), 0.6) == 25
    assert measure.done_cycles(*clock_run(done_after_edge=7), 0.6) == 7


def test_done_cycles_fails_without_done_or_release():
    times, clock, reset_n, done = clock_run()
    with pytest.raises(measure.MeasureError):
        measure.done_cycles(times, clock, reset_n, [0.0] * len(times), 0.6)
    with pytest.raises(measure.MeasureError):
        measure.done_cycles(times, clock, [0.0] * len(times), done, 0.6)


def test_crossings_sense():
    times = [0, 1, 2, 3, 4]
    values = [0, 1, 0, 1, 0]
    assert measure.crossings(times, values, 0.5) == [0.5, 2.5]
    assert measure.crossings(times, values, 0.5, rising=False) == [1.5, 3.5]


# ------------------------------------------------------------------------------
# Whole chain through ngspice
# ------------------------------------------------------------------------------

def test_pad_noise_figure_through_ngspice(tmp_path):
    deck = tmp_path / "pad_noise.sp"
    deck.write_text((CASES / "pad_noise.sp").read_text())
    import subprocess
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
    noise = measure.plot(measure.read_raw(tmp_path / "pad_noise.raw"), "Noise Spectral")
    figures = [measure.noise_figure_db(value) for value in measure.vector(noise, "inoise_spectrum")]
    assert figures == pytest.approx([6.02] * 3, abs=0.03)


def test_settle_time():
    times = [index * 1e-6 for index in range(20)]
    values = [1.0 if index < 5 else (1.1 if index == 9 else 0.5) for index in range(20)]
    assert measure.settle_time(times, values, 0.5, 0.01, 2e-6) == pytest.approx(7e-6)
    assert measure.settle_time(times, [0.5] * 20, 0.5, 0.01, 2e-6) == 0
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, values[:19] + [2.0], 0.5, 0.01, 2e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, values, 0.5, 0.01, 30e-6)


def test_intercept():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import iip3
    assert iip3.intercept_dbm(0.1, 0.001, -30) == pytest.approx(-10.0)
    assert iip3.intercept_dbm(0.001, 0.1, -30) == pytest.approx(-50.0)


def two_tone(level_dbm, iip3_low_dbm, iip3_high_dbm, gain=10.0):
    """Amplitudes of an ideal third-order amplifier at one available level, one intercept a side."""
    source = 10 ** ((level_dbm - 30) / 20)
    found = {"input": source, "low": gain * source, "high": gain * source}
    for side, intercept in (("im_low", iip3_low_dbm), ("im_high", iip3_high_dbm)):
        found[side] = gain * source * 10 ** (-(intercept - level_dbm) / 10)
    return found


def iip3_module():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import iip3
    return iip3


FLOOR = {"input": 0.0, "low": 1e-9, "high": 1e-9, "im_low": 1e-9, "im_high": 1e-9}


@pytest.mark.parametrize("sides", [(0.0, 4.0), (4.0, 0.0)])
def test_two_level_intercept_takes_the_worse_side(sides):
    iip3 = iip3_module()
    figures, problems = iip3.intercept(two_tone(-25, *sides), two_tone(-15, *sides), FLOOR, (-25, -15))
    assert problems == []
    assert figures["iip3_dbm"] == pytest.approx(0.0, abs=1e-6)
    assert figures["im_low_slope"] == pytest.approx(3.0)
    assert figures["im_high_slope"] == pytest.approx(3.0)
    assert figures["im3_dbc"] == pytest.approx(-50.0)


def test_two_level_intercept_refuses_a_product_not_third_order():
    iip3 = iip3_module()
    low, high = two_tone(-25, 0.0, 0.0), two_tone(-15, 0.0, 0.0)
    high["im_high"] = low["im_high"] * 10 ** (12 / 20)
    problems = iip3.intercept(low, high, FLOOR, (-25, -15))[1]
    assert len(problems) == 1 and "im_high rises 1.20 dB per dB, not third order" in problems[0]


def test_two_level_intercept_refuses_a_product_near_the_floor():
    iip3 = iip3_module()
    low, high = two_tone(-25, 0.0, 0.0), two_tone(-15, 0.0, 0.0)
    floor = dict(FLOOR, im_low=low["im_low"] / 5)
    problems = iip3.intercept(low, high, floor, (-25, -15))[1]
    assert len(problems) == 1 and "im_low stands 14.0 dB above the floor" in problems[0]


def test_two_level_intercept_checks_the_level_step():
    iip3 = iip3_module()
    with pytest.raises(measure.MeasureError, match="input rose"):
        iip3.intercept(two_tone(-25, 0.0, 0.0), two_tone(-5, 0.0, 0.0), FLOOR, (-25, -15))


def test_run_turns_failures_into_exit_status(capsys):
    def broken():
        measure.read_raw("/nonexistent/run.raw")

    with pytest.raises(SystemExit) as stopped:
        measure.run(broken)
    assert stopped.value.code == 1
    assert capsys.readouterr().out.startswith("Error: cannot read")
