"""Parameters of the channel model, fitted to block runs."""

import numpy as np

from measure.waves import MeasureError

MODEL_STEP = 5e-9

# charge paths of the CSA and pole-zero network; the slower ones make the late share
PATH_TAUS = (10e-9, 25e-9, 60e-9, 200e-9, 1e-6, 3e-6, 8e-6)
LATE_FROM = 1e-6
PATH_RIDGE = 1e-6
PATH_WORST_ERROR = 0.03
PATH_TAIL_ERROR = 0.002
TAIL_FROM = 200e-9


def _finite(*arrays):
    for array in arrays:
        if array.size < 2 or not np.all(np.isfinite(array)):
            raise MeasureError("a trace is empty or holds a value that is not a number")


def pulse_shape(time, start):
    """The bench's charge pulse (5 ns edges, 5 ns flat) as a share of its charge per second."""
    since = np.asarray(time) - start
    height = 1 / 10e-9
    shape = np.where((since >= 0) & (since < 5e-9), height * since / 5e-9, 0.0)
    shape = np.where((since >= 5e-9) & (since < 10e-9), height, shape)
    return np.where((since >= 10e-9) & (since <= 15e-9), height * (15e-9 - since) / 5e-9, shape)


def path_charge(tau, time):
    """Charge that one first-order path has passed by each time, for a unit pulse at zero.

    It steps exactly as the model does, so that the fit and the model agree on the first
    nanoseconds.
    """
    steps = int(np.ceil(np.max(time) / MODEL_STEP)) + 2
    grid = np.arange(steps) * MODEL_STEP
    drive = pulse_shape(grid, 0.0)
    gain = 1 - np.exp(-MODEL_STEP / tau)
    current = np.zeros(steps)
    level = 0.0
    for k in range(steps):
        level += (drive[k] - level) * gain
        current[k] = level
    charge = np.concatenate(([0.0], np.cumsum(current[:-1]) * MODEL_STEP))
    return np.interp(time, grid, charge)


def charge_paths(time, current, start, charge, taus=PATH_TAUS, end=None):
    """Split the current that one pulse sends into vg among first-order paths.

    current is what the CSA's pole-zero output delivers, its dc level taken from the 2 us
    before the pulse at `start`. Returns the ratio (charge out over charge in, N for a perfect
    match), the share of each path and the late share (paths of at least LATE_FROM).
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    _finite(time, current)
    if charge <= 0:
        raise MeasureError("the pulse charge must be positive")
    before = (time > start - 2e-6) & (time < start)
    if np.count_nonzero(before) < 3 or time[-1] < start + 3 * max(taus):
        raise MeasureError("the run needs 2 us before the pulse and three of the slowest path after it")
    rest = float(np.mean(current[before]))
    after = time >= start
    since = time[after] - start
    delivered = np.concatenate(([0.0], np.cumsum(0.5 * (current[after][1:] + current[after][:-1] - 2 * rest) * np.diff(since))))
    delivered /= charge
    ratio = float(delivered[-1])
    if not 2 < ratio < 50:
        raise MeasureError(f"the pole-zero output passes {ratio:g} times the charge; expected near N")

    # fit on a grid dense over the pulse and logarithmic over the tail
    grid = np.unique(np.concatenate((np.arange(0, 400e-9, 5e-9), np.geomspace(400e-9, since[-1], 200))))
    target = np.interp(grid, since, delivered) / ratio
    basis = np.column_stack([path_charge(tau, grid) for tau in taus])
    normal = basis.T @ basis + PATH_RIDGE * np.eye(len(taus))
    shares = np.linalg.solve(normal, basis.T @ target)
    error = np.abs(basis @ shares - target)
    worst = float(np.max(error))
    tail = float(np.max(error[grid >= TAIL_FROM]))
    if worst > PATH_WORST_ERROR or tail > PATH_TAIL_ERROR:
        raise MeasureError(f"the charge paths miss the delivered charge by {worst:.4f} of it, {tail:.4f} after {TAIL_FROM * 1e9:g} ns")
    late = float(sum(share for share, tau in zip(shares, taus) if tau >= LATE_FROM))
    return {"rest": rest, "ratio": ratio, "shares": shares, "taus": np.asarray(taus), "late_share": late, "worst_error": worst}


def shaper_poles(frequency, impedance, order=4, highest=2e6, iterations=8):
    """Transresistance and poles of the shaper from its ac impedance out/i(vg).

    Fits R / D(s) with D of the given order up to `highest`, by Levy's linear fit repeated
    with the last denominator as weight (Sanathanan and Koerner), so the fit is not biased
    towards high frequencies. Returns R and the poles in rad/s.
    """
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    _finite(frequency, np.abs(impedance))
    used = (frequency > 0) & (frequency <= highest)
    if np.count_nonzero(used) < 4 * order:
        raise MeasureError("too few ac points below the fit's highest frequency")
    # frequency in units of 1 / (2 pi 150 ns), so the columns are of one order
    scale = 150e-9
    s = 2j * np.pi * frequency[used] * scale
    z = impedance[used]
    denominator = np.ones_like(s)
    for _ in range(iterations):
        weight = 1 / (np.abs(denominator) * np.abs(z[0]))
        columns = np.column_stack([np.ones_like(s)] + [-z * s**k for k in range(1, order + 1)]) * weight[:, None]
        rhs = z * weight
        solution, *_ = np.linalg.lstsq(np.vstack((columns.real, columns.imag)), np.concatenate((rhs.real, rhs.imag)), rcond=None)
        polynomial = list(solution[1:][::-1]) + [1.0]
        denominator = np.polyval(polynomial, s)
    resistance = float(solution[0])
    error = float(np.max(np.abs(resistance / denominator - z)) / np.abs(z[0]))
    if resistance <= 0 or error > SHAPER_WORST_ERROR:
        raise MeasureError(f"the shaper's fit has R = {resistance:g} and misses the impedance by {error:.2e} of its dc value")
    poles = np.roots(polynomial) / scale
    if np.any(poles.real >= 0):
        raise MeasureError(f"the shaper's fit has an unstable pole: {poles}")
    return resistance, poles


SHAPER_WORST_ERROR = 0.005


def sections(poles):
    """Group four poles into two second-order sections, as (natural frequency, Q).

    A complex pair makes one section; real poles are paired slowest first.
    """
    poles = np.asarray(poles, dtype=complex)
    if poles.size != 4:
        raise MeasureError(f"two sections need four poles, not {poles.size}")
    complex_upper = sorted((p for p in poles if p.imag > 1e-6 * abs(p)), key=lambda p: abs(p))
    real = sorted((p.real for p in poles if abs(p.imag) <= 1e-6 * abs(p)), key=lambda p: -p)
    if len(real) + 2 * len(complex_upper) != 4:
        raise MeasureError(f"the poles do not come in conjugate pairs: {poles}")
    pairs = [(abs(p) ** 2, -2 * p.real) for p in complex_upper]
    pairs += [(real[k] * real[k + 1], -(real[k] + real[k + 1])) for k in range(0, len(real), 2)]
    result = []
    for product, total in pairs:
        natural = np.sqrt(product)
        result.append((float(natural), float(natural / total)))
    return sorted(result)


def level_crossing(x, y, level):
    """x where y first crosses level (y monotonic near it)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    _finite(x, y)
    above = y >= level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if changes.size == 0:
        raise MeasureError(f"the trace never reaches {level:g}")
    k = changes[0]
    return float(x[k] + (level - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def rest_point(ve, vl, vf, sink, current):
    """The holder's levels where it sinks `current` from vg (a dc sweep of ve)."""
    ve_rest = level_crossing(ve, sink, current)
    return {"ve": ve_rest, "vl": float(np.interp(ve_rest, ve, vl)), "vf": float(np.interp(ve_rest, ve, vf))}


def slope_at(x, y, at):
    """dy/dx at x = at, from the neighbouring points."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    _finite(x, y)
    if not x[0] < at < x[-1]:
        raise MeasureError(f"{at:g} lies outside the sweep {x[0]:g} to {x[-1]:g}")
    return float(np.interp(at, x, np.gradient(y, x)))


def single_pole(frequency, gain):
    """Time constant of the pole where the gain falls 3 dB under its low-frequency value."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    _finite(frequency, magnitude)
    corner = level_crossing(frequency, magnitude, magnitude[0] / np.sqrt(2))
    return 1 / (2 * np.pi * corner)


def _law_fit(rate, argument, law, slopes):
    """Best (slew, slope) of rate = slew * law(argument / slope) by least squares."""
    best = None
    for slope in slopes:
        shape = law(argument / slope)
        norm = float(shape @ shape)
        if norm <= 0:
            continue
        slew = float(shape @ rate) / norm
        error = float(np.sum((rate - slew * shape) ** 2))
        if best is None or error < best[0]:
            best = (error, slew, slope)
    if best is None or best[1] <= 0:
        raise MeasureError("the follower's law does not fit its step response")
    return best[1], best[2]


SLOPES = np.linspace(10e-3, 120e-3, 1101)


def pmos_follower(time, ve, vl, vsg_rest, windows):
    """MP's slew (Idp/C1) and slope (nVT) from vl's response to steps of ve.

    dvl/dt = slew (1 - exp((vl - ve - Vsg0) / slope)), fitted over the given time windows,
    which should leave out the first tens of nanoseconds after each step of ve.
    """
    time, ve, vl = (np.asarray(a, dtype=float) for a in (time, ve, vl))
    _finite(time, ve, vl)
    rate = np.gradient(vl, time)
    argument = vl - ve - vsg_rest
    used = np.zeros(time.size, bool)
    for start, stop in windows:
        used |= (time > start) & (time < stop)
    used &= np.abs(argument) < 0.2
    if np.count_nonzero(used) < 20:
        raise MeasureError("too few points in the windows of MP's step response")
    return _law_fit(rate[used], argument[used], lambda u: 1 - np.exp(u), SLOPES)


def nmos_follower(time, vl, vf, vgs_rest, windows):
    """MN's slew (Idn/C2) and slope (nVT') from vf's response to steps of vl.

    dvf/dt = slew (exp((vl - vf - Vgs0) / slope) - 1). vf moves a few microvolts a
    microsecond, so the rate is taken as the mean over each window, not point by point.
    """
    time, vl, vf = (np.asarray(a, dtype=float) for a in (time, vl, vf))
    _finite(time, vl, vf)
    rates, arguments = [], []
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 10:
            raise MeasureError(f"too few points in MN's window {start:g} to {stop:g}")
        span = time[inside]
        rates.append(np.polyfit(span - span[0], vf[inside], 1)[0])
        arguments.append(float(np.mean((vl - vf - vgs_rest)[inside])))
    rates = np.asarray(rates)
    arguments = np.asarray(arguments)
    if not (np.any(arguments > 0.02) and np.any(arguments < -0.02)):
        raise MeasureError("MN's windows need a drive of both signs, at least 20 mV each")
    return _law_fit(rates, arguments, lambda u: np.exp(u) - 1, SLOPES)


def coupling(time, ve, vl, at, span=20e-9):
    """Share of a step of ve at `at` that reaches vl at once, through MP's gate capacitance."""
    time, ve, vl = (np.asarray(a, dtype=float) for a in (time, ve, vl))
    _finite(time, ve, vl)
    before = np.interp(at - span, time, ve), np.interp(at - span, time, vl)
    after = np.interp(at + span, time, ve), np.interp(at + span, time, vl)
    change = after[0] - before[0]
    if abs(change) < 1e-3:
        raise MeasureError(f"ve does not step at {at:g} s")
    return float((after[1] - before[1]) / change)


def amp_rest(out_axis, ve_axis, current, ve_rest):
    """Rest input, gain Gd, conductances and output limits of the amplifier at ve_rest."""
    at_rest = np.array([np.interp(ve_rest, ve_axis, row) for row in current])
    out_rest = level_crossing(out_axis, at_rest, 0.0)
    row = np.array([np.interp(out_rest, out_axis, current[:, k]) for k in range(ve_axis.size)])
    transconductance = slope_at(out_axis, at_rest, out_rest)
    conductance = slope_at(ve_axis, row, ve_rest)
    if transconductance <= 0 or conductance >= 0:
        raise MeasureError(f"the amplifier's conductances have the wrong sign: gm {transconductance:g}, g {conductance:g}")
    limits = [level_crossing(ve_axis, current[k], 0.0) for k in (0, -1)]
    return {"out_rest": out_rest, "gain": -transconductance / conductance, "transconductance": transconductance,
            "conductance": conductance, "low": limits[0], "high": limits[1]}
