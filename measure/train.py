"""Baseline shift over a train of charge pulses."""

import os

from measure.waves import MeasureError, emit, main_guard, read_table, run_dir, window_mean

# pulse timing of benches/train.sp
FIRST_PULSE = 100e-6
PERIOD = 2e-6
PULSES = 256
WINDOW = (1.75e-6, 1.95e-6)
QUIET = 100e-6
LAST_SHOWN = 4


def after_pulse(time, out, k):
    """Mean of out over the window after pulse k (counted from 1)."""
    start = FIRST_PULSE + (k - 1) * PERIOD
    return window_mean(time, out, start + WINDOW[0], start + WINDOW[1])


def measure(time, out, pulses=PULSES):
    if pulses < 2:
        raise MeasureError("a shift needs two pulses")
    end = FIRST_PULSE + (pulses - 1) * PERIOD + WINDOW[1]
    if time[-1] < end:
        raise MeasureError(f"the run stops at {time[-1]:g} s, before the last window ends at {end:g} s")
    quiet_start = FIRST_PULSE - QUIET
    figures = {
        "shift_mv": (after_pulse(time, out, pulses) - after_pulse(time, out, 1)) * 1e3,
        "drift_mv": (window_mean(time, out, FIRST_PULSE - 5e-6, FIRST_PULSE - 0.05e-6)
                     - window_mean(time, out, quiet_start, quiet_start + 5e-6)) * 1e3,
        "baseline_mv": window_mean(time, out, FIRST_PULSE - 5e-6, FIRST_PULSE - 0.05e-6) * 1e3,
    }
    for k in range(pulses - LAST_SHOWN + 1, pulses + 1):
        figures[f"before_pulse_{k}_mv"] = (after_pulse(time, out, k - 1) - figures["baseline_mv"] / 1e3) * 1e3
    return figures


def main():
    time, (out,) = read_table(os.path.join(run_dir(), "train.txt"), 1)
    emit(measure(time, out))


if __name__ == "__main__":
    main_guard(main)
