"""Phase margin from a loop-gain AC run."""

import argparse
import sys

import numpy as np

from ibazero.rawfile import MeasurementError, read_plot, run_command


def loop_gain(output, injected):
    """Loop gain of a series voltage injection, T = -V(out)/V(in)."""
    output = np.asarray(output, dtype=complex)
    injected = np.asarray(injected, dtype=complex)
    if np.any(injected == 0):
        raise MeasurementError("the injected node is zero at some frequency, so T is undefined")
    return -output / injected


def phase_margin(frequency, gain):
    """Return the DC loop gain in dB, the unity-gain frequency in Hz and the phase margin in deg."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.size != gain.size:
        raise MeasurementError("the sweep needs at least two points of frequency and gain")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and rising")
    if np.any(gain == 0):
        raise MeasurementError("the loop gain is zero at some frequency")

    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.unwrap(np.angle(gain))

    # Check the loop sign and the ends of the sweep
    if np.cos(phase[0]) <= 0:
        raise MeasurementError(
            f"loop gain phase is {np.degrees(phase[0]):.1f} deg at {frequency[0]:g} Hz, "
            "so the loop is not negative feedback there (check the injection sign and --out/--in)"
        )
    if magnitude_db[0] <= 0:
        raise MeasurementError(
            f"loop gain is {magnitude_db[0]:.2f} dB at {frequency[0]:g} Hz, no 0 dB crossing"
        )
    if magnitude_db[-1] >= 0:
        raise MeasurementError(
            f"loop gain is still {magnitude_db[-1]:.2f} dB at {frequency[-1]:g} Hz, "
            "the sweep ends before the last 0 dB crossing"
        )

    # Interpolate the last 0 dB crossing in log frequency
    last = np.flatnonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))[-1]
    fraction = magnitude_db[last] / (magnitude_db[last] - magnitude_db[last + 1])
    log_frequency = np.log10(frequency)
    crossing = 10 ** (log_frequency[last] + fraction * (log_frequency[last + 1] - log_frequency[last]))
    crossing_phase = phase[last] + fraction * (phase[last + 1] - phase[last])

    return magnitude_db[0], crossing, 180.0 + np.degrees(crossing_phase)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m ibazero.phase_margin",
        description="Print DC loop gain, unity-gain frequency and phase margin of a loop-gain AC run.",
    )
    parser.add_argument("raw", help="ngspice raw file of an AC run")
    parser.add_argument("--out", required=True, help="output side of the injection source, for example v(vout)")
    parser.add_argument("--in", dest="injected", required=True,
                        help="feedback side of the injection source, for example v(vfb)")
    arguments = parser.parse_args(argv)

    def measure():
        plot = read_plot(arguments.raw, "ac")
        gain = loop_gain(plot.vector(arguments.out), plot.vector(arguments.injected))
        a0_db, ugf_hz, pm_deg = phase_margin(plot.scale, gain)
        return [("a0_db", a0_db), ("ugf_mhz", ugf_hz / 1e6), ("pm_deg", pm_deg)]

    return run_command(parser.prog, measure)


if __name__ == "__main__":
    sys.exit(main())
