"""Tests of the phase-margin extractor."""

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import run_extractor
from ibazero.phase_margin import loop_gain, phase_margin
from ibazero.rawfile import MeasurementError

# Loop of the two-pole case file: 80 dB, poles at 1 kHz and 10 MHz
A0, F1, F2 = 1e4, 1e3, 10e6


def two_pole(frequency, a0=A0, f1=F1, f2=F2):
    s = 1j * np.asarray(frequency)
    return a0 / ((1 + s / f1) * (1 + s / f2))


def two_pole_answer(a0=A0, f1=F1, f2=F2):
    """Exact crossing of |T| = 1, from the quadratic in f squared."""
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1**2 + 1 / f2**2, 1 - a0**2
    crossing = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(crossing / f1) + np.arctan(crossing / f2))
    return crossing, margin


def sweep(points_per_decade=20, low=10, high=1e9):
    decades = np.log10(high / low)
    return np.logspace(np.log10(low), np.log10(high), int(round(decades * points_per_decade)) + 1)


# Known loops

def test_two_pole():
    frequency = sweep()
    a0_db, ugf, margin = phase_margin(frequency, two_pole(frequency))
    crossing, expected = two_pole_answer()
    assert a0_db == pytest.approx(20 * np.log10(abs(two_pole(10))), abs=1e-6)
    assert ugf == pytest.approx(crossing, rel=2e-3)
    assert margin == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("f2", [2e6, 20e6, 80e6])
def test_two_pole_margins(f2):
    frequency = sweep()
    _, ugf, margin = phase_margin(frequency, two_pole(frequency, f2=f2))
    crossing, expected = two_pole_answer(f2=f2)
    assert ugf == pytest.approx(crossing, rel=2e-3)
    assert margin == pytest.approx(expected, abs=0.1)


def test_phase_beyond_minus_180():
    frequency = sweep(50)
    gain = two_pole(frequency, f2=1e6) / (1 + 1j * frequency / 2e6)
    _, ugf, margin = phase_margin(frequency, gain)
    crossing = brentq(lambda f: abs(two_pole(f, f2=1e6) / (1 + 1j * f / 2e6)) - 1, 1e5, 1e8)
    expected = 180 - np.degrees(np.arctan(crossing / F1) + np.arctan(crossing / 1e6) + np.arctan(crossing / 2e6))
    assert expected < 0
    assert ugf == pytest.approx(crossing, rel=2e-3)
    assert margin == pytest.approx(expected, abs=0.2)


def test_last_of_three_crossings():
    frequency = sweep(100)
    resonance, low_q, high_q = 3e6, 0.5, 10
    s = 1j * frequency / resonance
    peaking = (s * s + s / low_q + 1) / (s * s + s / high_q + 1)
    gain = two_pole(frequency, a0=300, f2=1e9) * peaking
    magnitude = np.abs(gain)
    assert np.count_nonzero(np.diff(np.sign(magnitude - 1))) == 3

    def loop(f):
        x = 1j * f / resonance
        return two_pole(f, a0=300, f2=1e9) * (x * x + x / low_q + 1) / (x * x + x / high_q + 1)

    crossing = brentq(lambda f: abs(loop(f)) - 1, resonance, 1e8)
    _, ugf, margin = phase_margin(frequency, gain)
    assert ugf == pytest.approx(crossing, rel=2e-3)
    assert margin == pytest.approx(180 + np.degrees(np.angle(loop(crossing))), abs=0.5)


def test_injection_sign():
    output = np.array([-2.0, -1.0, -0.5]) * (1 + 1j)
    injected = np.array([1.0, 1.0, 1.0]) + 0j
    assert np.allclose(loop_gain(output, injected), [2 + 2j, 1 + 1j, 0.5 + 0.5j])


# Loops that must fail

def test_positive_feedback():
    frequency = sweep()
    with pytest.raises(MeasurementError, match="not negative feedback"):
        phase_margin(frequency, -two_pole(frequency))


def test_no_crossing():
    frequency = sweep(high=1e5)
    with pytest.raises(MeasurementError, match="before the last 0 dB crossing"):
        phase_margin(frequency, two_pole(frequency))
    with pytest.raises(MeasurementError, match="no 0 dB crossing"):
        phase_margin(frequency, two_pole(frequency, a0=0.5))


def test_bad_sweep():
    frequency = sweep()
    with pytest.raises(MeasurementError, match="rising"):
        phase_margin(frequency[::-1], two_pole(frequency))
    with pytest.raises(MeasurementError, match="T is undefined"):
        loop_gain(np.ones(3), np.array([1, 0, 1]))


# Command line on ngspice files

def test_cli_two_pole(case):
    code, figures, _ = run_extractor("phase_margin", case("loopgain_two_pole.raw"),
                                     "--out", "v(vout)", "--in", "V(VFB)")
    crossing, expected = two_pole_answer()
    assert code == 0
    assert figures["a0_db"] == pytest.approx(20 * np.log10(abs(two_pole(10))), abs=1e-3)
    assert figures["ugf_mhz"] == pytest.approx(crossing / 1e6, rel=2e-3)
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("name, out, injected, message", [
    ("loopgain_two_pole.raw", "v(vfb)", "v(vout)", "no 0 dB crossing"),
    ("loopgain_two_pole.raw", "v(vout)", "v(fb)", "no vector"),
    ("settle_exponential.raw", "v(out)", "v(out)", "no AC plot"),
    ("settle_garbled.raw", "v(out)", "v(out)", "garbled header"),
    ("settle_truncated.raw", "v(out)", "v(out)", "truncated"),
])
def test_cli_failures(case, name, out, injected, message):
    code, figures, error = run_extractor("phase_margin", case(name), "--out", out, "--in", injected)
    assert code != 0 and figures == {}
    assert message in error


def test_cli_missing_file(tmp_path):
    code, figures, error = run_extractor("phase_margin", tmp_path / "absent.raw",
                                         "--out", "v(vout)", "--in", "v(vfb)")
    assert code != 0 and figures == {} and "no such file" in error
