"""Least-squares fits of the channel's block simulations for the behavioural model."""

import numpy

from kiesipm.measure import _arrays, _increasing


def levenberg_marquardt(residuals, start, iterations=200, tolerance=1e-10):
    """Parameters, all positive, that minimise the sum of squared residuals; fitted in log space."""
    start = numpy.asarray(start, dtype=float)
    if not numpy.all(numpy.isfinite(start) & (start > 0)):
        raise ValueError("start values must be positive and finite")
    logs = numpy.log(start)

    def evaluate(point):
        with numpy.errstate(all="ignore"):
            values = numpy.asarray(residuals(numpy.exp(point)), dtype=float)
        return values, (values @ values if numpy.all(numpy.isfinite(values)) else numpy.inf)

    current, cost = evaluate(logs)
    if not numpy.isfinite(cost):
        raise ValueError("non-finite residual at the start")
    damping = 1e-3
    for _ in range(iterations):
        jacobian = numpy.empty((len(current), len(logs)))
        for index in range(len(logs)):
            step = numpy.zeros_like(logs)
            step[index] = 1e-6
            jacobian[:, index] = (evaluate(logs + step)[0] - current) / 1e-6
        if not numpy.all(numpy.isfinite(jacobian)):
            break
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ current
        while True:
            change = numpy.linalg.solve(normal + damping * numpy.diag(numpy.diag(normal) + 1e-12), -gradient)
            change = numpy.clip(change, -2.0, 2.0)
            trial, trial_cost = evaluate(logs + change)
            if trial_cost < cost:
                break
            damping *= 10
            if damping > 1e12:
                return numpy.exp(logs), cost
        improvement = cost - trial_cost
        logs, current, cost = logs + change, trial, trial_cost
        damping = max(damping / 10, 1e-12)
        if improvement <= tolerance * max(cost, 1e-30) and numpy.max(numpy.abs(change)) < 1e-8:
            break
    return numpy.exp(logs), cost


def _complex_fit(freq, real, imag, low, high, response, starts, relative):
    freq, real, imag = _arrays(freq, real, imag, least=4)
    _increasing(freq)
    inside = (freq >= low) & (freq <= high)
    if inside.sum() < len(starts[0]) + 2:
        raise ValueError("too few points in the fitted band")
    omega = 2j * numpy.pi * freq[inside]
    data = real[inside] + 1j * imag[inside]
    if numpy.any(data == 0):
        raise ValueError("zero response in the fitted band")

    # Errors relative to each point, or to the largest response where only the band matters.
    scale = numpy.abs(data) if relative else numpy.max(numpy.abs(data))

    def error(params):
        return (response(omega, *params) - data) / scale

    def residuals(params):
        values = error(params)
        return numpy.concatenate([values.real, values.imag])

    # Poles enter the responses symmetrically, so a search can stall where two are equal or run
    # one of them to zero; it starts from several places, and a vanished parameter is no fit.
    best = None
    for start in starts:
        params, cost = levenberg_marquardt(residuals, start)
        if numpy.all(params > 1e-6 * numpy.asarray(start)) and (best is None or cost < best[1]):
            best = params, cost
    if best is None:
        raise ValueError("no start gave a fit with every parameter in range")
    return best[0], float(numpy.max(numpy.abs(error(best[0]))))


def impedance(s, r_in, l_loop, l_series):
    return r_in * s * l_loop / (r_in + s * l_loop) + s * l_series


def timing(s, gain, tau1, tau2):
    return gain / ((1 + s * tau1) * (1 + s * tau2))


def energy(s, gain, tau_e, tau_m, tau_ac):
    return gain * s * tau_ac / ((1 + s * tau_ac) * (1 + s * tau_e) * (1 + s * tau_m))


def fit_impedance(freq, real, imag, low=300e3, high=50e6):
    """r_in, l_loop and l_series of the input impedance, and the worst error relative to each point."""
    magnitude = numpy.hypot(real, imag)
    plateau = float(numpy.max(magnitude[(numpy.asarray(freq) >= low) & (numpy.asarray(freq) <= high)]))
    start = [plateau, plateau / (2 * numpy.pi * low), 1e-9]
    return _complex_fit(freq, real, imag, low, high, impedance, [start], True)


def fit_timing(freq, real, imag, low=1e6, high=50e6):
    """Gain and two poles of the timing transimpedance, and the worst error relative to its gain."""
    gain = float(numpy.hypot(real, imag)[numpy.searchsorted(freq, low)])
    starts = [[gain, 10e-9, 3e-9], [gain, 30e-9, 1e-9]]
    return _complex_fit(freq, real, imag, low, high, timing, starts, False)


def fit_energy(freq, real, imag, low=10e3, high=20e6):
    """Gain, shaping, bandwidth and coupling time constants of the energy transimpedance, and the
    worst error relative to its largest value."""
    gain = float(numpy.max(numpy.hypot(real, imag)))
    starts = [[gain, tau_e, tau_m, 1.5e-6] for tau_e in (50e-9, 10e-9) for tau_m in (3e-9, 1e-9)]
    return _complex_fit(freq, real, imag, low, high, energy, starts, False)


def fit_clip(current, rise):
    """Gain, swing and knee of rise = g i / (1 + |g i / swing|^knee)^(1/knee), from a DC sweep."""
    current, rise = _arrays(current, rise, least=6)
    _increasing(current)
    if current[0] != 0 or rise[0] != 0:
        raise ValueError("the sweep must start at zero")
    gain = (rise[1] - rise[0]) / (current[1] - current[0])
    if gain <= 0:
        raise ValueError("the transfer does not rise")
    swing = float(numpy.max(rise))

    def residuals(params):
        swing, knee = params
        linear = gain * current
        return (linear / (1 + numpy.abs(linear / swing) ** knee) ** (1 / knee) - rise) / swing

    # The knee is held between 1 and 30: a sharper one adds nothing below the swing and only
    # slows the model's Newton steps at the clip.
    (swing, knee), _ = levenberg_marquardt(residuals, [swing, 8.0])
    return float(gain), float(swing), float(min(max(knee, 1.0), 30.0))
