"""Reading ngspice output: wrdata tables and 'name = value' lines."""

import math
import os
import re
import sys

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot be made from its input."""


def run_dir():
    """The bench's run folder (signoff sets SIGNOFF_DIR; the current folder otherwise)."""
    return os.environ.get("SIGNOFF_DIR", os.getcwd())


def read_table(path, columns):
    """Read a wrdata file with `columns` traces, as (time, [trace, ...]).

    wrdata writes the scale before every trace, so a file of n traces has 2n columns.
    Complex traces (from .ac) come as real and imaginary pairs: pass columns for each part.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable table ({error})") from error
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: {data.shape[0]} rows, too few to measure")
    if data.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {2 * columns}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not a number")
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: the scale is not monotonic")
    return scale, [data[:, 2 * k + 1] for k in range(columns)]


_trapezoid = getattr(np, "trapezoid", None) or np.trapz

_VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_values(path, names):
    """Take the 'name = number' lines of a log for the given names; each must be there once."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    found = {}
    with open(path, errors="replace") as log:
        for line in log:
            match = _VALUE.match(line)
            if match and match.group(1) in names:
                try:
                    value = float(match.group(2))
                except ValueError as error:
                    raise MeasureError(f"{path}: {match.group(1)} is not a number: {match.group(2)}") from error
                if not math.isfinite(value):
                    raise MeasureError(f"{path}: {match.group(1)} is {match.group(2)}")
                if match.group(1) in found:
                    raise MeasureError(f"{path}: {match.group(1)} printed twice")
                found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no line for {', '.join(missing)}")
    return found


def window_mean(time, trace, start, stop):
    """Mean of a trace over [start, stop], weighted by time (the step is not uniform)."""
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the run {time[0]:g} to {time[-1]:g}")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, trace)
    return float(_trapezoid(values, grid) / (stop - start))


def emit(figures):
    """Print figures as 'name = number' lines, the form the sign-off reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main_guard(function):
    """Run a measurement's main; a MeasureError prints its reason and exits 1."""
    try:
        function()
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        print(f"measurement failed: {error}")
        sys.exit(1)
