"""Phase margin from a small-step response."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares, minimize_scalar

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


def overshoot_from_zeta(zeta):
    if zeta >= 1:
        return 0.0
    return float(np.exp(-np.pi * zeta / np.sqrt(1 - zeta**2)))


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
class Ring:
    """Decaying pair exp(-zeta wn t) (cosine cos(wd t) + sine sin(wd t) wn / wd), t from origin."""

    natural: float
    zeta: float
    cosine: float
    sine: float
    origin: float

    def __call__(self, time):
        first, second = ring_columns(time - self.origin, self.natural, self.zeta)
        return self.cosine * first + self.sine * second


@dataclass
class SmallStep:
    pm_deg: float
    overshoot: float
    is_bound: bool
    zeta: float
    fast_share: float
    tail: Tail
    ring: Ring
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


def ring_columns(time, natural, zeta):
    """Cosine and sine terms of a decaying pair, kept finite up to critical damping."""
    decay = np.exp(-zeta * natural * time)
    phase = natural * np.sqrt(max(1 - zeta**2, 0.0)) * time
    return decay * np.cos(phase), decay * natural * time * np.sinc(phase / np.pi)


def unpack(parameters):
    """Natural frequency, damping and tail time constant, the tail never faster than the ring's decay."""
    natural, zeta = np.exp(parameters[0]), parameters[1]
    return natural, zeta, (1 + np.exp(parameters[2])) / (zeta * natural)


def joint_basis(time, parameters):
    natural, zeta, tau = unpack(parameters)
    cosine, sine = ring_columns(time, natural, zeta)
    return np.column_stack((np.ones_like(time), -np.exp(-time / tau), cosine, sine))


def fit_ring_and_tail(elapsed, response, weights, scale):
    """Least-squares fit of a second-order ring plus one slow exponential, with time from elapsed[0]."""
    origin = elapsed[0]
    time = elapsed - origin
    root = np.sqrt(weights / np.sum(weights))

    # Solve the linear part for given poles
    def solve(parameters):
        basis = joint_basis(time, parameters)
        coefficients, *_ = np.linalg.lstsq(basis * root[:, None], response * root, rcond=None)
        return basis, coefficients

    def residual(parameters):
        basis, coefficients = solve(parameters)
        return (basis @ coefficients - response) * root

    # Scan a coarse grid of poles, then refine the best few
    grid = [(np.log(factor / scale), zeta, np.log(ratio - 1))
            for factor in np.geomspace(0.25, 16, 13)
            for zeta in (0.15, 0.3, 0.45, 0.6, 0.75, 0.9)
            for ratio in (1.3, 2, 4, 10, 40)]
    costs = [np.sum(residual(parameters) ** 2) for parameters in grid]
    lower = (np.log(0.05 / scale), 0.01, -6)
    upper = (np.log(100 / scale), 1.0, 9)
    best = None
    for index in np.argsort(costs)[:4]:
        fit = least_squares(residual, grid[index], bounds=(lower, upper), x_scale=(1, 0.1, 1),
                            xtol=1e-10, ftol=1e-12, gtol=1e-12, max_nfev=500)
        if best is None or fit.cost < best.cost:
            best = fit

    natural, zeta, tau = unpack(best.x)
    basis, (final, amplitude, cosine, sine) = solve(best.x)
    ring = Ring(natural, zeta, cosine, sine, origin)
    tail = Tail(final, amplitude, tau, origin)
    misfit = float(np.max(np.abs(basis @ (final, amplitude, cosine, sine) - response)))
    return ring, tail, misfit


def small_step(time, signal, start, stop, resolution=1e-4, min_step=1e-6, ring_floor=1e-5, max_noise=2e-3,
               max_misfit=0.1, monotonic_floor=1e-3):
    """Phase margin from the ring of a small step, fitted together with its slow tail."""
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

    # Start the fit once the response has been past half the step for as long as it took to get
    # there, because the input edge and the poles beyond the ring distort the first part
    half_time = elapsed[np.argmax(response >= 0.5)]
    fit_start = 2 * half_time
    if fit_start > 0.5 * span:
        raise MeasurementError(
            f"the response reaches half the step only {half_time:g} s after the start, "
            f"so the {span:g} s window is too short to fit its ring"
        )

    # Fit the ring and the slow tail together
    region = elapsed >= fit_start
    ring, tail, misfit = fit_ring_and_tail(elapsed[region], response[region], weights[region], half_time)
    remaining = float(np.max(np.abs(response[region] - tail.final)))
    if misfit > max_misfit * remaining:
        raise MeasurementError(
            f"a ring over one slow tail leaves {100 * misfit:.2g}% of the step unexplained after "
            f"{fit_start:g} s, where {100 * remaining:.2g}% was left to settle"
        )

    # Give the bound where the fitted ring does not overshoot
    fast_share = float(tail(np.array([0.0]))[0])
    ring_size = float(np.max(np.abs(ring(elapsed[region]))))
    overshoot = overshoot_from_zeta(ring.zeta)
    if ring_size <= threshold or overshoot <= resolution:
        return SmallStep(BOUND_DEG, 0.0, True, 1.0, fast_share, tail, ring, fit_start)
    if fast_share < 0.1:
        # Give the bound where the response never falls back, because a ring and a tail that
        # both approach from one side cannot be told apart and the fit then splits them at random
        fall_back = float(np.max(np.maximum.accumulate(response) - response))
        beyond = float(np.max(response) - 1)
        if max(fall_back, beyond) <= max(resolution, monotonic_floor):
            return SmallStep(BOUND_DEG, 0.0, True, 1.0, fast_share, tail, ring, fit_start)
        raise MeasurementError(
            f"the fast part is {100 * fast_share:.1f}% of the step, too little to read its ring"
        )
    return SmallStep(phase_margin_from_zeta(ring.zeta), overshoot, False, ring.zeta, fast_share, tail, ring,
                     fit_start)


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
