"""Tests of the offset and tracking-error extractor."""

import numpy as np
import pytest

from conftest import run_extractor
from ibazero.offset import mean_error, worst_error
from ibazero.rawfile import MeasurementError


def test_known_error():
    time = np.linspace(0, 1e-6, 101)
    reference = 1.2 + 0.1 * np.sin(2 * np.pi * 3e6 * time)
    error = np.where(time < 0.5e-6, 1.5e-3, -2.5e-3)
    assert mean_error(time, reference + error, reference, 0.1e-6, 0.4e-6) == pytest.approx(1.5e-3, abs=1e-12)
    assert mean_error(time, reference + error, reference, 0.6e-6, 0.9e-6) == pytest.approx(-2.5e-3, abs=1e-12)


def test_mean_is_time_weighted():
    dense = np.linspace(0, 0.1e-6, 1001)
    sparse = np.linspace(0.1e-6, 1e-6, 11)[1:]
    time = np.concatenate((dense, sparse))
    ramp = 1e-3 * time / 1e-6
    assert mean_error(time, ramp, np.zeros_like(time), 0, 1e-6) == pytest.approx(0.5e-3, rel=1e-9)


@pytest.mark.parametrize("errors, worst", [
    ([1.5, -2.5], 2.5), ([-2.5, 1.5], 2.5), ([3.0, -1.0], 3.0), ([-1.0, 3.0], 3.0), ([-0.2], 0.2),
])
def test_worst_in_any_order(errors, worst):
    assert worst_error(errors) == worst


@pytest.mark.parametrize("start, stop, message", [
    (0.5e-6, 1.5e-6, "outside"), (0.6e-6, 0.4e-6, "empty"), (0.401e-6, 0.409e-6, "no samples"),
])
def test_bad_window(start, stop, message):
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError, match=message):
        mean_error(time, time, time, start, stop)


# Command line on an ngspice ascii file

@pytest.mark.parametrize("windows", [
    ["pos_mv:0.15u:0.35u", "neg_mv:0.65u:0.85u"], ["neg_mv:0.65u:0.85u", "pos_mv:0.15u:0.35u"],
], ids=["positive_first", "negative_first"])
def test_cli_windows(case, windows):
    options = [item for window in windows for item in ("--window", window)]
    code, figures, _ = run_extractor("offset", case("offset_windows.raw"), "--out", "V(OUT)", "--ref", "v(in)",
                                     *options, "--worst", "offset_worst_mv")
    assert code == 0
    assert figures == {"pos_mv": pytest.approx(1.5, abs=1e-6), "neg_mv": pytest.approx(-2.5, abs=1e-6),
                       "offset_worst_mv": pytest.approx(2.5, abs=1e-6)}


def test_cli_swapped_sign(case):
    code, figures, _ = run_extractor("offset", case("offset_windows.raw"), "--out", "v(in)", "--ref", "v(out)",
                                     "--window", "pos_mv:0.15u:0.35u")
    assert code == 0 and figures == {"pos_mv": pytest.approx(-1.5, abs=1e-6)}


@pytest.mark.parametrize("name, out, window, message", [
    ("offset_truncated.raw", "v(out)", "pos_mv:0.15u:0.35u", "truncated"),
    ("settle_garbled.raw", "v(out)", "pos_mv:0.15u:0.35u", "garbled header"),
    ("offset_windows.raw", "v(vout)", "pos_mv:0.15u:0.35u", "no vector"),
    ("offset_windows.raw", "v(out)", "late_mv:0.9u:1.2u", "outside"),
    ("offset_windows.raw", "v(out)", "gap_mv:0.496u:0.504u", "no samples"),
    ("loopgain_two_pole.raw", "v(vout)", "pos_mv:0.15u:0.35u", "no transient plot"),
])
def test_cli_failures(case, name, out, window, message):
    code, figures, error = run_extractor("offset", case(name), "--out", out, "--ref", "v(in)",
                                         "--window", "early_mv:0.15u:0.35u", "--window", window,
                                         "--worst", "offset_worst_mv")
    assert code != 0 and figures == {}
    assert message in error


def test_cli_missing_file(tmp_path):
    code, figures, error = run_extractor("offset", tmp_path / "absent.raw", "--out", "v(out)", "--ref", "v(in)",
                                         "--window", "pos_mv:0.15u:0.35u")
    assert code != 0 and figures == {} and "no such file" in error
