"""Waveform files of the model bench: "time_s out_v" tables and the baseline of a rate step."""

import os

import numpy as np

from measure.waves import MeasureError

MODEL_HEADER = ["time_s", "out_v"]

# The rate step has no pulse times in its file, so its baseline is read as the least out in
# bins of two periods at 500 kHz, which is out just before a pulse.
ENVELOPE_BIN = 4e-6


def read_model(path):
    """A model bench file: a 'time_s out_v' header line, then two columns."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as stream:
        header = stream.readline().split()
    if header != MODEL_HEADER:
        raise MeasureError(f"{path}: the first line is {' '.join(header)!r}, not {' '.join(MODEL_HEADER)!r}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable table ({error})") from error
    if data.shape[1] != 2 or data.shape[0] < 2:
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected two columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not a number")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: the time does not rise")
    return data[:, 0], data[:, 1]


def lowest_per_bin(time, out, width=ENVELOPE_BIN):
    """Least out in each bin of the given width, as (bin centres, levels)."""
    edges = np.arange(time[0], time[-1] + width / 2, width)
    if edges.size < 3:
        raise MeasureError(f"the run is {time[-1] - time[0]:g} s long, too short for bins of {width:g} s")
    index = np.searchsorted(edges, time, side="right") - 1
    keep = index < edges.size - 1
    levels = np.full(edges.size - 1, np.inf)
    np.minimum.at(levels, index[keep], out[keep])
    if not np.all(np.isfinite(levels)):
        raise MeasureError(f"a bin of {width:g} s holds no sample")
    return (edges[:-1] + edges[1:]) / 2, levels
