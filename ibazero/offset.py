"""Offset and tracking error of the buffer."""

import argparse
import sys

import numpy as np

from ibazero.rawfile import MeasurementError, parse_window, read_plot, run_command
from ibazero.settling import clip_window, window_mean


def mean_error(time, output, reference, start, stop):
    """Time-weighted mean of output - reference over [start, stop], in V."""
    difference = np.asarray(output, dtype=float) - np.asarray(reference, dtype=float)
    return window_mean(*clip_window(np.asarray(time, dtype=float), difference, start, stop))


def worst_error(errors):
    """Largest magnitude among the mean errors."""
    if not errors:
        raise MeasurementError("no window to pick the worst from")
    return max(abs(error) for error in errors)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m ibazero.offset",
        description="Print the mean of V(out) - V(ref) in mV over named windows of a transient raw file.",
    )
    parser.add_argument("raw", help="ngspice raw file of a transient run")
    parser.add_argument("--out", required=True, help="output vector, for example v(vout)")
    parser.add_argument("--ref", required=True, help="reference vector, for example v(vin)")
    parser.add_argument("--window", action="append", required=True, type=parse_window,
                        metavar="NAME:T0:T1", help="a named window, can be repeated")
    parser.add_argument("--worst", metavar="NAME", help="also print the largest |error| under NAME")
    arguments = parser.parse_args(argv)

    names = [window[0] for window in arguments.window]
    if arguments.worst:
        names.append(arguments.worst)
    if len(set(names)) != len(names):
        parser.error("window and worst names must differ")

    def measure():
        plot = read_plot(arguments.raw, "tran")
        time = plot.scale
        output = plot.vector(arguments.out)
        reference = plot.vector(arguments.ref)
        figures = []
        for name, start, stop in arguments.window:
            try:
                error = mean_error(time, output, reference, start, stop)
            except MeasurementError as failure:
                raise MeasurementError(f"{name}: {failure}") from None
            figures.append((name, error * 1e3))
        if arguments.worst:
            figures.append((arguments.worst, worst_error([value for _, value in figures])))
        return figures

    return run_command(parser.prog, measure)


if __name__ == "__main__":
    sys.exit(main())
