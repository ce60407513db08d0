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

VALUE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_values(path, names):
    """Take the 'name = number' lines of a log for the given names; each must be there once."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    found = {}
    with open(path, errors="replace") as log:
        for line in log:
            match = VALUE_LINE.match(line)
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


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")

# a transient operating point must run at least this long to settle the holder
OPTRAN_LEAST = 2e-3


def spice_number(text):
    """A SPICE number with its scale suffix (3m, 1u, 2meg)."""
    match = _NUMBER.match(text.strip().lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * _SUFFIX.get(match.group(2), 1.0)


def optran_time(deck_path):
    """Stop time of the deck's optran command, or None when it has none."""
    if not os.path.isfile(deck_path):
        raise MeasureError(f"{deck_path}: no such file")
    with open(deck_path, errors="replace") as deck:
        for line in deck:
            words = line.split()
            if words and words[0].lower() == "optran":
                if len(words) < 6:
                    raise MeasureError(f"{deck_path}: optran needs six values: {line.strip()}")
                return spice_number(words[5])
    return None


def check_operating_point(log_path, deck_path):
    """Refuse a run whose operating point is not the circuit's.

    When gmin and source stepping fail, ngspice runs a pseudo-transient from zero and keeps
    its end as the operating point. Its default of 10 us leaves the holder far from settled,
    so a transient operating point counts only when the deck asked for one of at least
    OPTRAN_LEAST and ngspice reports that it finished.
    """
    if not os.path.isfile(log_path):
        raise MeasureError(f"{log_path}: no such file")
    with open(log_path, errors="replace") as log:
        text = log.read()
    started = text.count("Transient op started")
    if not started:
        return
    least = optran_time(deck_path)
    if least is None or least < OPTRAN_LEAST:
        raise MeasureError(f"{log_path}: the dc operating point failed and the transient one ran for {least if least else 'the default 10 us'}, less than {OPTRAN_LEAST:g} s")
    if text.count("Transient op finished successfully") != started:
        raise MeasureError(f"{log_path}: a transient operating point did not finish")


def main_guard(function):
    """Run a measurement's main; a MeasureError prints its reason and exits 1."""
    try:
        check_operating_point(os.path.join(run_dir(), "run.log"), os.path.join(run_dir(), "run.sp"))
        function()
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        print(f"measurement failed: {error}")
        sys.exit(1)
