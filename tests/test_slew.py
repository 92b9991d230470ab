"""Tests of the slew-rate and overshoot extractor."""

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import run_extractor
from ibazero.rawfile import MeasurementError
from ibazero.slew import large_step

# Steps of the settle bench, falling at 1 us and rising at 4 us, sampled every 1 ns
LOW, HIGH = 0.7, 1.2
FALL_START, RISE_START, STOP = 1e-6, 4e-6, 7e-6
TIME = np.linspace(0, STOP, 7001)


def ramp(time, start, rate, first, last, overshoot=0.0, ring_tau=50e-9):
    """Straight ramp at rate V/s from first to last, then a bump of the given peak past last."""
    direction = np.sign(last - first)
    duration = abs(last - first) / rate
    elapsed = np.clip(time - start, 0, None)
    signal = first + direction * rate * np.minimum(elapsed, duration)
    after = np.clip(elapsed - duration, 0, None)
    bump = (after / ring_tau) * np.exp(1 - after / ring_tau)
    return signal + direction * overshoot * bump


def both_edges(fall_rate, rise_rate, fall_overshoot=0.0, rise_overshoot=0.0):
    falling = ramp(TIME, FALL_START, fall_rate, HIGH, LOW, fall_overshoot)
    rising = ramp(TIME, RISE_START, rise_rate, LOW, HIGH, rise_overshoot)
    return np.where(TIME < RISE_START, falling, rising)


# Known ramps and overshoots, with unequal figures on the two edges so that a swap shows

def test_ramps():
    signal = both_edges(5e6, 8e6)
    fall = large_step(TIME, signal, FALL_START, RISE_START, -1)
    rise = large_step(TIME, signal, RISE_START, STOP, +1)
    print(f"fall {fall.slew:.4g} V/s, rise {rise.slew:.4g} V/s")
    assert fall.slew == pytest.approx(5e6, rel=1e-3)
    assert rise.slew == pytest.approx(8e6, rel=1e-3)
    assert fall.overshoot == pytest.approx(0, abs=1e-9) and rise.overshoot == pytest.approx(0, abs=1e-9)
    assert fall.final == pytest.approx(LOW, abs=1e-9) and rise.final == pytest.approx(HIGH, abs=1e-9)


def test_overshoots():
    signal = both_edges(5e6, 8e6, fall_overshoot=12e-3, rise_overshoot=30e-3)
    fall = large_step(TIME, signal, FALL_START, RISE_START, -1)
    rise = large_step(TIME, signal, RISE_START, STOP, +1)
    print(f"fall {1e3 * fall.overshoot:.4g} mV, rise {1e3 * rise.overshoot:.4g} mV")
    assert fall.overshoot == pytest.approx(12e-3, abs=0.05e-3)
    assert rise.overshoot == pytest.approx(30e-3, abs=0.05e-3)
    assert fall.slew == pytest.approx(5e6, rel=1e-3)
    assert rise.slew == pytest.approx(8e6, rel=1e-3)


def test_only_the_edge_counts():
    # A kick the wrong way ahead of the edge is no overshoot, and must not move the crossings
    signal = both_edges(5e6, 8e6)
    kick = (TIME > FALL_START) & (TIME < FALL_START + 5e-9)
    signal[kick] += 20e-3
    fall = large_step(TIME, signal, FALL_START, RISE_START, -1)
    assert fall.overshoot == pytest.approx(0, abs=1e-9)
    assert fall.slew == pytest.approx(5e6, rel=1e-3)


def test_swapped_edges():
    signal = both_edges(5e6, 8e6)
    with pytest.raises(MeasurementError, match="falls by 500 mV, expected a rising edge"):
        large_step(TIME, signal, FALL_START, RISE_START, +1)
    with pytest.raises(MeasurementError, match="rises by 500 mV, expected a falling edge"):
        large_step(TIME, signal, RISE_START, STOP, -1)


@pytest.mark.parametrize("start, stop, message", [
    (0.2e-6, 0.9e-6, "holds no step"),
    (FALL_START, 8e-6, "outside"),
])
def test_bad_windows(start, stop, message):
    signal = both_edges(5e6, 8e6)
    with pytest.raises(MeasurementError, match=message):
        large_step(TIME, signal, start, stop, -1)


# Command line on ngspice files

def test_cli_exponential(case):
    # Exponential edges take tau ln 4 from 20% to 80%
    code, figures, error = run_extractor("slew", case("settle_exponential.raw"), "--signal", "v(out)",
                                         "--edge", "rise:0.1u:2.1u", "--edge", "fall:2.1u:4.1u")
    assert code == 0, error
    assert figures["slew_rise_v_us"] == pytest.approx(0.3 / (0.1 * np.log(4)), rel=2e-3)
    assert figures["slew_fall_v_us"] == pytest.approx(0.3 / (0.05 * np.log(4)), rel=2e-3)
    assert figures["overshoot_rise_mv"] == 0 and figures["overshoot_fall_mv"] == 0


def test_cli_underdamped(case):
    zeta, natural = 0.3, 2 * np.pi * 10e6
    damped = natural * np.sqrt(1 - zeta**2)

    def response(elapsed):
        return 0.7 + 0.5 * (1 - np.exp(-zeta * natural * elapsed)
                            * (np.cos(damped * elapsed) + zeta / np.sqrt(1 - zeta**2) * np.sin(damped * elapsed)))

    low = brentq(lambda t: response(t) - 0.8, 0, np.pi / damped)
    high = brentq(lambda t: response(t) - 1.1, 0, np.pi / damped)
    overshoot = 0.5 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta**2))
    code, figures, error = run_extractor("slew", case("settle_underdamped.raw"), "--signal", "v(out)",
                                         "--edge", "rise:50n:1.05u")
    assert code == 0, error
    assert figures["slew_rise_v_us"] == pytest.approx(0.3 / (high - low) * 1e-6, rel=2e-3)
    assert figures["overshoot_rise_mv"] == pytest.approx(overshoot * 1e3, abs=0.5)


@pytest.mark.parametrize("name, edges, message", [
    ("settle_truncated.raw", ["rise:0.1u:2.1u"], "truncated"),
    ("settle_garbled.raw", ["rise:50n:1.05u"], "garbled header"),
    ("settle_exponential.raw", ["fall:0.1u:2.1u", "rise:2.1u:4.1u"], "expected a falling edge"),
    ("loopgain_two_pole.raw", ["rise:0.1u:2.1u"], "no transient plot"),
])
def test_cli_failures(case, name, edges, message):
    flat = [item for edge in edges for item in ("--edge", edge)]
    code, figures, error = run_extractor("slew", case(name), "--signal", "v(out)", *flat)
    assert code != 0 and figures == {}
    assert message in error


def test_cli_missing_file(tmp_path):
    code, figures, error = run_extractor("slew", tmp_path / "absent.raw", "--signal", "v(out)",
                                         "--edge", "rise:0:1u")
    assert code != 0 and figures == {} and "no such file" in error


@pytest.mark.parametrize("edges", [["up:0.1u:2.1u"], ["rise:0.1u:2.1u", "rise:2.1u:4.1u"], ["rise:0.1u"]])
def test_cli_bad_edges(case, edges):
    flat = [item for edge in edges for item in ("--edge", edge)]
    code, figures, _ = run_extractor("slew", case("settle_exponential.raw"), "--signal", "v(out)", *flat)
    assert code != 0 and figures == {}
