"""Gain and peaking time of one charge pulse."""

import os

import numpy as np

from measure.waves import MeasureError, emit, main_guard, read_table, read_values, run_dir, window_mean

# pulse timing of benches/pulse.sp
CHARGE_START = 2e-6
CHARGE_CENTRE = CHARGE_START + 7.5e-9
BASELINE_WINDOW = (1.5e-6, 1.95e-6)

# the tail is read where the train reads the baseline before the next pulse
TAIL_DELAY = 1.85e-6

TAUS = ("shaper_tau1_ns", "shaper_tau2_ns", "shaper_tau3_ns")
LEVELS = ("supply_v", "load_vdss_v")


def peak(time, trace, baseline, after):
    """Largest excursion above the baseline after `after`, as (height, time), refined by a parabola."""
    later = np.nonzero(time > after)[0]
    if later.size < 3:
        raise MeasureError("no samples after the charge")
    index = later[np.argmax(trace[later])]
    height = trace[index] - baseline
    if height <= 0:
        raise MeasureError("no positive pulse")
    if index in (later[0], len(trace) - 1):
        raise MeasureError("the peak lies at the edge of the run")
    offsets = time[index - 1:index + 2] - time[index]
    curve = np.polyfit(offsets, trace[index - 1:index + 2], 2)
    if curve[0] < 0:
        vertex = -curve[1] / (2 * curve[0])
        if offsets[0] <= vertex <= offsets[2]:
            return float(np.polyval(curve, vertex) - baseline), float(time[index] + vertex)
    return float(height), float(time[index])


def rise_time(time, trace, baseline, after):
    """10 to 90 % rise of a step that settles at its maximum."""
    step = trace[time > after].max() - baseline
    if step <= 0:
        raise MeasureError("no positive step")
    low = baseline + 0.1 * step
    high = baseline + 0.9 * step
    return _crossing(time, trace, high, after) - _crossing(time, trace, low, after)


def _crossing(time, trace, level, after):
    candidates = np.nonzero((time[1:] > after) & (trace[:-1] < level) & (trace[1:] >= level))[0]
    if candidates.size == 0:
        raise MeasureError(f"the trace never rises through {level:g}")
    i = candidates[0]
    return float(time[i] + (level - trace[i]) * (time[i + 1] - time[i]) / (trace[i + 1] - trace[i]))


def charge(trace):
    """The deck's charge in fC, from its constant trace."""
    if np.ptp(trace) > 1e-9 * max(1.0, abs(trace[0])) or trace[0] <= 0:
        raise MeasureError(f"the charge trace is not a positive constant ({trace.min():g} to {trace.max():g} fC)")
    return float(trace[0])


def _expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series (small matrices)."""
    halvings = max(0, int(np.ceil(np.log2(max(np.abs(matrix).sum(axis=1).max(), 1e-300)))) + 1)
    scaled = matrix / 2.0 ** halvings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for k in range(1, 20):
        term = term @ scaled / k
        result = result + term
    for _ in range(halvings):
        result = result @ result
    return result


def ideal_shape(taus, time):
    """Impulse response of three real poles (the CR-RC^2 response to a charge), peak 1, and its peak time.

    The charge enters as an impulse, so stage 1's R1 || Cs1 gives the first pole and stage 2 the
    other two. Returns the shape at `time` (s after the charge, zero before it) and the peak time.
    """
    taus = np.asarray(taus, dtype=float)
    if taus.shape != (3,) or not np.all(np.isfinite(taus)) or np.any(taus <= 0):
        raise MeasureError(f"the shaper time constants must be three positive numbers, not {taus}")
    system = np.diag(-1 / taus) + np.diag(1 / taus[1:], -1)
    step = taus.min() / 400
    count = int(np.ceil(max(np.max(time), 12 * taus.max()) / step)) + 2
    grid = np.arange(count) * step
    advance = _expm(system * step)
    state = np.array([1 / taus[0], 0.0, 0.0])
    response = np.empty(count)
    for k in range(count):
        response[k] = state[2]
        state = advance @ state
    top = int(np.argmax(response))
    curve = np.polyfit(grid[top - 1:top + 2] - grid[top], response[top - 1:top + 2], 2)
    vertex = -curve[1] / (2 * curve[0])
    height = np.polyval(curve, vertex)
    shape = np.interp(time, grid, response, left=0.0) / height
    return shape, float(grid[top] + vertex)


def tail(time, out, baseline, height, when, taus):
    """(tail, residue) in volts at TAIL_DELAY after the charge.

    The residue is the tail less the ideal CR-RC^2 tail of the built time constants, scaled
    to the measured peak and shifted so that both peaks coincide. The shift takes out the
    CSA rise and the stages' own delay, which are fast, so that the residue holds only what
    decays slower than the shaper.
    """
    at = CHARGE_CENTRE + TAIL_DELAY
    if at > time[-1]:
        raise MeasureError(f"the run stops at {time[-1]:g} s, before the tail at {at:g} s")
    measured = float(np.interp(at, time, out)) - baseline
    delay = when - CHARGE_CENTRE
    _, ideal_peak = ideal_shape(taus, np.array([0.0]))
    shape, _ = ideal_shape(taus, np.array([TAIL_DELAY - delay + ideal_peak]))
    return measured, measured - height * float(shape[0])


def measure(path, log_path):
    time, (out, csa, charge_fc) = read_table(path, 3)
    values = read_values(log_path, TAUS + LEVELS)
    baseline = window_mean(time, out, *BASELINE_WINDOW)
    height, when = peak(time, out, baseline, CHARGE_START)
    csa_baseline = window_mean(time, csa, *BASELINE_WINDOW)
    csa_top = csa[time > CHARGE_START].max()
    tail_v, residue_v = tail(time, out, baseline, height, when, [values[name] * 1e-9 for name in TAUS])
    if values["load_vdss_v"] <= 0:
        raise MeasureError(f"the load's saturation voltage is {values['load_vdss_v']:g} V")
    return {
        "gain_mv_fc": height * 1e3 / charge(charge_fc),
        "peaking_ns": (when - CHARGE_CENTRE) * 1e9,
        "baseline_mv": baseline * 1e3,
        "csa_rise_ns": rise_time(time, csa, csa_baseline, CHARGE_START) * 1e9,
        "tail_mv": tail_v * 1e3,
        "residue_mv": residue_v * 1e3,
        "headroom_mv": float(values["supply_v"] - csa_top - values["load_vdss_v"]) * 1e3,
    }


def main():
    folder = run_dir()
    emit(measure(os.path.join(folder, "pulse.txt"), os.path.join(folder, "run.log")))


if __name__ == "__main__":
    main_guard(main)
