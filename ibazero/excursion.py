"""Band excursion and reversal of a hand-off."""

import argparse
import sys

import numpy as np

from ibazero.rawfile import MeasurementError, parse_number, read_plot, run_command
from ibazero.settling import clip_window

DIRECTIONS = {"rise": 1.0, "fall": -1.0}


def direction_of(held, target, resolution=1e-6):
    """+1 for a hand-off that must rise from the held level to the target, -1 for a falling one."""
    if abs(target - held) < resolution:
        raise MeasurementError(
            f"held level {held:.6g} V equals the target {target:.6g} V, so the hand-off has no direction"
        )
    return 1.0 if target > held else -1.0


def band_excursion(signal, held, target):
    """Largest distance outside [min(held, target), max(held, target)], in V, never below 0."""
    low, high = min(held, target), max(held, target)
    beyond = np.maximum(signal - high, low - signal)
    return max(float(np.max(beyond)), 0.0)


def reversal(signal, direction):
    """Largest turn back against the direction: below the running maximum, or above the running minimum."""
    if direction not in (1.0, -1.0):
        raise ValueError(f"direction must be 1 or -1, not {direction}")
    forward = direction * np.asarray(signal, dtype=float)
    return float(np.max(np.maximum.accumulate(forward) - forward))


def first_arrival(signal, target, band):
    """Index of the first sample within band of target."""
    inside = np.abs(signal - target) <= band
    if not np.any(inside):
        closest = float(np.min(np.abs(signal - target)))
        raise MeasurementError(
            f"never within {1e3 * band:.4g} mV of {target:.6g} V, at best {1e3 * closest:.4g} mV away"
        )
    return int(np.argmax(inside))


def measure_window(time, signal, start, stop, target, direction=None, arrival_band=None):
    """Band excursion and reversal in V from start to stop, or to the first arrival within arrival_band."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    window_time, window_signal = clip_window(time, signal, start, stop)
    held = window_signal[0]
    if direction is None:
        direction = direction_of(held, target)

    # Cut the window at the first arrival
    if arrival_band is not None:
        try:
            last = first_arrival(window_signal, target, arrival_band)
        except MeasurementError as error:
            raise MeasurementError(f"from {start:g} s to {stop:g} s, {error}") from None
        window_signal = window_signal[:last + 1]

    return band_excursion(window_signal, held, target), reversal(window_signal, direction)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m ibazero.excursion",
        description="Print, in mV, how far a signal leaves the band between its level at the start and a "
                    "target, and how far it turns back, in a transient raw file.",
    )
    parser.add_argument("raw", help="ngspice raw file of a transient run")
    parser.add_argument("--signal", required=True, help="vector name, for example v(vout)")
    parser.add_argument("--start", required=True, type=parse_number, help="start in s, where the held level is taken")
    parser.add_argument("--stop", type=parse_number, help="stop in s (default: the end of the run)")
    parser.add_argument("--target", required=True, type=parse_number, help="level the signal moves to, in V")
    parser.add_argument("--direction", choices=sorted(DIRECTIONS),
                        help="direction of the move (default: from the held level toward the target)")
    parser.add_argument("--until-within", type=float, metavar="FRACTION",
                        help="end the window where the signal first comes within FRACTION x target of the target")
    parser.add_argument("--band", metavar="NAME", help="print the band excursion under NAME")
    parser.add_argument("--reversal", metavar="NAME", help="print the largest reversal under NAME")
    arguments = parser.parse_args(argv)

    if not arguments.band and not arguments.reversal:
        parser.error("give --band, --reversal or both")
    if arguments.band and arguments.band == arguments.reversal:
        parser.error("band and reversal names must differ")
    if arguments.until_within is not None and not arguments.until_within > 0:
        parser.error("--until-within must be positive")

    def measure():
        plot = read_plot(arguments.raw, "tran")
        time = plot.scale
        signal = plot.vector(arguments.signal)
        stop = time[-1] if arguments.stop is None else arguments.stop
        if arguments.start >= time[-1]:
            raise MeasurementError(f"start {arguments.start:g} s lies outside the run, which ends at {time[-1]:g} s")
        direction = DIRECTIONS.get(arguments.direction)
        band = None if arguments.until_within is None else arguments.until_within * abs(arguments.target)
        excursion, turn = measure_window(time, signal, arguments.start, stop, arguments.target, direction, band)
        figures = []
        if arguments.band:
            figures.append((arguments.band, excursion * 1e3))
        if arguments.reversal:
            figures.append((arguments.reversal, turn * 1e3))
        return figures

    return run_command(parser.prog, measure)


if __name__ == "__main__":
    sys.exit(main())
