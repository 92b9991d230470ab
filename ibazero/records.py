"""Recorded runs of ibazero"""

import argparse
import csv
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ibazero.rawfile import RawFileError, read_raw

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ["row", "where", "value", "unit", "netlist"]
SAMPLE = re.compile(r"(.+) sample (\d+)")


class RecordError(Exception):
    """A record that is missing, garbled or incomplete."""


@dataclass
class Entry:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


@dataclass
class Summary:
    """Statistics of one figure over the expected seeds. A missing seed is a failed sample."""

    seeds: list
    values: dict
    missing: list = field(default_factory=list)
    mean: float = None
    sigma: float = None
    worst: float = None
    worst_seed: int = None

    @property
    def expected(self):
        return len(self.seeds)

    @property
    def measured(self):
        return self.expected - len(self.missing)

    @property
    def complete(self):
        return not self.missing


def read_values(path):
    """Every line of a values.csv that signoff wrote."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file") from None
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror})") from None

    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != COLUMNS:
        found = ",".join(lines[0]) if lines else "nothing"
        raise RecordError(f"{path}: header is {found!r}, not {','.join(COLUMNS)!r}")

    entries = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise RecordError(f"{path}: line {number} has {len(fields)} fields, not {len(COLUMNS)}")
        try:
            value = float(fields[2])
        except ValueError:
            raise RecordError(f"{path}: line {number}: value {fields[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}: line {number}: value {fields[2]!r} is not finite")
        entries.append(Entry(fields[0], fields[1], value, fields[3], fields[4]))
    return entries


def sample_values(entries, row):
    """{seed: value} of a row's mismatch samples, and the condition that they share."""
    values = {}
    conditions = set()
    for entry in entries:
        match = SAMPLE.fullmatch(entry.where)
        if entry.row != row or not match:
            continue
        seed = int(match[2])
        if seed in values:
            raise RecordError(f"row {row}: sample {seed} appears twice")
        values[seed] = entry.value
        conditions.add(match[1])
    if len(conditions) > 1:
        raise RecordError(f"row {row}: samples at {len(conditions)} conditions: {', '.join(sorted(conditions))}")
    return values, conditions.pop() if conditions else ""


def summarize(values, seeds, worst="magnitude"):
    """Mean, sigma and worst sample over the seeds that gave a value.

    worst is "magnitude" (largest |value|) or "lowest".
    """
    if worst not in ("magnitude", "lowest"):
        raise ValueError(f"unknown worst {worst!r}")
    seeds = list(seeds)
    if unexpected := sorted(set(values) - set(seeds)):
        raise RecordError(f"samples {unexpected[:5]} are not among the {len(seeds)} expected seeds")

    summary = Summary(seeds, dict(values), [seed for seed in seeds if seed not in values])
    measured = [(seed, values[seed]) for seed in seeds if seed in values]
    if not measured:
        return summary

    # Pick the worst, ties to the lower seed
    if worst == "magnitude":
        summary.worst_seed, summary.worst = max(measured, key=lambda pair: (abs(pair[1]), -pair[0]))
    else:
        summary.worst_seed, summary.worst = min(measured, key=lambda pair: (pair[1], pair[0]))

    numbers = [value for _, value in measured]
    summary.mean = statistics.fmean(numbers)
    if len(numbers) > 1:
        summary.sigma = statistics.stdev(numbers)
    return summary


def count_at_least(summary, bound):
    """Samples at or above bound. A missing sample counts as below."""
    return sum(summary.values[seed] >= bound for seed in summary.seeds if seed in summary.values)


def sigma_verdict(summary, bound):
    """met, missed, or failed where a sample is missing, for a row on the sigma."""
    if not summary.complete or summary.sigma is None:
        return f"failed, {len(summary.missing)} of {summary.expected} samples missing"
    return "met" if summary.sigma <= bound else "missed"


def startup_times(entries, row, corners, ramps):
    """{(corner, ramp): time or None} for every expected corner and ramp."""
    times = {(corner, ramp): None for corner in corners for ramp in ramps}
    for entry in entries:
        if entry.row != row:
            continue
        corner, _, change = entry.where.partition(" tramp=")
        key = (corner, change)
        if key not in times:
            raise RecordError(f"row {row}: unexpected condition {entry.where!r}")
        if times[key] is not None:
            raise RecordError(f"row {row}: {entry.where!r} appears twice")
        times[key] = entry.value
    return times


def corner_values(entries, row, corners):
    """{corner: value or None} of a row without samples."""
    values = {corner: None for corner in corners}
    for entry in entries:
        if entry.row != row:
            continue
        if entry.where not in values:
            raise RecordError(f"row {row}: unexpected condition {entry.where!r}")
        if values[entry.where] is not None:
            raise RecordError(f"row {row}: {entry.where!r} appears twice")
        values[entry.where] = entry.value
    return values


# Configuration and run folders

def load_config(path):
    """The [[corner]] and [[spec]] entries of a configuration and of the files it includes."""
    corners, rows = [], {}
    pending = [Path(path)]
    while pending:
        current = pending.pop(0)
        try:
            table = tomllib.loads((ROOT / current).read_text())
        except FileNotFoundError:
            raise RecordError(f"{current}: no such file") from None
        except tomllib.TOMLDecodeError as error:
            raise RecordError(f"{current}: {error}") from None
        if "include" in table:
            pending.append(Path(table["include"]))
        corners += [corner["name"] for corner in table.get("corner", [])]
        rows |= {row["name"]: row for row in table.get("spec", [])}
    return corners, rows


def row_limit(rows, name, key):
    if name not in rows or key not in rows[name]:
        raise RecordError(f"the configuration has no [[spec]] row {name} with {key}")
    return float(rows[name][key])


def netlist_kind(folder, bench, cell):
    """extracted or schematic, from the cells.spice of every run of a bench."""
    files = sorted((Path(folder) / "spec" / bench).glob("*/cells.spice"))
    if not files:
        raise RecordError(f"{folder}: no run of bench {bench}")
    kinds = set()
    for path in files:
        text = path.read_text()
        if re.search(rf"(?m)^\* {cell}, extracted", text):
            kinds.add("extracted")
        elif re.search(rf"(?im)^\.subckt {cell}\s", text):
            kinds.add("schematic")
        else:
            raise RecordError(f"{path}: holds no {cell}")
    if len(kinds) > 1:
        raise RecordError(f"{folder}: bench {bench} ran {cell} both extracted and as schematic")
    return kinds.pop()


def single_plot(path):
    plots = read_raw(path)
    if len(plots) != 1:
        raise RawFileError(f"{path}: holds {len(plots)} plots, not one")
    return plots[0]


# Reports

def report_mismatch(arguments):
    _, rows = load_config(arguments.config)
    seeds = range(1, arguments.samples + 1)
    complete = True

    # Read both runs
    print(f"records: reading {arguments.offset} and {arguments.smallstep}", flush=True)
    offset_entries = read_values(Path(arguments.offset) / "spec" / "values.csv")
    step_entries = read_values(Path(arguments.smallstep) / "spec" / "values.csv")
    offset_netlist = netlist_kind(arguments.offset, "offset", "ibazero")
    step_netlist = netlist_kind(arguments.smallstep, "smallstep", "ibazero")

    # Summarize the offset
    values, offset_condition = sample_values(offset_entries, "offset_samples")
    offset = summarize(values, seeds, "magnitude")
    complete &= offset.complete
    print(f"offset.vos_mv, {offset_netlist} macro, {offset_condition or 'no condition'}, "
          f"{offset.measured} of {offset.expected} samples")
    print_statistics(offset, "mV")
    for name in ("offset", "offset_stretch"):
        bound = row_limit(rows, name, "max")
        print(f"  sigma against {name} (at most {bound:g} mV): {sigma_verdict(offset, bound)}")

    # Summarize the phase margin
    values, condition = sample_values(step_entries, "phase_margin_step_mismatch")
    margin = summarize(values, seeds, "lowest")
    complete &= margin.complete
    bound = row_limit(rows, "phase_margin_step_mismatch", "min")
    passed = count_at_least(margin, bound)
    print(f"smallstep.pm_deg, {step_netlist} macro, {condition or 'no condition'}, "
          f"{margin.measured} of {margin.expected} samples")
    print_statistics(margin, "deg")
    print(f"  at or above {bound:g} deg: {passed} of {margin.expected} "
          f"({100 * passed / margin.expected:.1f}%), failed or missing samples count as below")

    if arguments.histogram:
        plot_histogram(offset, f"{offset_netlist} macro, {offset_condition}", arguments.histogram)
    return complete


def print_statistics(summary, unit):
    if summary.measured:
        sigma = f"{summary.sigma:.4g} {unit}" if summary.sigma is not None else "none"
        print(f"  mean {summary.mean:.4g} {unit}, sigma {sigma}")
        print(f"  worst {summary.worst:.4g} {unit} at seed {summary.worst_seed}")
    if summary.missing:
        shown = ", ".join(map(str, summary.missing[:10])) + " ..." * (len(summary.missing) > 10)
        print(f"  FAILED: {len(summary.missing)} samples gave no value: {shown}")


def report_startup(arguments):
    corners, rows = load_config(arguments.config)
    ramps = arguments.ramps.split(",")
    bound = row_limit(rows, "startup", "max")

    # Gather the times of every folder
    times = {}
    netlists = set()
    for folder in arguments.folders:
        print(f"records: reading {folder}", flush=True)
        entries = read_values(Path(folder) / "spec" / "values.csv")
        netlists.add(netlist_kind(folder, "startup", "ibazero"))
        for key, value in startup_times(entries, "startup", corners, ramps).items():
            if value is not None:
                if times.get(key) is not None:
                    raise RecordError(f"start-up at {key[0]} tramp={key[1]} is in more than one folder")
                times[key] = value

    # Print the table
    print(f"startup.time_us, {' and '.join(sorted(netlists))} macro, at most {bound:g} us")
    print("  " + "corner".ljust(10) + "".join(f"tramp={ramp}".rjust(14) for ramp in ramps))
    failed = 0
    for corner in corners:
        cells = []
        for ramp in ramps:
            value = times.get((corner, ramp))
            if value is None:
                failed += 1
                cells.append("FAILED")
            else:
                cells.append(f"{value:.3g} us" + " *" * (value > bound))
        print("  " + corner.ljust(10) + "".join(cell.rjust(14) for cell in cells))
    if failed:
        print(f"  FAILED: {failed} of {len(corners) * len(ramps)} runs gave no value")
    if any(value is not None and value > bound for value in times.values()):
        print(f"  * above {bound:g} us")
    return not failed


BIAS_ROWS = (
    ("bias_current", "unit current", "uA"),
    ("bias_supply_spread", "spread over VDD 3.0 to 3.6 V", "%"),
    ("bias_cold", "unit current at -40 C", "uA"),
    ("bias_hot", "unit current at 125 C", "uA"),
    ("bias_startup", "start-up after a 1 us ramp", "us"),
)


def report_bias(arguments):
    corners, _ = load_config(arguments.config)

    # Read the figures
    print(f"records: reading {arguments.folder}", flush=True)
    entries = read_values(Path(arguments.folder) / "spec" / "values.csv")
    kind = netlist_kind(arguments.folder, "bias", "bias")
    print(f"bias cell alone, {kind}")
    print("  " + "figure".ljust(30) + "".join(corner.rjust(10) for corner in corners))
    failed = 0
    for row, words, unit in BIAS_ROWS:
        values = corner_values(entries, row, corners)
        failed += sum(value is None for value in values.values())
        cells = ["FAILED" if value is None else f"{value:.4g}" for value in values.values()]
        print("  " + f"{words} ({unit})".ljust(30) + "".join(cell.rjust(10) for cell in cells))
    if failed:
        print(f"  FAILED: {failed} figures gave no value")

    if arguments.plot:
        plot_bias(arguments.folder, corners, kind, arguments.plot)
    return not failed


# Plots

def plot_histogram(summary, label, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    values = np.array([summary.values[seed] for seed in summary.seeds if seed in summary.values])
    if len(values) < 2:
        raise RecordError(f"{len(values)} offset samples, too few for a histogram")
    figure, axis = plt.subplots(figsize=(6, 3.5))
    counts, edges, _ = axis.hist(values, bins=30, color="tab:blue", alpha=0.7, label="samples")

    # Scale the normal curve to counts per bin
    width = edges[1] - edges[0]
    span = max(abs(edges[0] - summary.mean), abs(edges[-1] - summary.mean), 4 * summary.sigma)
    voltage = np.linspace(summary.mean - span, summary.mean + span, 400)
    density = np.exp(-0.5 * ((voltage - summary.mean) / summary.sigma) ** 2) / (summary.sigma * np.sqrt(2 * np.pi))
    axis.plot(voltage, len(values) * width * density, color="tab:red",
              label=f"normal, sigma {summary.sigma:.3g} mV")

    axis.set_xlabel("input offset (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"Input offset, {label}, {len(values)} samples", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    print(f"records: wrote {path}", flush=True)


def plot_bias(folder, corners, kind, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (supply, temperature, start) = plt.subplots(1, 3, figsize=(9, 3))
    highest = 0
    for corner in corners:
        runs = Path(folder) / "spec" / "bias" / corner
        swept = single_plot(runs / "bias_vdd.raw")
        supply.plot(swept.scale, swept.vector("current"), label=corner)
        swept = single_plot(runs / "bias_temp.raw")
        temperature.plot(swept.scale, swept.vector("current"), label=corner)
        ramp = single_plot(runs / "bias_start.raw")
        shown = ramp.scale <= 10e-6
        start.plot(ramp.scale[shown] * 1e6, ramp.vector("current")[shown], label=corner)
        highest = max(highest, ramp.vector("current")[-1])

    # Clip the start-up panel to the running currents
    # While VDD is below 1.2 V the monitor's drain junction conducts from its 1.2 V source,
    # so the current dips far below zero early in the ramp.
    start.set_ylim(-0.1 * highest, 1.3 * highest)

    supply.set_xlabel("VDD (V)")
    supply.set_ylabel("unit current (uA)")
    temperature.set_xlabel("temperature (C)")
    start.set_xlabel("time from ramp start (us)")
    supply.set_title("over VDD", fontsize=9)
    temperature.set_title("over temperature", fontsize=9)
    start.set_title("1 us supply ramp", fontsize=9)
    for axis in (supply, temperature, start):
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=8)
    start.legend(fontsize=7, loc="center right")
    figure.suptitle(f"Bias cell alone, {kind}, one 5u/4u unit on VBP", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    print(f"records: wrote {path}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ibazero.records",
                                     description="Summarize the recorded runs from signoff's values.csv.")
    parser.add_argument("--config", default="bench/records.toml", help="configuration that the runs used")
    commands = parser.add_subparsers(dest="command", required=True)

    mismatch = commands.add_parser("mismatch", help="offset and small-step mismatch samples")
    mismatch.add_argument("--offset", required=True, help="--out folder of the offset run")
    mismatch.add_argument("--smallstep", required=True, help="--out folder of the smallstep run")
    mismatch.add_argument("--samples", type=int, required=True, help="samples that each run should hold")
    mismatch.add_argument("--histogram", help="offset histogram to write, png")

    startup = commands.add_parser("startup", help="start-up time per corner and ramp")
    startup.add_argument("folders", nargs="+", help="--out folders of the startup runs")
    startup.add_argument("--ramps", required=True, help="tramp values, with commas between them")

    bias = commands.add_parser("bias", help="figures of the bias cell alone")
    bias.add_argument("folder", help="--out folder of the bias run")
    bias.add_argument("--plot", help="three-panel plot to write, png")

    arguments = parser.parse_args(argv)
    if arguments.command == "mismatch" and arguments.samples < 2:
        parser.error("--samples takes 2 or more")
    report = {"mismatch": report_mismatch, "startup": report_startup, "bias": report_bias}[arguments.command]
    try:
        complete = report(arguments)
    except (RecordError, RawFileError) as error:
        print(f"records: error: {error}", file=sys.stderr)
        return 1
    if not complete:
        print("records: some runs failed, see FAILED above", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
