"""Baseline shift over a train of charge pulses."""

import os
from dataclasses import dataclass

import numpy as np

from measure.waves import MeasureError, emit, main_guard, read_table, read_values, run_dir, window_mean

# the row: 256 pulses at 500 kHz
ROW_PULSES = 256
ROW_PERIOD = 2e-6

WINDOW = (1.75e-6, 1.95e-6)
QUIET = 100e-6
LAST_SHOWN = 4
EDGE_TOLERANCE = 10e-9


@dataclass(frozen=True)
class Timing:
    first: float
    period: float
    pulses: int


def deck_timing(log_path):
    """The train's timing as the deck printed it."""
    values = read_values(log_path, ["train_first_s", "train_period_s", "train_pulses"])
    pulses = values["train_pulses"]
    if pulses != round(pulses) or pulses < 2:
        raise MeasureError(f"the deck prints {pulses:g} pulses; a shift needs a whole number of at least two")
    if values["train_period_s"] <= 0 or values["train_first_s"] < QUIET:
        raise MeasureError("the deck's period or quiet time is out of range")
    return Timing(values["train_first_s"], values["train_period_s"], int(round(pulses)))


def check_marker(time, marker, timing):
    """The marker's rising edges must be the printed pulses: same count, start and period."""
    rising = np.nonzero((marker[:-1] < 0.5) & (marker[1:] >= 0.5))[0]
    edges = time[rising] + (0.5 - marker[rising]) * (time[rising + 1] - time[rising]) / (marker[rising + 1] - marker[rising])
    if edges.size != timing.pulses:
        raise MeasureError(f"the run holds {edges.size} pulses, the deck prints {timing.pulses}")
    expected = timing.first + timing.period * np.arange(timing.pulses)
    worst = np.max(np.abs(edges - expected))
    if worst > EDGE_TOLERANCE:
        raise MeasureError(f"a pulse lies {worst * 1e9:.1f} ns from the printed timing")


def after_pulse(time, out, timing, k):
    """Mean of out over the window after pulse k (counted from 1)."""
    start = timing.first + (k - 1) * timing.period
    return window_mean(time, out, start + WINDOW[0], start + WINDOW[1])


def measure(time, out, timing):
    end = timing.first + (timing.pulses - 1) * timing.period + WINDOW[1]
    if time[-1] < end:
        raise MeasureError(f"the run stops at {time[-1]:g} s, before the last window ends at {end:g} s")
    quiet_start = timing.first - QUIET
    baseline = window_mean(time, out, timing.first - 5e-6, timing.first - 0.05e-6)
    figures = {
        "shift_mv": (after_pulse(time, out, timing, timing.pulses) - after_pulse(time, out, timing, 1)) * 1e3,
        "drift_mv": (baseline - window_mean(time, out, quiet_start, quiet_start + 5e-6)) * 1e3,
        "baseline_mv": baseline * 1e3,
    }
    for k in range(max(2, timing.pulses - LAST_SHOWN + 1), timing.pulses + 1):
        figures[f"before_pulse_{k}_mv"] = (after_pulse(time, out, timing, k - 1) - baseline) * 1e3
    return figures


def main():
    folder = run_dir()
    timing = deck_timing(os.path.join(folder, "run.log"))
    if timing.pulses != ROW_PULSES or abs(timing.period - ROW_PERIOD) > 1e-12:
        raise MeasureError(f"the train is {timing.pulses} pulses every {timing.period * 1e6:g} us, not {ROW_PULSES} every {ROW_PERIOD * 1e6:g} us")
    time, (out, marker) = read_table(os.path.join(folder, "train.txt"), 2)
    check_marker(time, marker, timing)
    emit(measure(time, out, timing))


if __name__ == "__main__":
    main_guard(main)
