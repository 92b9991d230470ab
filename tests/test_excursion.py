"""Tests of the band-excursion and reversal extractor."""

import numpy as np
import pytest

from conftest import run_extractor
from ibazero.excursion import band_excursion, direction_of, measure_window, reversal
from ibazero.rawfile import MeasurementError

# Hand-off of the bench: VOUT held near 1.09 V by the keeper, PD released at 1 us
HELD, TARGET = 1.09, 1.2
START, STOP = 1e-6, 5e-6
TIME = np.linspace(0, STOP, 5001)


def approach(time, first, last, tau=100e-9):
    elapsed = np.clip(time - START, 0, None)
    return last + (first - last) * np.exp(-elapsed / tau)


def bump(time, centre, height, width=100e-9):
    """Triangle of the given height, 2 x width wide at its base."""
    return height * np.clip(1 - np.abs(time - centre) / width, 0, None)


# Known waveforms, with answers far enough apart that a factor of 2 or a swapped side shows

def test_monotonic_rise_gives_zero():
    signal = approach(TIME, HELD, TARGET)
    band, turn = measure_window(TIME, signal, START, STOP, TARGET)
    print(f"band {1e3 * band:.4g} mV, reversal {1e3 * turn:.4g} mV")
    assert band == 0 and turn == pytest.approx(0, abs=1e-12)


def test_overshoot_and_fall_back():
    # Runs 30 mV past the target around 2.5 us and falls back onto it
    signal = approach(TIME, HELD, TARGET) + bump(TIME, 2.5e-6, 30e-3)
    band, turn = measure_window(TIME, signal, START, STOP, TARGET)
    print(f"band {1e3 * band:.4g} mV, reversal {1e3 * turn:.4g} mV")
    assert band == pytest.approx(30e-3, rel=1e-3)
    assert turn == pytest.approx(30e-3, rel=1e-3)


def test_dip_inside_the_band():
    # A turn back of 40 mV half-way, inside the band, leaves the band alone
    signal = np.interp(TIME, [0, START, 2e-6, 2.5e-6, 3e-6, STOP], [HELD, HELD, 1.16, 1.12, TARGET, TARGET])
    band, turn = measure_window(TIME, signal, START, STOP, TARGET)
    assert band == 0
    assert turn == pytest.approx(40e-3, rel=1e-6)


def test_falling_hand_off():
    # From the held 1.09 V down to 0.7 V: a 25 mV rebound counts, the 15 mV undershoot is a band excursion
    low = 0.7
    signal = np.interp(TIME, [0, START, 2e-6, 2.4e-6, 3e-6, 3.5e-6, STOP],
                       [HELD, HELD, 0.9, 0.925, low - 15e-3, low, low])
    assert direction_of(HELD, low) == -1
    band, turn = measure_window(TIME, signal, START, STOP, low)
    print(f"band {1e3 * band:.4g} mV, reversal {1e3 * turn:.4g} mV")
    assert band == pytest.approx(15e-3, rel=1e-6)
    assert turn == pytest.approx(25e-3, rel=1e-6)

    # The same wave read as a rise turns back by the whole fall
    rising = measure_window(TIME, signal, START, STOP, low, direction=1.0)[1]
    assert rising == pytest.approx(HELD - (low - 15e-3), rel=1e-6)


@pytest.mark.parametrize("first, second", [(-20e-3, 35e-3), (35e-3, -20e-3), (-35e-3, 20e-3), (20e-3, -35e-3)])
def test_band_both_sides(first, second):
    """A bump on one side of the band at 2 us and on the other at 3.5 us, in either order."""
    def outside(height):
        return (HELD if height < 0 else TARGET) + height

    signal = np.interp(TIME, [0, START, 2e-6, 2.5e-6, 3e-6, 3.5e-6, 4e-6, STOP],
                       [HELD, HELD, outside(first), 1.15, TARGET, outside(second), TARGET, TARGET])
    assert band_excursion(signal[TIME >= START], HELD, TARGET) == pytest.approx(
        max(abs(first), abs(second)), rel=1e-6)


@pytest.mark.parametrize("first, second", [(10e-3, 45e-3), (45e-3, 10e-3)])
def test_larger_reversal_wins(first, second):
    signal = approach(TIME, HELD, TARGET) - bump(TIME, 2.5e-6, first) - bump(TIME, 4e-6, second)
    assert reversal(signal[TIME >= START], 1.0) == pytest.approx(max(first, second), rel=1e-3)


def test_reversal_direction_must_be_a_sign():
    with pytest.raises(ValueError, match="1 or -1"):
        reversal(np.zeros(3), 0.5)


def test_arrival_ends_the_window():
    # A released output: rises, falls back 50 mV, reaches the target, then overshoots 80 mV
    signal = np.interp(TIME, [0, START, 1.2e-6, 1.4e-6, 2.5e-6, 2.8e-6, 3.2e-6, STOP],
                       [0, 0, 0.5, 0.45, TARGET, TARGET + 80e-3, TARGET, TARGET])
    band, turn = measure_window(TIME, signal, START, STOP, TARGET, direction=1.0,
                                arrival_band=1e-3 * TARGET)
    assert band == 0
    assert turn == pytest.approx(50e-3, rel=1e-6)
    assert measure_window(TIME, signal, START, STOP, TARGET, direction=1.0)[1] == pytest.approx(80e-3, rel=1e-6)


# Inputs that must fail

def test_never_arrives():
    signal = approach(TIME, 0.0, TARGET - 5e-3)
    with pytest.raises(MeasurementError, match="never within 1.2 mV"):
        measure_window(TIME, signal, START, STOP, TARGET, direction=1.0, arrival_band=1.2e-3)


def test_no_direction():
    signal = np.full_like(TIME, TARGET)
    with pytest.raises(MeasurementError, match="no direction"):
        measure_window(TIME, signal, START, STOP, TARGET)


@pytest.mark.parametrize("start, stop, message", [
    (START, 6e-6, "outside"), (-1e-6, STOP, "outside"), (3e-6, 2e-6, "empty"),
])
def test_bad_window(start, stop, message):
    signal = approach(TIME, HELD, TARGET)
    with pytest.raises(MeasurementError, match=message):
        measure_window(TIME, signal, start, stop, TARGET)


# Command line on an ngspice file, tests/cases/make_cases.py's handoff_excursion

def test_cli_rising(case):
    code, figures, error = run_extractor("excursion", case("handoff_excursion.raw"), "--signal", "v(up)",
                                         "--start", "1u", "--target", "1.2",
                                         "--band", "band_mv", "--reversal", "reversal_mv")
    assert code == 0, error
    assert figures == {"band_mv": pytest.approx(20, abs=1e-6), "reversal_mv": pytest.approx(50, abs=1e-6)}


def test_cli_falling(case):
    code, figures, error = run_extractor("excursion", case("handoff_excursion.raw"), "--signal", "v(down)",
                                         "--start", "1u", "--target", "0.7",
                                         "--band", "band_mv", "--reversal", "reversal_mv")
    assert code == 0, error
    assert figures == {"band_mv": pytest.approx(25, abs=1e-6), "reversal_mv": pytest.approx(40, abs=1e-6)}


def test_cli_wake_up(case):
    code, figures, error = run_extractor("excursion", case("handoff_excursion.raw"), "--signal", "v(wake)",
                                         "--start", "1u", "--target", "1.2", "--direction", "rise",
                                         "--until-within", "1e-3", "--reversal", "wake_mv")
    assert code == 0, error
    assert figures == {"wake_mv": pytest.approx(50, abs=1e-6)}


@pytest.mark.parametrize("name, extra, message", [
    ("settle_truncated.raw", [], "truncated"),
    ("settle_garbled.raw", [], "garbled header"),
    ("handoff_excursion.raw", ["--signal", "v(vout)"], "no vector"),
    ("loopgain_two_pole.raw", [], "no transient plot"),
    ("handoff_excursion.raw", ["--start", "6u"], "outside"),
    ("handoff_excursion.raw", ["--stop", "8u"], "outside"),
    ("handoff_excursion.raw", ["--target", "1.5", "--until-within", "1e-3"], "never within"),
])
def test_cli_failures(case, name, extra, message):
    arguments = {"--signal": "v(up)", "--start": "1u", "--target": "1.2"}
    for option, value in zip(extra[::2], extra[1::2]):
        arguments[option] = value
    flat = [item for pair in arguments.items() for item in pair]
    code, figures, error = run_extractor("excursion", case(name), *flat, "--reversal", "reversal_mv")
    assert code != 0 and figures == {}
    assert message in error


def test_cli_missing_file(tmp_path):
    code, figures, error = run_extractor("excursion", tmp_path / "absent.raw", "--signal", "v(up)",
                                         "--start", "1u", "--target", "1.2", "--band", "band_mv")
    assert code != 0 and figures == {} and "no such file" in error


def test_cli_needs_a_figure(case):
    code, figures, error = run_extractor("excursion", case("handoff_excursion.raw"), "--signal", "v(up)",
                                         "--start", "1u", "--target", "1.2")
    assert code != 0 and figures == {} and "give --band" in error
