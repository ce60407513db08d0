"""Gain and peaking time of one charge pulse."""

import os

import numpy as np

from measure.waves import MeasureError, emit, main_guard, read_table, run_dir, window_mean

# pulse timing of benches/pulse.sp
CHARGE_START = 2e-6
CHARGE_CENTRE = CHARGE_START + 7.5e-9
BASELINE_WINDOW = (1.5e-6, 1.95e-6)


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


def measure(path):
    time, (out, csa, charge_fc) = read_table(path, 3)
    baseline = window_mean(time, out, *BASELINE_WINDOW)
    height, when = peak(time, out, baseline, CHARGE_START)
    csa_baseline = window_mean(time, csa, *BASELINE_WINDOW)
    return {
        "gain_mv_fc": height * 1e3 / charge(charge_fc),
        "peaking_ns": (when - CHARGE_CENTRE) * 1e9,
        "baseline_mv": baseline * 1e3,
        "csa_rise_ns": rise_time(time, csa, csa_baseline, CHARGE_START) * 1e9,
    }


def main():
    emit(measure(os.path.join(run_dir(), "pulse.txt")))


if __name__ == "__main__":
    main_guard(main)
