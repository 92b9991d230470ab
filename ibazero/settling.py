"""Settling time of a transient step."""

import argparse
import sys

import numpy as np

from ibazero.rawfile import MeasurementError, parse_number, parse_window, read_plot, run_command

UNITS = {"ns": 1e-9, "us": 1e-6}


def clip_window(time, signal, start, stop, need_samples=True):
    """Return the samples within [start, stop], with values interpolated at both ends."""
    if not stop > start:
        raise MeasurementError(f"window {start:g} s to {stop:g} s is empty")

    # Allow for rounding of the last time point against the stop time
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasurementError(
            f"window {start:g} s to {stop:g} s lies outside the simulated "
            f"{time[0]:g} s to {time[-1]:g} s"
        )
    start = max(start, time[0])
    stop = min(stop, time[-1])

    inside = (time > start) & (time < stop)
    if need_samples and not np.any((time >= start) & (time <= stop)):
        raise MeasurementError(f"window {start:g} s to {stop:g} s holds no samples")
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_signal = np.concatenate(
        ([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)])
    )
    return window_time, window_signal


def window_mean(time, signal):
    """Time-weighted mean, so that the simulator's dense steps carry no extra weight."""
    return np.trapezoid(signal, time) / (time[-1] - time[0])


def settling_time(time, signal, start, stop, band_rel=1e-3, band_abs=None, final=None):
    """Time from start until the signal last enters its band around the final value, in s."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    window_time, window_signal = clip_window(time, signal, start, stop)
    initial = window_signal[0]

    # Find the final value and the band
    if final is None:
        tail_start = stop - 0.05 * (stop - start)
        final = window_mean(*clip_window(time, signal, tail_start, stop, need_samples=False))
    if band_abs is not None:
        band = band_abs
    else:
        band = band_rel * abs(final - initial)
    if not band > 0:
        raise MeasurementError(
            f"band is {band:g} V, the window {start:g} s to {stop:g} s holds no step "
            "(initial and final value are equal)"
        )

    error = window_signal - final
    outside = np.abs(error) > band
    if not np.any(outside):
        return 0.0
    if outside[-1]:
        raise MeasurementError(
            f"not settled at {stop:g} s, still {error[-1]:+.4g} V from the final value "
            f"{final:.6g} V with a band of {band:.3g} V"
        )

    # Interpolate the last entry into the band, on whichever edge it was
    last = np.flatnonzero(outside)[-1]
    edge = band if error[last] > 0 else -band
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    entry = window_time[last] + fraction * (window_time[last + 1] - window_time[last])
    return entry - start


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m ibazero.settling",
        description="Print the settling time of a signal in a transient raw file.",
    )
    parser.add_argument("raw", help="ngspice raw file of a transient run")
    parser.add_argument("--signal", required=True, help="vector name, for example v(vout)")
    parser.add_argument("--name", help="figure name of the window given by --start and --stop")
    parser.add_argument("--start", type=parse_number, help="window start T0 in s")
    parser.add_argument("--stop", type=parse_number,
                        help="window stop T1 in s (default: the end of the run)")
    parser.add_argument("--window", action="append", default=[], type=parse_window,
                        metavar="NAME:T0:T1", help="a named window, can be repeated")
    band = parser.add_mutually_exclusive_group()
    band.add_argument("--band-rel", type=float, default=1e-3,
                      help="band as a fraction of the step (default 0.001)")
    band.add_argument("--band-abs", type=parse_number, help="band in V")
    parser.add_argument("--final", type=parse_number, help="final value in V instead of the late mean")
    parser.add_argument("--unit", choices=sorted(UNITS), default="ns")
    parser.add_argument("--worst", metavar="NAME", help="also print the longest of the windows' times under NAME")
    arguments = parser.parse_args(argv)

    # Collect the windows of both forms
    single = (arguments.name, arguments.start, arguments.stop)
    windows = list(arguments.window)
    if any(value is not None for value in single):
        if arguments.name is None or arguments.start is None:
            parser.error("--name and --start go together, with --stop optional")
        windows.insert(0, single)
    if not windows:
        parser.error("give --name and --start, or at least one --window")
    names = [window[0] for window in windows]
    if arguments.worst:
        names.append(arguments.worst)
    if len(set(names)) != len(names):
        parser.error("window and worst names must differ")

    def measure():
        plot = read_plot(arguments.raw, "tran")
        time = plot.scale
        signal = plot.vector(arguments.signal)
        figures = []
        for name, start, stop in windows:
            if stop is None:
                stop = time[-1]
            try:
                seconds = settling_time(time, signal, start, stop, arguments.band_rel,
                                        arguments.band_abs, arguments.final)
            except MeasurementError as error:
                raise MeasurementError(f"{name}: {error}") from None
            figures.append((name, seconds / UNITS[arguments.unit]))
        if arguments.worst:
            figures.append((arguments.worst, max(value for _, value in figures)))
        return figures

    return run_command(parser.prog, measure)


if __name__ == "__main__":
    sys.exit(main())
