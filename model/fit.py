"""Least-squares fits of the model's parameters to block simulations."""

import numpy as np


class FitError(ValueError):
    """A block record from which a parameter cannot be fitted."""


def load(path, columns):
    """wrdata table with a header line, checked for its columns and for numbers."""
    try:
        with open(path) as stream:
            names = stream.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: {error}") from None
    if names[1:] != list(columns) or data.shape[1] != len(names) or len(data) < 2:
        raise FitError(f"{path}: columns {names}, expected the scale and {list(columns)}")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: values that are not numbers")
    return data


def levenberg_marquardt(residual, start, lower, upper, iterations=200):
    """Bounded Levenberg-Marquardt on a residual vector, with a forward-difference Jacobian."""
    p = np.clip(np.asarray(start, float), lower, upper)
    r = residual(p)
    cost = r @ r
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((r.size, p.size))
        for k in range(p.size):
            step = 1e-6 * max(abs(p[k]), 1e-3)
            shifted = p.copy()
            shifted[k] += step
            jacobian[:, k] = (residual(shifted) - r) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        improved = False
        for _ in range(20):
            trial = np.clip(p - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12),
                                                gradient), lower, upper)
            r_trial = residual(trial)
            cost_trial = r_trial @ r_trial
            if np.isfinite(cost_trial) and cost_trial < cost:
                improved = cost - cost_trial > 1e-10 * cost
                p, r, cost = trial, r_trial, cost_trial
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
        if not improved:
            break
    return p, float(np.sqrt(cost / r.size))


# header segment

SEGMENT_NAMES = ("vth", "kp", "alpha", "kv", "lambda", "nvt")


def segment_current(p, vsg, vsd, width):
    """Drain current of the segment law, as va/segment.va computes it (vsd >= 0)."""
    vth, kp, alpha, kv, lam, nvt = p
    arg = np.clip((vsg - vth) / nvt, -200, 200)
    vov = np.where(arg > 40, vsg - vth, nvt * np.log1p(np.exp(arg)))
    vdsat = kv * vov + nvt
    idsat = kp * width * vov ** alpha * (1 + lam * vsd)
    x = vsd / vdsat
    return np.where(x < 1, idsat * x * (2 - x), idsat)


def fit_segment(vsg, vsd, current, width):
    """Segment law from the header's current against gate and drain voltage."""
    vsg, vsd, current = (np.asarray(a, float) for a in (vsg, vsd, current))
    if current.max() <= 0 or vsg.size < 20:
        raise FitError("segment record has no conducting points")
    floor = 0.01 * current.max()
    used = vsd > 0.02

    def residual(p):
        model = segment_current(p, vsg[used], vsd[used], width)
        return (model - current[used]) / (np.abs(current[used]) + floor)

    best = None
    for vth in np.arange(0.2, 1.3, 0.1):
        for alpha in (1.2, 1.6, 2.0):
            on = (vsg > vth + 0.3) & (vsd > 1.0)
            if not on.any():
                continue
            kp = np.median(current[on] / (width * (vsg[on] - vth) ** alpha))
            start = [vth, kp, alpha, 1.0, 0.05, 0.04]
            p, error = levenberg_marquardt(residual, start, [0.0, 1e-9, 1.0, 0.1, 0.0, 0.01],
                                           [1.5, 1.0, 2.0, 3.0, 1.0, 0.15])
            if best is None or error < best[1]:
                best = (p, error)
    if best is None:
        raise FitError("segment record never conducts")
    return dict(zip(SEGMENT_NAMES, best[0])), best[1]


def gate_capacitance(t, vgate, igate, width):
    """Gate capacitance per um from the charge that one full gate swing draws."""
    t, vgate, igate = (np.asarray(a, float) for a in (t, vgate, igate))
    swing = vgate.max() - vgate.min()
    if swing <= 0:
        raise FitError("gate never swings")
    falling = np.nonzero(np.diff(vgate) < -1e-6)[0]
    if falling.size == 0:
        raise FitError("gate never falls")
    start, stop = falling[0], falling[-1] + 2
    margin = int(0.5 * (stop - start))
    window = slice(max(start - margin, 0), min(stop + margin, t.size))
    charge = np.trapezoid(igate[window], t[window])
    return abs(charge) / (swing * width)


def source_share(t, vgate, igate, isource):
    """Part of the gate charge of one full gate fall that returns through the source."""
    t, vgate, igate, isource = (np.asarray(a, float) for a in (t, vgate, igate, isource))
    falling = np.nonzero(np.diff(vgate) < -1e-6)[0]
    if falling.size == 0:
        raise FitError("gate never falls")
    window = slice(falling[0], falling[-1] + 2)
    gate_charge = np.trapezoid(igate[window], t[window])
    source_charge = np.trapezoid(isource[window], t[window])
    if gate_charge == 0:
        raise FitError("gate draws no charge")
    return float(np.clip(-source_charge / gate_charge, 0.0, 1.0))


# detectors

def crossings(t, y, level):
    """Times and directions (+1 rising, -1 falling) at which y crosses level."""
    above = y > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - y[index]) / (y[index + 1] - y[index])
    times = t[index] + fraction * (t[index + 1] - t[index])
    return times, np.where(above[index + 1], 1, -1)


def fit_detector(t, vin, out, vdd):
    """Trip point, delay and hysteresis from output edges at several input slopes.

    The input at each output edge is trip + slope * delay, so a straight line through the
    edges of each direction gives the trip point as its intercept and the delay as its slope.
    """
    t, vin, out = (np.asarray(a, float) for a in (t, vin, out))
    times, directions = crossings(t, out, vdd / 2)
    slope_all = np.gradient(vin, t)
    result = {}
    for direction, name in ((1, "rise"), (-1, "fall")):
        edges = times[directions == direction]
        if edges.size < 2:
            raise FitError(f"detector output has {edges.size} {name} edges, needs 2 or more")
        # input level and slope over the delay before each edge
        level = np.interp(edges, t, vin)
        slope = np.array([np.mean(slope_all[(t > edge - 2e-9) & (t <= edge)]) for edge in edges])
        if np.any(direction * slope <= 0):
            raise FitError(f"detector {name} edge without an input moving that way")
        design = np.column_stack([np.ones_like(slope), slope])
        (trip, delay), *_ = np.linalg.lstsq(design, level, rcond=None)
        result[f"trip_{name}"] = float(trip)
        result[f"delay_{name}"] = float(delay)
    for name in ("rise", "fall"):
        if result[f"delay_{name}"] <= 0:
            raise FitError(f"detector {name} delay {result[f'delay_{name}']:.3g} s is not positive")
    result["hyst"] = result["trip_rise"] - result["trip_fall"]
    return result


# gate ramps

def simulate_ramp(t, start, goal, band_edge, slope_dead, slope, tau, falling):
    """Gate level of the ramp law from start towards goal on the time points t (from 0)."""
    v = np.empty((np.size(slope), t.size))
    level = np.full(np.size(slope), float(start))
    v[:, 0] = level
    for k in range(1, t.size):
        step = t[k] - t[k - 1]
        error = goal - level
        in_band = level < band_edge
        rate = slope * np.tanh(error / (slope * tau))
        rate = np.where(in_band, rate, -slope_dead if falling else slope_dead)
        level = level + rate * step
        if falling:
            level = np.maximum(level, goal)
        else:
            level = np.minimum(level, goal)
        v[:, k] = level
    return v


def fit_ramp(t, v, edge, stop, goal, band_edge):
    """Lag, dead-band slope and in-band slope and time constant of one gate edge.

    band_edge is the gate level below which the segment conducts. The lag runs from the
    control edge until the gate leaves its start by 10 mV.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    window = (t >= edge) & (t <= stop)
    tw, vw = t[window], v[window]
    if tw.size < 20:
        raise FitError("ramp window too short")
    start = vw[0]
    falling = goal < start
    sign = -1 if falling else 1
    moved = np.nonzero(sign * (vw - start) > 0.01)[0]
    if moved.size == 0:
        raise FitError("gate never leaves its level")
    t_move = tw[moved[0]]
    lag = t_move - edge

    # dead band, where the segment is off
    if falling:
        in_band = np.nonzero(vw < band_edge)[0]
        if in_band.size == 0:
            raise FitError("gate never reaches the conducting band")
        t_band = tw[in_band[0]]
        slope_dead = (start - 0.01 - band_edge) / max(t_band - t_move, 1e-12)
        fit_from = in_band[0]
    else:
        above = np.nonzero(vw > band_edge)[0]
        t_band = tw[above[0]] if above.size else tw[-1]
        reach = min(band_edge + 0.5 * (goal - band_edge), goal - 0.02)
        top = np.nonzero(vw > reach)[0]
        slope_dead = (reach - band_edge) / max(tw[top[0]] - t_band, 1e-12) if (top.size and above.size) \
            else (vw[-1] - band_edge) / max(tw[-1] - t_band, 1e-12)
        fit_from = moved[0]

    # in-band slope and time constant, on a log grid
    seg_t = tw[fit_from:] - tw[fit_from]
    seg_v = vw[fit_from:]
    if not falling:
        keep = seg_v <= band_edge
        cut = np.argmin(keep) if not keep.all() else keep.size
        seg_t, seg_v = seg_t[:max(cut, 10)], seg_v[:max(cut, 10)]
    stride = max(1, seg_t.size // 400)
    seg_t, seg_v = seg_t[::stride], seg_v[::stride]
    span = abs(goal - seg_v[0]) + 1e-3
    duration = max(seg_t[-1], 1e-10)
    slopes = np.geomspace(0.05 * span / duration, 50 * span / duration, 60)
    taus = np.geomspace(duration / 200, duration * 20, 60)
    grid_slope, grid_tau = (a.ravel() for a in np.meshgrid(slopes, taus))
    # Past slope * tau = 4 * span the tanh is straight over the whole swing, so such pairs are one
    # exponential; dropping them keeps the law well conditioned at the operating point.
    kept = grid_slope * grid_tau <= 4 * span
    grid_slope, grid_tau = grid_slope[kept], grid_tau[kept]
    edge_level = band_edge if falling else np.inf
    waves = simulate_ramp(seg_t, seg_v[0], goal, edge_level if falling else np.inf,
                          slope_dead, grid_slope, grid_tau, falling)
    errors = np.sqrt(np.mean((waves - seg_v) ** 2, axis=1))
    best = int(np.argmin(errors))
    return {"lag": float(lag), "slope_dead": float(abs(slope_dead)),
            "slope": float(grid_slope[best]), "tau": float(grid_tau[best])}, float(errors[best])


# bias

def fit_first_order(since, share, rising):
    """Time constant of the first-order step from the edge that best follows a share between 0 and 1."""
    since, share = np.asarray(since, float), np.asarray(share, float)
    if since.size < 20 or since[-1] <= 0:
        raise FitError("too few points after the edge")
    constants = np.geomspace(0.02e-9, 2 * since[-1], 400)
    steps = np.exp(-since[None, :] / constants[:, None])
    if rising:
        steps = 1 - steps
    errors = np.mean((steps - share[None, :]) ** 2, axis=1)
    return float(constants[np.argmin(errors)])


def fit_start_shape(since, excess, count=16, spacing=0.25e-9):
    """Amplitudes of Gaussians spaced evenly from the wake, fitted to the start transient by least squares."""
    since, excess = np.asarray(since, float), np.asarray(excess, float)
    if since.size < 2 * count:
        raise FitError("too few points in the start transient")
    centres = spacing * np.arange(count)
    design = np.exp(-(((since[:, None] - centres[None, :]) / spacing) ** 2))
    amplitudes, *_ = np.linalg.lstsq(design, excess, rcond=None)
    return [float(a) for a in amplitudes]


# domain

def fit_domain_charge(v, rate, current):
    """Capacitance c0 + c1 v and the remaining current, from ramps at several rates.

    At each rail voltage the current is C(v) * rate + i(v); C and i are fitted together.
    """
    v, rate, current = (np.asarray(a, float) for a in (v, rate, current))
    design = np.column_stack([rate, rate * v, np.ones_like(v), v, v * v, v ** 3])
    coefficients, *_ = np.linalg.lstsq(design, current, rcond=None)
    c0, c1 = coefficients[:2]
    if c0 <= 0:
        raise FitError(f"domain capacitance {c0:.3g} F is not positive")
    static = current - rate * (c0 + c1 * v)
    return float(c0), float(c1), static


def fit_domain_static(v, static, clock_share):
    """Leakage, the window current and the idle clocked current against the rail.

    clock_share(v, vclk) is the idle clock current's shape for unit charge per edge.
    """
    v, static = np.asarray(v, float), np.asarray(static, float)
    best = None
    for vmeta in np.arange(0.2, v.max(), 0.05):
        for wmeta in (0.05, 0.1, 0.2, 0.3):
            for vclk in np.arange(0.2, v.max(), 0.1):
                design = np.column_stack([v, np.exp(-((v - vmeta) / wmeta) ** 2), clock_share(v, vclk)])
                amplitudes, *_ = np.linalg.lstsq(design, static, rcond=None)
                amplitudes = np.maximum(amplitudes, 0)
                error = np.sqrt(np.mean((design @ amplitudes - static) ** 2))
                if best is None or error < best[0]:
                    best = (error, vmeta, wmeta, vclk, amplitudes)
    error, vmeta, wmeta, vclk, (gleak, imeta, qidle) = best
    return {"gleak": float(gleak), "imeta": float(imeta), "vmeta": float(vmeta), "wmeta": float(wmeta),
            "vclk": float(vclk), "qidle": float(qidle)}, float(error)
