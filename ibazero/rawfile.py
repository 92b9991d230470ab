"""ngspice raw file reader."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A figure that cannot be measured from the given input."""


class RawFileError(MeasurementError):
    """A raw file that is missing, garbled or incomplete."""


@dataclass
class Plot:
    """One analysis of a raw file, with one column per vector."""

    path: str
    title: str
    name: str
    variables: list
    data: np.ndarray

    @property
    def is_complex(self):
        return self.data.dtype.kind == "c"

    @property
    def points(self):
        return self.data.shape[0]

    def index(self, name):
        wanted = name.strip().lower()
        for position, variable in enumerate(self.variables):
            if variable.lower() == wanted:
                return position
        raise RawFileError(
            f"{self.path}: no vector '{name}' in plot '{self.name}' "
            f"(it holds {', '.join(self.variables)})"
        )

    def vector(self, name):
        return self.data[:, self.index(name)]

    @property
    def scale(self):
        values = self.data[:, 0]
        if self.is_complex:
            if np.any(values.imag != 0):
                raise RawFileError(f"{self.path}: scale '{self.variables[0]}' is not real")
            values = values.real
        return np.array(values, dtype=float)


def read_raw(path):
    """Read every plot of an ngspice raw file, binary or ascii."""
    path = Path(path)
    try:
        content = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError(f"{path}: no such file") from None
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from None
    if not content.strip():
        raise RawFileError(f"{path}: empty file")

    reader = _Reader(content, str(path))
    plots = []
    while not reader.at_end():
        plots.append(reader.plot())
    return plots


def read_plot(path, kind):
    """Return the single transient ('tran') or AC ('ac') plot of a raw file."""
    plots = read_raw(path)
    if kind == "tran":
        matches = [p for p in plots if not p.is_complex and p.variables[0].lower() == "time"]
        wanted = "transient plot (real, scale 'time')"
    elif kind == "ac":
        matches = [p for p in plots if p.is_complex and p.variables[0].lower() == "frequency"]
        wanted = "AC plot (complex, scale 'frequency')"
    else:
        raise ValueError(f"unknown plot kind '{kind}'")

    found = ", ".join(
        f"'{p.name}' ({'complex' if p.is_complex else 'real'}, scale '{p.variables[0]}')"
        for p in plots
    )
    if not matches:
        raise RawFileError(f"{path}: holds no {wanted}, found {found}")
    if len(matches) > 1:
        raise RawFileError(f"{path}: holds more than one {wanted}, found {found}")
    plot = matches[0]

    # Check the scale
    scale = plot.scale
    if np.any(np.diff(scale) < 0):
        raise RawFileError(f"{path}: scale '{plot.variables[0]}' is not monotonic")
    return plot


class _Reader:
    """Walks through the plots of a raw file held in memory."""

    def __init__(self, content, path):
        self.content = content
        self.path = path
        self.position = 0
        self.line_number = 0

    def at_end(self):
        return not self.content[self.position:].strip()

    def fail(self, message):
        raise RawFileError(f"{self.path}: {message}")

    def next_line(self):
        if self.position >= len(self.content):
            return None
        end = self.content.find(b"\n", self.position)
        if end < 0:
            end = len(self.content)
        line = self.content[self.position:end]
        self.position = end + 1
        self.line_number += 1
        return line.decode("latin-1").rstrip("\r")

    def plot(self):
        header = {}
        variables = []

        # Read header lines up to the data section
        while True:
            line = self.next_line()
            if line is None:
                self.fail("header ends before the data section (no 'Binary:' or 'Values:' line)")
            if not line.strip():
                continue
            key, colon, value = line.partition(":")
            key = key.strip().lower()
            if not colon or not key or not key.replace(".", "").replace(" ", "").isalpha():
                self.fail(f"garbled header at line {self.line_number}: {line[:60]!r}")
            if key == "variables":
                variables = self.variable_list(self.header_count(header, "no. variables"))
            elif key in ("binary", "values"):
                break
            else:
                header[key] = value.strip()

        # Check the header
        for required in ("plotname", "flags", "no. variables", "no. points"):
            if required not in header:
                self.fail(f"header lacks '{required.title()}'")
        if not variables:
            self.fail("header lacks the variable list")
        flags = header["flags"].lower().split()
        if "complex" in flags:
            is_complex = True
        elif "real" in flags:
            is_complex = False
        else:
            self.fail(f"unknown flags '{header['flags']}'")
        points = self.header_count(header, "no. points")
        if points == 0:
            self.fail(f"plot '{header['plotname']}' holds no points")

        if key == "binary":
            data = self.binary_values(points, len(variables), is_complex)
        else:
            data = self.ascii_values(points, len(variables), is_complex)

        # Reject values that no extractor can use
        for column, variable in enumerate(variables):
            if not np.all(np.isfinite(data[:, column])):
                self.fail(f"vector '{variable}' holds values that are not finite")

        return Plot(self.path, header.get("title", ""), header["plotname"], variables, data)

    def header_count(self, header, key):
        if key not in header:
            self.fail(f"header lacks '{key.title()}' before the variable list")
        try:
            count = int(header[key])
        except ValueError:
            self.fail(f"garbled header, '{key.title()}' is {header[key]!r}")
        if count < 0 or (key == "no. variables" and count == 0):
            self.fail(f"garbled header, '{key.title()}' is {count}")
        return count

    def variable_list(self, count):
        names = []
        for expected in range(count):
            line = self.next_line()
            fields = line.split() if line is not None else []
            if len(fields) < 3 or fields[0] != str(expected):
                self.fail(f"garbled variable list at line {self.line_number}, entry {expected} of {count}")
            names.append(fields[1])
        return names

    def binary_values(self, points, count, is_complex):
        width = 16 if is_complex else 8
        size = points * count * width
        available = len(self.content) - self.position
        if available < size:
            complete = available // (count * width)
            self.fail(f"truncated, holds {complete} of {points} points")
        values = np.frombuffer(self.content, dtype="<f8", count=size // 8, offset=self.position)
        self.position += size
        if is_complex:
            values = values[0::2] + 1j * values[1::2]
        return values.reshape(points, count)

    def ascii_values(self, points, count, is_complex):
        data = np.zeros((points, count), dtype=complex if is_complex else float)
        tokens = []
        point = 0
        while point < points:
            # Gather the tokens of one point, which may span several lines
            while len(tokens) < count + 1:
                line = self.next_line()
                if line is None:
                    self.fail(f"truncated, holds {point} of {points} points")
                tokens.extend(line.split())
            index, values, tokens = tokens[0], tokens[1:count + 1], tokens[count + 1:]
            if index != str(point):
                self.fail(f"garbled data at line {self.line_number}, expected point {point}, found {index!r}")
            try:
                data[point] = [_ascii_number(value, is_complex) for value in values]
            except ValueError:
                ending = self.position >= len(self.content)
                self.fail(("truncated" if ending else "garbled data")
                          + f" at line {self.line_number}, point {point} of {points}")
            point += 1
        if tokens:
            self.fail(f"garbled data at line {self.line_number}, {len(tokens)} values left over")
        return data


def _ascii_number(text, is_complex):
    if is_complex:
        real, comma, imaginary = text.partition(",")
        if not comma:
            raise ValueError(text)
        return complex(float(real), float(imaginary))
    return float(text)


# Command-line helpers

_SUFFIXES = {
    "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
    "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12,
}
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?(s|v)?", re.IGNORECASE)


def parse_number(text):
    """Read a number in SPICE notation (1.5u, 2e-6, 300n)."""
    match = _NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= _SUFFIXES[match.group(2).lower()]
    return value


def parse_window(text):
    """Split a window option NAME:T0:T1 into its name, start and stop."""
    name, _, times = text.partition(":")
    start, colon, stop = times.partition(":")
    if not name or not colon:
        raise ValueError(f"window {text!r} is not NAME:T0:T1")
    return name, parse_number(start), parse_number(stop)


def run_command(program, measure):
    """Print the figures that measure() returns, or the reason it failed."""
    try:
        figures = measure()
        for name, value in figures:
            if not np.isfinite(value):
                raise MeasurementError(f"figure {name} is not finite ({value})")
    except (MeasurementError, ValueError) as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0
