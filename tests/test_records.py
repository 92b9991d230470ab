"""Tests of the recorded-run summaries."""

import math

import pytest

from ibazero.records import (Entry, RecordError, count_at_least, main, read_values, sample_values, sigma_verdict,
                             startup_times, summarize)

HEADER = "row,where,value,unit,netlist\n"


def write_run(folder, bench, lines, cell="ibazero"):
    """A signoff --out folder with a values.csv and one run whose macro is extracted."""
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))
    run = folder / "spec" / bench / "ss_cold_sample_1"
    run.mkdir(parents=True)
    run.joinpath("cells.spice").write_text(f"* The cells of bench {bench}\n* {cell}, extracted by Magic\n.subckt {cell} A B\n.ends\n")
    return folder


def offset_lines(values):
    return [f"offset_samples,ss_cold sample {seed},{value},mV,schematic" for seed, value in values.items()]


# Statistics of known samples

def test_known_sigma_and_worst():
    summary = summarize({1: 1.0, 2: -3.0, 3: 2.0, 4: 0.0}, range(1, 5))
    print(f"sigma {summary.sigma}, worst {summary.worst} at {summary.worst_seed}")
    assert summary.mean == pytest.approx(0.0, abs=1e-12)
    assert summary.sigma == pytest.approx(math.sqrt(14 / 3), rel=1e-12)
    assert (summary.worst, summary.worst_seed) == (-3.0, 2)
    assert summary.complete and summary.measured == 4


@pytest.mark.parametrize("values, worst, expected", [
    ({1: 2.5, 2: -1.0}, "magnitude", (2.5, 1)),
    ({1: -1.0, 2: 2.5}, "magnitude", (2.5, 2)),
    ({1: 1.0, 2: -2.5}, "magnitude", (-2.5, 2)),
    ({1: 61.0, 2: 57.5}, "lowest", (57.5, 2)),
    ({1: 57.5, 2: 61.0}, "lowest", (57.5, 1)),
])
def test_worst_in_either_order(values, worst, expected):
    summary = summarize(values, [1, 2], worst)
    assert (summary.worst, summary.worst_seed) == expected


def test_yield_at_bound():
    summary = summarize({1: 54.9, 2: 55.0, 3: 60.0}, [1, 2, 3], "lowest")
    assert count_at_least(summary, 55) == 2


def test_sigma_verdict():
    values = {seed: value for seed, value in enumerate([1.0, -1.0, 1.0, -1.0], start=1)}
    summary = summarize(values, range(1, 5))
    assert sigma_verdict(summary, 2) == "met"
    assert sigma_verdict(summary, 1) == "missed"


# Failed and missing samples

def test_failed_sample_counts_as_failure():
    summary = summarize({1: 60.0, 2: 61.0, 4: 62.0}, range(1, 5), "lowest")
    print(f"missing {summary.missing}, {count_at_least(summary, 55)} of {summary.expected} pass")
    assert summary.missing == [3] and not summary.complete
    assert count_at_least(summary, 55) == 3
    assert sigma_verdict(summary, 100).startswith("failed")


def test_row_left_out_fails_every_sample(tmp_path):
    # signoff leaves out every value of a row when any of its runs failed
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "offset,\"ss_cold, sigma of 4 samples\",0.7,mV,schematic\n")
    values, _ = sample_values(read_values(path), "offset_samples")
    summary = summarize(values, range(1, 5))
    assert summary.missing == [1, 2, 3, 4] and summary.sigma is None
    assert count_at_least(summary, -1e9) == 0


def test_unexpected_seed():
    with pytest.raises(RecordError, match="not among"):
        summarize({1: 1.0, 9: 2.0}, [1, 2])


def test_missing_startup_run():
    entries = [Entry("startup", "tt tramp=1u", 1.2, "us", "schematic")]
    times = startup_times(entries, "startup", ["tt", "ss_cold"], ["1u"])
    assert times == {("tt", "1u"): 1.2, ("ss_cold", "1u"): None}


# Missing and garbled values.csv

def test_missing_file(tmp_path):
    with pytest.raises(RecordError, match="no such file"):
        read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("row;where;value;unit;netlist\n", "header"),
    (HEADER + "offset_samples,ss_cold sample 1,0.5,mV\n", "4 fields"),
    (HEADER + "offset_samples,ss_cold sample 1,half,mV,schematic\n", "not a number"),
    (HEADER + "offset_samples,ss_cold sample 1,nan,mV,schematic\n", "not finite"),
])
def test_garbled_file(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(RecordError, match=message):
        read_values(path)


def test_sample_twice(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(offset_lines({1: 0.5})) + "\n" + "".join(offset_lines({1: 0.6})) + "\n")
    with pytest.raises(RecordError, match="twice"):
        sample_values(read_values(path), "offset_samples")


# Command line

def mismatch_folders(tmp_path, offsets):
    sigma = math.sqrt(sum((value - sum(offsets.values()) / len(offsets)) ** 2 for value in offsets.values())
                      / (len(offsets) - 1))
    offset = write_run(tmp_path / "offset", "offset", offset_lines(offsets)
                       + [f"offset,\"ss_cold, sigma of {len(offsets)} samples\",{sigma!r},mV,schematic"])
    margins = [f"phase_margin_step_mismatch,ss_cold cload=10p sample {seed},{60 + seed},deg,schematic"
               for seed in range(1, 5)]
    smallstep = write_run(tmp_path / "smallstep", "smallstep", margins)
    return ["mismatch", "--offset", str(offset), "--smallstep", str(smallstep), "--samples", "4"]


def test_cli_complete(tmp_path, capsys):
    code = main(mismatch_folders(tmp_path, {1: 1.0, 2: -3.0, 3: 2.0, 4: 0.0}))
    output = capsys.readouterr().out
    print(output)
    assert code == 0
    assert "sigma 2.16 mV" in output and "worst -3 mV at seed 2" in output
    assert "at or above 55 deg: 4 of 4 (100.0%)" in output


def test_cli_missing_sample_fails(tmp_path, capsys):
    code = main(mismatch_folders(tmp_path, {1: 1.0, 2: -3.0, 4: 0.0}))
    output = capsys.readouterr().out
    print(output)
    assert code == 1
    assert "FAILED: 1 samples gave no value: 3" in output
