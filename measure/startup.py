"""Settling of the baseline after power-up, against the settled operating point."""

import os

import numpy as np

from measure.waves import MeasureError, emit, main_guard, read_table, read_values, run_dir

TOLERANCE = 2e-3
# twice the settling limit, so that a run that never settles reads as a failure
LEAST_RUN = 2e-3


def settle_time(time, out, final, tolerance=TOLERANCE):
    """Last time out lies outside final +- tolerance within the run.

    A baseline still away from its operating point at the end (stuck at a rail, or recovering
    slowly) lies outside the band at the last sample, so its settling time is the length of
    the run, which must exceed the limit.
    """
    error = np.abs(out - final)
    if error[-1] > tolerance:
        return float(time[-1])
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return float(time[0])
    i = outside[-1]
    # interpolate the last entry into the band
    target = final + np.sign(out[i] - final) * tolerance
    return float(time[i] + (target - out[i]) * (time[i + 1] - time[i]) / (out[i + 1] - out[i]))


def main():
    folder = run_dir()
    time, (out,) = read_table(os.path.join(folder, "startup.txt"), 1)
    final = read_values(os.path.join(folder, "run.log"), ["out_op"])["out_op"]
    if time[-1] < LEAST_RUN:
        raise MeasureError(f"the run ends at {time[-1] * 1e3:.3g} ms, shorter than {LEAST_RUN * 1e3:g} ms")
    emit({"settle_ms": settle_time(time, out, final) * 1e3, "out_end_mv": (out[-1] - final) * 1e3})




RAMP_END = 10e-6
BIAS_BAND = 0.01
BIAS_STEADY = 0.001


def bias_start(time, current, operating_point, late_time=150e-6):
    """Time after the supply ramp until the reference current last enters 1 % of its settled value.

    The settled value is the end of the run. It must agree with the operating point within 1 %
    and be steady within 0.1 % since late_time, and the operating point must carry current, or
    the reference did not start.
    """
    if abs(operating_point) < 0.1e-6:
        raise MeasureError(f"the operating point carries {operating_point * 1e6:.3g} uA, so the reference is off")
    final = current[-1]
    if abs(final - operating_point) > BIAS_BAND * abs(operating_point):
        raise MeasureError(f"the current ends at {final * 1e6:.4g} uA, not at the operating point {operating_point * 1e6:.4g} uA")
    late = np.interp(late_time, time, current)
    if abs(final - late) > BIAS_STEADY * abs(final):
        raise MeasureError("the current still moves at the end of the run")
    outside = np.nonzero(np.abs(current - final) > BIAS_BAND * abs(final))[0]
    if outside.size == 0:
        return 0.0
    return max(0.0, float(time[min(outside[-1] + 1, len(time) - 1)]) - RAMP_END)


def bias_main():
    folder = run_dir()
    time, (current,) = read_table(os.path.join(folder, "bias_startup.txt"), 1)
    operating_point = read_values(os.path.join(folder, "run.log"), ["op_csa_ua"])["op_csa_ua"] * 1e-6
    emit({"start_us": bias_start(time, current, operating_point) * 1e6})


if __name__ == "__main__":
    import sys
    main_guard(bias_main if sys.argv[1:] == ["bias"] else main)
