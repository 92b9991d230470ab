"""Tests of the small-step phase-margin extractor."""

import numpy as np
import pytest
from scipy.signal import lsim, lti

from conftest import run_extractor
from ibazero.rawfile import MeasurementError
from ibazero.smallstep import (BOUND_DEG, overshoot_from_zeta, phase_margin_from_zeta, small_step,
                               zeta_from_overshoot)

# Every margin read from a ring must be within this of the two-pole loop's own margin
TOLERANCE_DEG = 1.0

# Ring at 10 MHz natural frequency, doublet tail of 150 ns (4.2 and 8.5 times the ring's
# decay time at zeta 0.45 and 0.9), 10 mV falling step at 100 ns in a 2 us window
NATURAL = 2 * np.pi * 10e6
SLOW_TAU = 150e-9
START, STOP = 100e-9, 2.1e-6
LEVEL, STEP = 1.2, -0.01

# Step like the bench's, 10 mV rising at 1 us behind a 5 ns edge and sampled every 0.5 ns, with
# a 25 MHz ring and a doublet tail only 1.5 times slower than the ring's decay envelope
BENCH_START, BENCH_STOP, EDGE = 1e-6, 3e-6, 5e-9
BENCH_NATURAL = 2 * np.pi * 25e6


def second_order(elapsed, zeta):
    damped = NATURAL * np.sqrt(1 - zeta**2)
    decay = np.exp(-zeta * NATURAL * elapsed)
    return 1 - decay * (np.cos(damped * elapsed) + zeta / np.sqrt(1 - zeta**2) * np.sin(damped * elapsed))


def first_order(elapsed):
    return 1 - np.exp(-elapsed / 20e-9)


def step_response(fast, share=0.0, slow_tau=SLOW_TAU, noise=0.0, seed=1):
    """Step with a slow exponential carrying `share` of it, sampled every 2 ns like the bench."""
    time = np.linspace(0, STOP, 1051)
    elapsed = np.clip(time - START, 0, None)
    unit = (1 - share) * fast(elapsed) + share * (1 - np.exp(-elapsed / slow_tau))
    unit += noise * np.random.default_rng(seed).standard_normal(time.size)
    return time, LEVEL + STEP * unit


def bench_step(zeta, share, noise=0.0, seed=1):
    """Ring and tail driven through the input edge, so the tail carries `share` of the step."""
    time = np.arange(0, BENCH_STOP + 0.25e-9, 0.5e-9)
    drive = np.clip((time - BENCH_START) / EDGE, 0, 1)
    ring = lti([BENCH_NATURAL**2], [1, 2 * zeta * BENCH_NATURAL, BENCH_NATURAL**2])
    slow = lti([1], [overlap_tau(zeta), 1])
    unit = (1 - share) * lsim(ring, drive, time)[1] + share * lsim(slow, drive, time)[1]
    unit += noise * np.random.default_rng(seed).standard_normal(time.size)
    return time, LEVEL + 0.01 * unit


def overlap_tau(zeta):
    return 1.5 / (zeta * BENCH_NATURAL)


def plain_reading(time, signal):
    """Margin from the bare peak over the final value, which the doublet falsifies."""
    unit = (signal - LEVEL) / STEP
    return phase_margin_from_zeta(zeta_from_overshoot(unit.max() - 1))


# Second-order relations

def test_relations():
    assert BOUND_DEG == pytest.approx(76.345, abs=1e-3)
    assert phase_margin_from_zeta(0.45) == pytest.approx(47.63, abs=0.01)
    assert phase_margin_from_zeta(0.9) == pytest.approx(73.51, abs=0.01)
    for zeta in (0.2, 0.45, 0.7, 0.9):
        overshoot = np.exp(-np.pi * zeta / np.sqrt(1 - zeta**2))
        assert zeta_from_overshoot(overshoot) == pytest.approx(zeta, rel=1e-9)
        assert overshoot_from_zeta(zeta) == pytest.approx(overshoot, rel=1e-9)
    assert overshoot_from_zeta(1.0) == 0


# No overshoot gives the bound

@pytest.mark.parametrize("share", [0.0, 0.2, -0.2])
def test_first_order_gives_bound(share):
    time, signal = step_response(first_order, share)
    result = small_step(time, signal, START, STOP)
    assert result.is_bound
    assert result.pm_deg == pytest.approx(BOUND_DEG)
    assert result.overshoot == 0


def test_monotonic_approach_gives_bound():
    """A critically damped step that creeps 0.03% past its final value, like the buffer at 30 pF cold."""
    time = np.arange(0, BENCH_STOP + 0.25e-9, 0.5e-9)
    drive = np.clip((time - BENCH_START) / EDGE, 0, 1)
    fast = lti([BENCH_NATURAL**2], [1, 2 * BENCH_NATURAL, BENCH_NATURAL**2])
    slow = lti([1], [200e-9, 1])
    unit = lsim(fast, drive, time)[1] + 3e-4 * (lsim(fast, drive, time)[1] - lsim(slow, drive, time)[1])
    result = small_step(time, LEVEL + 0.01 * unit, BENCH_START, BENCH_STOP)
    assert result.is_bound
    assert result.pm_deg == pytest.approx(BOUND_DEG)


# Rings with and without a doublet

@pytest.mark.parametrize("noise", [0.0, 1e-5], ids=["exact", "noisy"])
@pytest.mark.parametrize("share", [0.0, 0.2, -0.2], ids=["no_doublet", "doublet+20", "doublet-20"])
@pytest.mark.parametrize("zeta", [0.45, 0.9])
def test_ring_over_tail(zeta, share, noise):
    time, signal = step_response(lambda elapsed: second_order(elapsed, zeta), share, noise=noise)
    result = small_step(time, signal, START, STOP)
    assert not result.is_bound
    assert result.pm_deg == pytest.approx(phase_margin_from_zeta(zeta), abs=TOLERANCE_DEG)
    assert result.fast_share == pytest.approx(1 - share, abs=0.01)


@pytest.mark.parametrize("share", [0.2, -0.2])
def test_doublet_falsifies_plain_reading(share):
    time, signal = step_response(lambda elapsed: second_order(elapsed, 0.45), share)
    assert abs(plain_reading(time, signal) - phase_margin_from_zeta(0.45)) > 5


def test_fast_doublet():
    time, signal = step_response(lambda elapsed: second_order(elapsed, 0.45), 0.2, slow_tau=60e-9, noise=1e-5)
    result = small_step(time, signal, START, STOP)
    assert result.pm_deg == pytest.approx(phase_margin_from_zeta(0.45), abs=TOLERANCE_DEG)


# Tail overlapping the ring behind an input edge

@pytest.mark.parametrize("noise", [0.0, 1e-5], ids=["exact", "noisy"])
@pytest.mark.parametrize("share", [0.2, -0.2], ids=["tail_below", "tail_above"])
@pytest.mark.parametrize("zeta", [0.45, 0.7])
def test_tail_overlapping_ring(zeta, share, noise):
    time, signal = bench_step(zeta, share, noise)
    result = small_step(time, signal, BENCH_START, BENCH_STOP)
    assert not result.is_bound
    assert result.pm_deg == pytest.approx(phase_margin_from_zeta(zeta), abs=TOLERANCE_DEG)
    assert result.tail.tau == pytest.approx(overlap_tau(zeta), rel=0.02)


def test_overlap_falsifies_plain_reading():
    time, signal = bench_step(0.45, 0.2)
    unit = (signal - LEVEL) / 0.01
    plain = phase_margin_from_zeta(zeta_from_overshoot(unit.max() - 1))
    assert abs(plain - phase_margin_from_zeta(0.45)) > 5


# Windows that must fail

def test_no_step():
    time, signal = step_response(first_order)
    with pytest.raises(MeasurementError, match="holds no step"):
        small_step(time, signal, 10e-9, 90e-9)


def test_window_outside():
    time, signal = step_response(first_order)
    with pytest.raises(MeasurementError, match="outside"):
        small_step(time, signal, START, 3e-6)


def test_two_rings():
    def two_rings(elapsed):
        slow = second_order(elapsed, 0.3)
        fast = second_order(3 * elapsed, 0.3)
        return (slow + fast) / 2

    time, signal = step_response(two_rings)
    with pytest.raises(MeasurementError, match="unexplained"):
        small_step(time, signal, START, STOP)


def test_ring_not_died():
    time, signal = step_response(lambda elapsed: second_order(elapsed, 0.02))
    with pytest.raises(MeasurementError, match="ring has not died"):
        small_step(time, signal, START, 0.6e-6)


# Command line on an ngspice file

def test_cli_doublet(case):
    code, figures, _ = run_extractor("smallstep", case("smallstep_doublet.raw"), "--signal", "V(RING)",
                                     "--start", "100n", "--stop", "2.1u")
    assert code == 0
    assert figures["pm_deg"] == pytest.approx(phase_margin_from_zeta(0.45), abs=TOLERANCE_DEG)
    assert figures["overshoot_pct"] == pytest.approx(20.5, abs=0.5)
    assert figures["pm_is_bound"] == 0


@pytest.mark.parametrize("vector", ["v(below)", "v(above)"])
def test_cli_overlap(case, vector):
    code, figures, _ = run_extractor("smallstep", case("smallstep_overlap.raw"), "--signal", vector,
                                     "--start", "1u", "--stop", "3u")
    assert code == 0
    assert figures["pm_deg"] == pytest.approx(phase_margin_from_zeta(0.45), abs=TOLERANCE_DEG)
    assert figures["overshoot_pct"] == pytest.approx(20.5, abs=0.5)
    assert figures["pm_is_bound"] == 0


def test_cli_rc_step(case):
    code, figures, _ = run_extractor("smallstep", case("smallstep_doublet.raw"), "--signal", "v(rc)",
                                     "--start", "100n", "--stop", "2.1u")
    assert code == 0
    assert figures == {"pm_deg": pytest.approx(BOUND_DEG, abs=0.01), "overshoot_pct": 0, "pm_is_bound": 1}


@pytest.mark.parametrize("name, extra, message", [
    ("smallstep_doublet.raw", ["--start", "10n", "--stop", "90n"], "holds no step"),
    ("smallstep_doublet.raw", ["--signal", "v(out)"], "no vector"),
    ("settle_truncated.raw", [], "truncated"),
    ("settle_garbled.raw", [], "garbled header"),
    ("loopgain_two_pole.raw", [], "no transient plot"),
])
def test_cli_failures(case, name, extra, message):
    arguments = {"--signal": "v(ring)", "--start": "100n", "--stop": "2.1u"}
    for option, value in zip(extra[::2], extra[1::2]):
        arguments[option] = value
    flat = [item for pair in arguments.items() for item in pair]
    code, figures, error = run_extractor("smallstep", case(name), *flat)
    assert code != 0 and figures == {}
    assert message in error


def test_cli_missing_file(tmp_path):
    code, figures, error = run_extractor("smallstep", tmp_path / "absent.raw", "--signal", "v(ring)",
                                         "--start", "100n", "--stop", "2.1u")
    assert code != 0 and figures == {} and "no such file" in error
