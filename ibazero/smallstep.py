"""Phase margin from a small-step response."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize_scalar

from ibazero.rawfile import MeasurementError, parse_number, read_plot, run_command
from ibazero.settling import clip_window, window_mean


def phase_margin_from_zeta(zeta):
    """Phase margin in deg of the two-pole loop whose closed loop has damping zeta."""
    return np.degrees(np.arctan(2 * zeta / np.sqrt(np.sqrt(1 + 4 * zeta**4) - 2 * zeta**2)))


def zeta_from_overshoot(overshoot):
    """Damping of the second-order step response that overshoots by this fraction."""
    if not 0 < overshoot < 1:
        raise MeasurementError(f"overshoot {overshoot:.4g} has no second-order damping")
    logarithm = np.log(overshoot)
    return -logarithm / np.sqrt(np.pi**2 + logarithm**2)


BOUND_DEG = phase_margin_from_zeta(1.0)


@dataclass
class Tail:
    """Slow exponential toward the final value, final - amplitude exp(-(t - origin)/tau)."""

    final: float
    amplitude: float
    tau: float
    origin: float

    def __call__(self, time):
        if self.amplitude == 0:
            return np.full_like(time, self.final)
        return self.final - self.amplitude * np.exp(-(time - self.origin) / self.tau)


@dataclass
class SmallStep:
    pm_deg: float
    overshoot: float
    is_bound: bool
    zeta: float
    fast_share: float
    tail: Tail
    fit_start: float


def fit_tails(time, signal, weights, tau_min, tau_max):
    """Least-squares fits of an exponential Tail and of a constant Tail to the same samples."""
    origin = time[0]
    root = np.sqrt(weights)
    constant = Tail(np.sum(weights * signal) / np.sum(weights), 0.0, np.inf, origin)

    # Solve the linear part for a given tau
    def solve(log_tau):
        basis = np.column_stack((np.ones_like(time), -np.exp(-(time - origin) / np.exp(log_tau))))
        coefficients, *_ = np.linalg.lstsq(basis * root[:, None], signal * root, rcond=None)
        rss = np.sum(weights * (basis @ coefficients - signal) ** 2)
        return rss, coefficients

    # Scan tau on a log grid, then refine around the best point
    grid = np.linspace(np.log(tau_min), np.log(tau_max), 121)
    scores = [solve(log_tau)[0] for log_tau in grid]
    best = int(np.argmin(scores))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    refined = minimize_scalar(lambda log_tau: solve(log_tau)[0], bounds=(low, high), method="bounded",
                              options={"xatol": 1e-4})
    _, (final, amplitude) = solve(refined.x)
    return Tail(final, amplitude, float(np.exp(refined.x)), origin), constant


def weighted_rms(values, weights):
    return np.sqrt(np.sum(weights * values**2) / np.sum(weights))


def trapezoid_weights(time):
    spacing = np.diff(time)
    weights = np.zeros_like(time)
    weights[:-1] += spacing / 2
    weights[1:] += spacing / 2
    return weights


def peak(time, values):
    """Largest value, refined by a parabola through the highest sample and its neighbours."""
    top = int(np.argmax(values))
    if top == 0 or top == values.size - 1:
        return values[top]
    t0, t1, t2 = time[top - 1:top + 2]
    v0, v1, v2 = values[top - 1:top + 2]
    curvature = ((v2 - v1) / (t2 - t1) - (v1 - v0) / (t1 - t0)) / (t2 - t0) * 2
    if curvature >= 0:
        return v1
    slope = (v1 - v0) / (t1 - t0) + curvature / 2 * (t1 - t0)
    vertex = t1 - slope / curvature
    vertex = min(max(vertex, t0), t2)
    return v1 + slope * (vertex - t1) + curvature / 2 * (vertex - t1) ** 2


def fit_after_ring(elapsed, response, weights, tau_range, threshold):
    """Fit the tail from the earliest start after which nothing but noise is left over."""
    span = elapsed[-1]
    for fit_start in np.linspace(0, 0.5 * span, 101):
        region = elapsed >= fit_start
        exponential, constant = fit_tails(elapsed[region], response[region], weights[region], *tau_range)

        # Distrust an exponential that hides in the noise at the fit start or explodes before it,
        # because a fast one fitted to the last of the ring extrapolates to nonsense at the step
        candidates = [constant]
        with np.errstate(over="ignore"):
            step_share = exponential.final - exponential(np.array([0.0]))[0]
        if abs(exponential.amplitude) >= 20 * threshold and abs(step_share) <= 2:
            candidates.insert(0, exponential)

        for tail in candidates:
            if np.max(np.abs(response[region] - tail(elapsed[region]))) <= threshold:
                return tail, fit_start
    raise MeasurementError(f"the ring has not died {0.5 * span:g} s after the step, so the tail cannot be fitted")


def small_step(time, signal, start, stop, resolution=1e-4, min_step=1e-6, ring_floor=1e-5, max_noise=2e-3):
    """Phase margin from the ring of a small step, measured over its fitted slow tail."""
    window_time, window_signal = clip_window(np.asarray(time, dtype=float),
                                             np.asarray(signal, dtype=float), start, stop)
    span = stop - start
    elapsed = window_time - start

    # Normalize to a unit step
    initial = window_signal[0]
    late = window_mean(*clip_window(window_time, window_signal, stop - 0.05 * span, stop, need_samples=False))
    step = late - initial

    # Reject a window without a step
    excursion = np.ptp(window_signal)
    if abs(step) < min_step or abs(step) < 0.2 * excursion:
        raise MeasurementError(
            f"window {start:g} s to {stop:g} s holds no step ({step:+.3g} V from start to end, "
            f"{excursion:.3g} V peak to peak)"
        )
    response = (window_signal - initial) / step
    weights = trapezoid_weights(elapsed)

    # Estimate the noise from tail fits on the second half
    tau_range = (span / 2000, 20 * span)
    second_half = elapsed >= 0.5 * span
    last_quarter = elapsed >= 0.75 * span
    noise = min(
        weighted_rms(response[last_quarter] - tail(elapsed[last_quarter]), weights[last_quarter])
        for tail in fit_tails(elapsed[second_half], response[second_half], weights[second_half], *tau_range)
    )
    if noise > max_noise:
        raise MeasurementError(
            f"the last quarter of the window still moves by {100 * noise:.2g}% of the step around its tail, "
            "so the ring has not died or the signal is too noisy"
        )
    threshold = max(ring_floor, resolution, 5 * noise)

    # Fit the tail after the ring
    tail, fit_start = fit_after_ring(elapsed, response, weights, tau_range, threshold)
    residual = response - tail(elapsed)

    # Take the ring's overshoot over the tail
    fast_share = float(tail(np.array([0.0]))[0])
    floor = max(resolution, 5 * noise)

    # Search for the peak only once the response has been below the tail, because an input edge
    # delays the response and leaves it above the extrapolated tail right at the step
    below = np.flatnonzero(residual < -floor)
    ring_peak = peak(elapsed[below[0]:], residual[below[0]:]) if below.size else 0.0
    if ring_peak <= floor:
        return SmallStep(BOUND_DEG, 0.0, True, 1.0, fast_share, tail, fit_start)
    if fast_share < 0.1:
        raise MeasurementError(
            f"the fast part is {100 * fast_share:.1f}% of the step, too little to read its ring"
        )
    overshoot = ring_peak / fast_share
    zeta = zeta_from_overshoot(overshoot)
    return SmallStep(phase_margin_from_zeta(zeta), overshoot, False, zeta, fast_share, tail, fit_start)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m ibazero.smallstep",
        description="Print the phase margin read from the ring of a small step.",
    )
    parser.add_argument("raw", help="ngspice raw file of a transient run")
    parser.add_argument("--signal", required=True, help="vector name, for example v(vout)")
    parser.add_argument("--start", required=True, type=parse_number, help="time of the step T0 in s")
    parser.add_argument("--stop", required=True, type=parse_number, help="end of the window T1 in s")
    parser.add_argument("--resolution", type=float, default=1e-4,
                        help="smallest overshoot read, as a fraction of the step (default 1e-4)")
    arguments = parser.parse_args(argv)

    def measure():
        plot = read_plot(arguments.raw, "tran")
        result = small_step(plot.scale, plot.vector(arguments.signal), arguments.start, arguments.stop,
                            arguments.resolution)
        return [("pm_deg", result.pm_deg), ("overshoot_pct", 100 * result.overshoot),
                ("pm_is_bound", int(result.is_bound))]

    return run_command(parser.prog, measure)


if __name__ == "__main__":
    sys.exit(main())
