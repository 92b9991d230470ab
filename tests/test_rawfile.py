"""Tests of the raw file reader."""

import numpy as np
import pytest
from spicelib import RawRead

from ibazero.rawfile import RawFileError, parse_number, parse_window, read_plot, read_raw


# ngspice-written files

def test_binary_transient(case):
    plot = read_plot(case("settle_exponential.raw"), "tran")
    assert plot.variables == ["time", "v(out)"]
    assert plot.points == 2064
    time = plot.scale
    assert time[0] == 0 and time[-1] == pytest.approx(4.1e-6, rel=1e-12)
    out = plot.vector("v(out)")
    assert out[0] == pytest.approx(0.7, abs=1e-12)
    rise = (time > 0.1e-6) & (time < 2.1e-6)
    assert np.count_nonzero(rise) > 900
    assert out[rise] == pytest.approx(1.2 - 0.5 * np.exp(-(time[rise] - 0.1e-6) / 100e-9), abs=1e-12)


def test_ascii_transient(case):
    plot = read_plot(case("offset_windows.raw"), "tran")
    assert plot.variables == ["time", "v(out)", "v(in)"]
    assert plot.points == 126
    difference = plot.vector("v(out)") - plot.vector("v(in)")
    time = plot.scale
    assert np.interp(0.25e-6, time, difference) == pytest.approx(1.5e-3, abs=1e-12)
    assert np.interp(0.75e-6, time, difference) == pytest.approx(-2.5e-3, abs=1e-12)


def test_complex_ac_after_operating_point(case):
    plots = read_raw(case("loopgain_two_pole.raw"))
    assert [plot.name for plot in plots] == ["Operating Point", "AC Analysis"]
    plot = read_plot(case("loopgain_two_pole.raw"), "ac")
    assert plot.is_complex and plot.points == 161
    frequency = plot.scale
    assert frequency[0] == pytest.approx(10) and frequency[-1] == pytest.approx(1e9)
    assert np.all(plot.vector("v(vfb)") - plot.vector("v(vout)") == pytest.approx(1, abs=1e-12))


@pytest.mark.parametrize("name", ["settle_exponential.raw", "settle_underdamped.raw",
                                  "smallstep_doublet.raw", "offset_windows.raw"])
def test_agrees_with_spicelib(case, name):
    plot = read_plot(case(name), "tran")
    other = RawRead(str(case(name)), verbose=False)
    assert [trace.lower() for trace in other.get_trace_names()] == plot.variables
    for variable in plot.variables:
        assert np.array_equal(np.asarray(other.get_wave(variable)), plot.vector(variable))


def test_names_ignore_case(case):
    plot = read_plot(case("settle_exponential.raw"), "tran")
    assert np.array_equal(plot.vector("V(OUT)"), plot.vector("v(out)"))
    assert np.array_equal(plot.vector(" Time "), plot.scale)


# Inputs that must fail

def test_missing_vector(case):
    plot = read_plot(case("settle_exponential.raw"), "tran")
    with pytest.raises(RawFileError, match=r"no vector 'v\(vout\)'.*time, v\(out\)"):
        plot.vector("v(vout)")


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="no such file"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"\n")
    with pytest.raises(RawFileError, match="empty file"):
        read_raw(path)


def test_truncated_binary(case):
    with pytest.raises(RawFileError, match="truncated, holds 1238 of 2064 points"):
        read_raw(case("settle_truncated.raw"))


def test_truncated_ascii(case):
    with pytest.raises(RawFileError, match="truncated at line .*, point 75 of 126"):
        read_raw(case("offset_truncated.raw"))


def test_truncated_ascii_between_points(case, tmp_path):
    content = case("offset_windows.raw").read_bytes()
    path = tmp_path / "short.raw"
    path.write_bytes(content[:content.index(b"\n 100\t")])
    with pytest.raises(RawFileError, match="truncated, holds 100 of 126 points"):
        read_raw(path)


def test_garbled_point_count(case):
    with pytest.raises(RawFileError, match="garbled header, 'No. Points'"):
        read_raw(case("settle_garbled.raw"))


def test_garbled_bytes(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_bytes(np.random.default_rng(7).integers(0, 256, 4000, dtype=np.uint8).tobytes())
    with pytest.raises(RawFileError, match="garbled header"):
        read_raw(path)


def test_header_without_data(case, tmp_path):
    content = case("settle_exponential.raw").read_bytes()
    path = tmp_path / "header.raw"
    path.write_bytes(content[:content.index(b"Binary:")])
    with pytest.raises(RawFileError, match="header ends before the data section"):
        read_raw(path)


def test_garbled_variable_list(case, tmp_path):
    content = case("offset_windows.raw").read_bytes()
    path = tmp_path / "variables.raw"
    path.write_bytes(content.replace(b"\t2\tv(in)\tvoltage", b"\tv(in)\tvoltage"))
    with pytest.raises(RawFileError, match="garbled variable list"):
        read_raw(path)


def test_garbled_ascii_value(case, tmp_path):
    content = case("offset_windows.raw").read_bytes()
    at = content.index(b"\n 40\t") + 6
    path = tmp_path / "value.raw"
    path.write_bytes(content[:at] + b"x" + content[at + 1:])
    with pytest.raises(RawFileError, match="garbled data at line .*, point 40 of 126"):
        read_raw(path)


def test_value_not_finite(case, tmp_path):
    content = case("offset_windows.raw").read_bytes()
    start = content.index(b"\n 40\t") + 2
    end = content.index(b"\n", start)
    path = tmp_path / "nan.raw"
    path.write_bytes(content[:start] + b"40\tnan" + content[end:])
    with pytest.raises(RawFileError, match="'time' holds values that are not finite"):
        read_raw(path)


def test_wrong_plot_kind(case):
    with pytest.raises(RawFileError, match="holds no transient plot"):
        read_plot(case("loopgain_two_pole.raw"), "tran")
    with pytest.raises(RawFileError, match="holds no AC plot"):
        read_plot(case("settle_exponential.raw"), "ac")


# Command-line numbers

@pytest.mark.parametrize("text, value", [
    ("2e-6", 2e-6), ("1.5u", 1.5e-6), ("300n", 300e-9), ("300ns", 300e-9), ("1meg", 1e6),
    ("1ms", 1e-3), ("-0.5m", -0.5e-3), (".25", 0.25), ("4.1U", 4.1e-6),
])
def test_spice_numbers(text, value):
    assert parse_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "1x", "1e", "one", "1uu", "1.2.3"])
def test_bad_numbers(text):
    with pytest.raises(ValueError):
        parse_number(text)


def test_windows():
    assert parse_window("rise:100n:2.1u") == ("rise", pytest.approx(1e-7), pytest.approx(2.1e-6))
    for text in ("rise", "rise:100n", ":1:2", "rise:1:x"):
        with pytest.raises(ValueError):
            parse_window(text)
