"""Slew rate and overshoot of large steps."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from ibazero.rawfile import MeasurementError, parse_window, read_plot, run_command
from ibazero.settling import clip_window

DIRECTIONS = {"rise": 1.0, "fall": -1.0}


@dataclass
class Edge:
    slew: float
    overshoot: float
    final: float


def first_crossing(time, signal, level, direction):
    """Time where the signal first passes level in the given direction, interpolated."""
    index = int(np.argmax(direction * (signal - level) >= 0))
    before, after = signal[index - 1], signal[index]
    fraction = (level - before) / (after - before)
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def large_step(time, signal, start, stop, direction, low=0.2, high=0.8, min_step=1e-3):
    """Slew rate in V/s between the low and high fractions of a step, and its overshoot in V."""
    if direction not in (1.0, -1.0):
        raise ValueError(f"direction must be 1 or -1, not {direction}")
    window_time, window_signal = clip_window(np.asarray(time, dtype=float), np.asarray(signal, dtype=float),
                                             start, stop)

    # Take the initial and final values at the ends of the window
    # A mean over the tail would sit below the last samples of a slow monotonic approach and
    # report that approach as an overshoot.
    initial, final = window_signal[0], window_signal[-1]
    step = final - initial

    # Reject a window without a step, or with a step the other way
    if abs(step) < min_step:
        raise MeasurementError(
            f"window {start:g} s to {stop:g} s holds no step ({1e3 * step:+.3g} mV from start to end)"
        )
    if np.sign(step) != direction:
        found = "rises" if step > 0 else "falls"
        expected = "rising" if direction > 0 else "falling"
        raise MeasurementError(
            f"window {start:g} s to {stop:g} s {found} by {1e3 * abs(step):.4g} mV, expected a {expected} edge"
        )

    # Time the passage through the low and high fractions
    # Both levels are always passed, because the final value is the window's last sample.
    low_time = first_crossing(window_time, window_signal, initial + low * step, direction)
    high_time = first_crossing(window_time, window_signal, initial + high * step, direction)
    slew = (high - low) * abs(step) / (high_time - low_time)

    # Measure the excursion past the final value after the high crossing
    after = window_time >= high_time
    overshoot = max(float(np.max(direction * (window_signal[after] - final))), 0.0)
    return Edge(slew, overshoot, final)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m ibazero.slew",
        description="Print the 20% to 80% slew rate and the overshoot of large steps in a transient raw file.",
    )
    parser.add_argument("raw", help="ngspice raw file of a transient run")
    parser.add_argument("--signal", required=True, help="vector name, for example v(vout)")
    parser.add_argument("--edge", action="append", required=True, type=parse_window, metavar="EDGE:T0:T1",
                        help="a window from the input step T0 to T1, EDGE being rise or fall; can be repeated")
    arguments = parser.parse_args(argv)

    names = [edge[0] for edge in arguments.edge]
    for name in names:
        if name not in DIRECTIONS:
            parser.error(f"edge {name!r} is neither rise nor fall")
    if len(set(names)) != len(names):
        parser.error("give each of rise and fall at most once")

    def measure():
        plot = read_plot(arguments.raw, "tran")
        time = plot.scale
        signal = plot.vector(arguments.signal)
        figures = []
        for name, start, stop in arguments.edge:
            try:
                edge = large_step(time, signal, start, stop, DIRECTIONS[name])
            except MeasurementError as error:
                raise MeasurementError(f"{name}: {error}") from None
            figures.append((f"slew_{name}_v_us", edge.slew * 1e-6))
            figures.append((f"overshoot_{name}_mv", edge.overshoot * 1e3))
        return figures

    return run_command(parser.prog, measure)


if __name__ == "__main__":
    sys.exit(main())
