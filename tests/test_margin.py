# ==============================================================================
# test_margin.py    known answers for the loop-gain phase margin
# ==============================================================================

import cmath
import math
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import margin  # noqa: E402
import measure  # noqa: E402


def sweep(function, start=1.0, stop=1e9, per_decade=200):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    frequencies = [start * 10 ** (index / per_decade) for index in range(count)]
    return frequencies, [function(frequency) for frequency in frequencies]


def poles(gain, *corners):
    def loop(frequency):
        value = complex(gain)
        for corner in corners:
            value /= 1 + 1j * frequency / corner
        return value
    return loop


def polar(decibels, degrees):
    return 10 ** (decibels / 20) * cmath.exp(1j * math.radians(degrees))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_one_pole():
    figures = margin.loop_figures(*sweep(poles(1000, 1e3)))
    assert figures["dc_gain_db"] == pytest.approx(60, abs=0.01)
    assert figures["ugf_hz"] == pytest.approx(1e6, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(90.06, abs=0.1)
    assert figures["crossings"] == 1


def test_two_poles():
    # |T| = 1 where f^2 (1 + (f/1 MHz)^2) = 1e18, so f = 786 kHz and the margin is 90 - atan(0.786)
    figures = margin.loop_figures(*sweep(poles(1e6, 1.0, 1e6), start=0.01))
    assert figures["ugf_hz"] == pytest.approx(786.2e3, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(51.83, abs=0.3)


def test_three_poles_below_minus_180():
    # the phase passes -180 before unity, so the margin is negative
    figures = margin.loop_figures(*sweep(poles(1e4, 1e2, 1e4, 1e4)))
    assert figures["phase_margin_deg"] < -10


# ------------------------------------------------------------------------------
# Several crossings, worst taken in either order
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(70.0, 25.0), (25.0, 70.0)])
def test_worst_of_three_crossings(first, second):
    # each crossing lies halfway in dB between two points, so at their geometric mean
    frequencies = [1.0, 10.0, 100.0, 1e3, 1e4, 1e5]
    gains = [polar(40, 0), polar(6, first - 180), polar(-6, first - 180),
             polar(6, second - 180), polar(-6, second - 180), polar(-20, -90)]
    figures = margin.loop_figures(frequencies, gains)
    assert figures["crossings"] == 3
    assert figures["phase_margin_deg"] == pytest.approx(min(first, second), abs=1e-6)
    assert figures["ugf_hz"] == pytest.approx(31.62 if first < second else 3162.3, rel=1e-3)


def test_phase_followed_through_minus_180():
    # -170 then +170 is a lag of 190 degrees, so the crossing halfway sits at -180
    frequencies = [1.0, 10.0, 100.0, 1000.0]
    gains = [polar(20, 0), polar(3, -170), polar(-3, 170), polar(-20, 90)]
    assert margin.loop_figures(frequencies, gains)["phase_margin_deg"] == pytest.approx(0.0, abs=1e-6)


def test_lag_beyond_180_is_negative():
    frequencies = [1.0, 10.0, 100.0, 1000.0, 1e4]
    gains = [polar(40, 0), polar(20, -120), polar(6, -240), polar(-6, -240), polar(-20, -270)]
    assert margin.loop_figures(frequencies, gains)["phase_margin_deg"] == pytest.approx(-60.0, abs=1e-6)


# ------------------------------------------------------------------------------
# Loops that cannot be judged
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gains, message", [
    ([polar(40, 180), polar(-20, 90)], "not positive"),
    ([polar(-3, 0), polar(-20, -90)], "not above unity"),
    ([polar(40, 0), polar(20, -90)], "still above unity"),
    ([polar(40, 0), float("nan") * 1j], "not a number"),
    ([polar(40, 0)], "two points"),
])
def test_refused(gains, message):
    frequencies = [1.0, 10.0][:len(gains)]
    with pytest.raises(measure.MeasureError, match=message):
        margin.loop_figures(frequencies, gains)


def test_frequencies_must_rise():
    with pytest.raises(measure.MeasureError):
        margin.loop_figures([10.0, 1.0], [polar(40, 0), polar(-20, -90)])


# ------------------------------------------------------------------------------
# Script
# ------------------------------------------------------------------------------

def raw_text(frequencies, gains):
    lines = ["Title: loop", "Date: today", "Plotname: AC Analysis", "Flags: complex",
             "No. Variables: 2", f"No. Points: {len(frequencies)}", "Variables:",
             "\t0\tfrequency\tfrequency grid=3", "\t1\tloop\tnotype", "Values:"]
    for index, (frequency, gain) in enumerate(zip(frequencies, gains)):
        lines.append(f" {index}\t{frequency!r},0.0")
        lines.append(f"\t{gain.real!r},{gain.imag!r}")
    return "\n".join(lines) + "\n"


def run_script(folder, *arguments):
    return subprocess.run([sys.executable, str(BENCHES / "margin.py"), *arguments], cwd=folder,
                          env={"SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    (tmp_path / "loop.raw").write_text(raw_text(*sweep(poles(1000, 1e3), per_decade=40)))
    result = run_script(tmp_path, "loop.raw", "loop")
    assert result.returncode == 0, result.stdout
    printed = result.stdout
    assert measure.printed(printed, "phase_margin_deg") == pytest.approx(90.06, abs=0.2)
    assert measure.printed(printed, "ugf_hz") == pytest.approx(1e6, rel=0.02)


@pytest.mark.parametrize("text", [None, "", "Title: loop\nNo. Variables: 2\n"])
def test_script_fails_on_missing_or_garbled_raw(tmp_path, text):
    if text is not None:
        (tmp_path / "loop.raw").write_text(text)
    result = run_script(tmp_path, "loop.raw", "loop")
    assert result.returncode == 1
    assert "Error" in result.stdout


def test_script_fails_on_missing_vector(tmp_path):
    (tmp_path / "loop.raw").write_text(raw_text(*sweep(poles(1000, 1e3), per_decade=40)))
    assert run_script(tmp_path, "loop.raw", "gain").returncode == 1
