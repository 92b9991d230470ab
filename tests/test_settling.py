"""Tests of the settling-time extractor."""

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import run_extractor
from ibazero.rawfile import MeasurementError
from ibazero.settling import settling_time

# Step of the bench, 0.7 V to 1.2 V, with the 0.1% band of 0.5 mV
LOW, HIGH = 0.7, 1.2
BAND = 1e-3 * (HIGH - LOW)


def exponential(time, start, tau, rising=True):
    elapsed = np.clip(time - start, 0, None)
    settled = 1 - np.exp(-elapsed / tau)
    return LOW + (HIGH - LOW) * settled if rising else HIGH - (HIGH - LOW) * settled


def underdamped(time, start, zeta, frequency):
    elapsed = np.clip(time - start, 0, None)
    sigma = zeta * 2 * np.pi * frequency
    damped = np.sqrt(1 - zeta**2) * 2 * np.pi * frequency
    ring = np.exp(-sigma * elapsed) * (np.cos(damped * elapsed) + sigma / damped * np.sin(damped * elapsed))
    return LOW + (HIGH - LOW) * (1 - ring)


def last_band_entry(function, start, stop):
    """Reference answer by root finding on the analytic waveform, not on samples."""
    fine = np.linspace(start, stop, 200001)
    outside = np.flatnonzero(np.abs(function(fine) - HIGH) > BAND)[-1]
    edge = np.sign(function(fine[outside]) - HIGH) * BAND
    return brentq(lambda t: function(t) - HIGH - edge, fine[outside], fine[outside + 1], xtol=1e-15) - start


# Known waveforms, checked to 0.1% so that a factor of 2 or the wrong crossing shows

@pytest.mark.parametrize("rising", [True, False], ids=["rising", "falling"])
def test_exponential(rising):
    time = np.linspace(0, 3e-6, 3001)
    signal = exponential(time, 0.2e-6, 100e-9, rising)
    expected = 100e-9 * np.log(1000)
    assert settling_time(time, signal, 0.2e-6, 3e-6) == pytest.approx(expected, rel=1e-3)


def test_underdamped():
    time = np.linspace(0, 2e-6, 4001)
    signal = underdamped(time, 0.1e-6, 0.3, 10e6)
    expected = last_band_entry(lambda t: underdamped(t, 0.1e-6, 0.3, 10e6), 0.1e-6, 2e-6)
    measured = settling_time(time, signal, 0.1e-6, 2e-6)
    assert measured == pytest.approx(expected, abs=0.2e-9)


def test_band_edges():
    time = np.linspace(0, 3e-6, 3001)
    signal = exponential(time, 0.2e-6, 100e-9)
    wide = settling_time(time, signal, 0.2e-6, 3e-6, band_rel=1e-2)
    assert wide == pytest.approx(100e-9 * np.log(100), rel=1e-3)
    absolute = settling_time(time, signal, 0.2e-6, 3e-6, band_abs=5e-3)
    assert absolute == pytest.approx(wide, rel=1e-6)


def test_given_final_value():
    time = np.linspace(0, 3e-6, 3001)
    signal = exponential(time, 0.2e-6, 100e-9)
    shifted = settling_time(time, signal - 0.4e-3, 0.2e-6, 3e-6, final=HIGH - 0.4e-3)
    assert shifted == pytest.approx(100e-9 * np.log(1000), rel=1e-3)


# Two excursions in either order: the later return into the band counts

def excursions(first, second):
    """Settled at 1.2 V, leaves the band by `first` V at 100 ns and by `second` V at 300 ns."""
    time = np.array([0, 100, 150, 200, 300, 350, 400, 1000]) * 1e-9
    signal = HIGH + np.array([0, 0, first, 0, 0, second, 0, 0])
    return time, signal


def entry_time(peak_time, peak, band):
    """Time where the falling edge of a triangle 50 ns wide meets the band."""
    return peak_time + 50e-9 * (1 - band / abs(peak))


@pytest.mark.parametrize("first, second", [(+4e-3, -2e-3), (-2e-3, +4e-3), (+2e-3, -4e-3), (-4e-3, +2e-3)])
def test_later_crossing_wins(first, second):
    time, signal = excursions(first, second)
    measured = settling_time(time, signal, 0, 1e-6, band_abs=BAND, final=HIGH)
    assert measured == pytest.approx(entry_time(350e-9, second, BAND), abs=1e-15)


def test_inside_band_gives_zero():
    time = np.linspace(0, 1e-6, 101)
    signal = HIGH + 0.2e-3 * np.sin(2 * np.pi * 5e6 * time)
    assert settling_time(time, signal, 0, 1e-6, band_abs=BAND, final=HIGH) == 0


# Windows that must fail

def test_not_settled():
    time = np.linspace(0, 1e-6, 1001)
    signal = exponential(time, 0.2e-6, 200e-9)
    with pytest.raises(MeasurementError, match="not settled"):
        settling_time(time, signal, 0.2e-6, 1e-6, final=HIGH)


def test_no_step():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError, match="holds no step"):
        settling_time(time, np.full_like(time, HIGH), 0, 1e-6)


@pytest.mark.parametrize("start, stop, message", [
    (0.5e-6, 1.5e-6, "outside"), (-1e-9, 0.5e-6, "outside"), (0.5e-6, 0.5e-6, "empty"),
    (0.501e-6, 0.509e-6, "no samples"),
])
def test_bad_window(start, stop, message):
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError, match=message):
        settling_time(time, exponential(time, 0, 50e-9), start, stop)


# Command line on ngspice files

def test_cli_windows(case):
    code, figures, _ = run_extractor("settling", case("settle_exponential.raw"), "--signal", "V(OUT)",
                                     "--window", "rise_ns:0.1u:2.1u", "--window", "fall_ns:2.1u:4.1u")
    assert code == 0
    assert figures["rise_ns"] == pytest.approx(100 * np.log(1000), rel=1e-3)
    assert figures["fall_ns"] == pytest.approx(50 * np.log(1000), rel=1e-3)


def test_cli_single_window_in_us(case):
    code, figures, _ = run_extractor("settling", case("settle_exponential.raw"), "--signal", "v(out)",
                                     "--start", "2.1e-6", "--stop", "4.1e-6", "--name", "t_settle_us",
                                     "--unit", "us")
    assert code == 0
    assert figures == {"t_settle_us": pytest.approx(0.05 * np.log(1000), rel=1e-3)}


@pytest.mark.parametrize("order", [("rise_ns:0.1u:2.1u", "fall_ns:2.1u:4.1u"), ("fall_ns:2.1u:4.1u", "rise_ns:0.1u:2.1u")],
                         ids=["slow_first", "slow_last"])
def test_cli_worst_window(case, order):
    first, second = order
    code, figures, _ = run_extractor("settling", case("settle_exponential.raw"), "--signal", "v(out)",
                                     "--window", first, "--window", second, "--worst", "slowest_ns")
    assert code == 0
    assert figures["slowest_ns"] == pytest.approx(100 * np.log(1000), rel=1e-3)
    assert figures["slowest_ns"] == figures["rise_ns"]


def test_cli_worst_name_taken(case):
    code, figures, error = run_extractor("settling", case("settle_exponential.raw"), "--signal", "v(out)",
                                         "--window", "rise_ns:0.1u:2.1u", "--worst", "rise_ns")
    assert code != 0 and figures == {} and "must differ" in error


def test_cli_underdamped(case):
    code, figures, _ = run_extractor("settling", case("settle_underdamped.raw"), "--signal", "v(out)",
                                     "--start", "50n", "--stop", "1.05u", "--name", "t_settle_ns")
    expected = last_band_entry(lambda t: underdamped(t, 50e-9, 0.3, 10e6), 50e-9, 1.05e-6)
    assert code == 0
    assert figures["t_settle_ns"] == pytest.approx(expected * 1e9, abs=0.2)


@pytest.mark.parametrize("name, extra, message", [
    ("settle_truncated.raw", [], "truncated"),
    ("settle_garbled.raw", [], "garbled header"),
    ("settle_exponential.raw", ["--signal", "v(vout)"], "no vector"),
    ("loopgain_two_pole.raw", [], "no transient plot"),
    ("settle_exponential.raw", ["--stop", "0.5u"], "not settled"),
    ("settle_exponential.raw", ["--stop", "5u"], "outside"),
])
def test_cli_failures(case, name, extra, message):
    arguments = {"--signal": "v(out)", "--start": "0.1u", "--stop": "2.1u"}
    for option, value in zip(extra[::2], extra[1::2]):
        arguments[option] = value
    flat = [item for pair in arguments.items() for item in pair]
    code, figures, error = run_extractor("settling", case(name), *flat, "--name", "t_settle_ns")
    assert code != 0 and figures == {}
    assert message in error


def test_cli_missing_file(tmp_path):
    code, figures, error = run_extractor("settling", tmp_path / "absent.raw", "--signal", "v(out)",
                                         "--start", "0", "--stop", "1u", "--name", "t_settle_ns")
    assert code != 0 and figures == {} and "no such file" in error
