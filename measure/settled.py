"""Settled baseline before and after a step of the detector leakage, and the supply power."""

import os

import numpy as np

from measure.waves import MeasureError, emit, main_guard, read_table, run_dir, window_mean

# timing of benches/leakage.sp
BEFORE = (10e-6, 20e-6)
AFTER = (900e-6, 1000e-6)
STILL_WINDOWS = ((800e-6, 900e-6), (900e-6, 1000e-6))
STILL = 50e-6


def leakage_change(time, out):
    """Change of the settled baseline; the last 200 us must be flat, or the loop has not settled."""
    early = window_mean(time, out, *STILL_WINDOWS[0])
    late = window_mean(time, out, *STILL_WINDOWS[1])
    if abs(late - early) > STILL:
        raise MeasureError(f"out still moves by {(late - early) * 1e3:.3f} mV over the last 200 us")
    return (window_mean(time, out, *AFTER) - window_mean(time, out, *BEFORE)) * 1e3


def power(time, current, vdd, window):
    """Mean supply power over the window, from the current drawn out of the supply source."""
    drawn = -window_mean(time, current, *window)
    if drawn <= 0:
        raise MeasureError("the supply delivers no current")
    return drawn * vdd * 1e6


def leakage_main():
    time, (out,) = read_table(os.path.join(run_dir(), "leakage.txt"), 1)
    emit({"change_mv": leakage_change(time, out)})


def power_main():
    folder = run_dir()
    time, (current, supply) = read_table(os.path.join(folder, "power.txt"), 2)
    vdd = float(np.mean(supply))
    emit({"power_uw": power(time, current, vdd, (5e-6, 20e-6))})


if __name__ == "__main__":
    import sys
    main_guard(power_main if sys.argv[1:] == ["power"] else leakage_main)
