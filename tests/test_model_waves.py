import numpy as np
import pytest

from measure.model_waves import ENVELOPE_BIN, lowest_per_bin, read_model
from measure.waves import MeasureError


def write(tmp_path, text, name="model_train_1n.txt"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def rate_step(step_mv=-4.0):
    """A 300 mV floor with 200 mV pulses at 20 kHz, then 500 kHz and a floor moved by step_mv."""
    time = np.arange(0, 1e-3, 5e-9)
    starts = np.concatenate([np.arange(50e-6, 500e-6, 50e-6), np.arange(500e-6, 1e-3, 2e-6)])
    out = np.where(time < 500e-6, 0.300, 0.300 + step_mv * 1e-3)
    index = np.searchsorted(starts, time, side="right") - 1
    phase = time - starts[np.clip(index, 0, None)]
    busy = (index >= 0) & (phase < 1.5e-6)
    out[busy] += 0.2 * np.sin(np.pi * phase[busy] / 1.5e-6) ** 2
    return time, out


def test_reads_two_columns(tmp_path):
    time, out = read_model(write(tmp_path, "time_s out_v\n0 0.3\n1e-9 0.301\n2e-9 0.302\n"))
    assert list(time) == [0, 1e-9, 2e-9]
    assert list(out) == [0.3, 0.301, 0.302]


@pytest.mark.parametrize("text, message", [
    ("time out\n0 0.3\n1e-9 0.3\n", "first line"),
    ("0 0.3\n1e-9 0.3\n", "first line"),
    ("time_s out_v\n0 0.3\n1e-9 x\n", "unreadable"),
    ("time_s out_v\n0 0.3 1\n1e-9 0.3 1\n", "two columns"),
    ("time_s out_v\n0 0.3\n", "two columns"),
    ("time_s out_v\n0 0.3\n1e-9 nan\n", "not a number"),
    ("time_s out_v\n1e-9 0.3\n0 0.3\n", "does not rise"),
])
def test_garbled_file_fails(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read_model(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_model(str(tmp_path / "rate_step_10n.txt"))


@pytest.mark.parametrize("step", [-4.0, 2.0])
def test_floor_follows_the_step(step):
    centres, levels = lowest_per_bin(*rate_step(step))
    assert np.all(np.diff(centres) == pytest.approx(ENVELOPE_BIN))
    assert levels[centres < 500e-6] == pytest.approx(0.300, abs=1e-9)
    assert levels[centres > 500e-6] == pytest.approx(0.300 + step * 1e-3, abs=1e-9)


def test_short_run_fails():
    time = np.arange(0, 5e-6, 5e-9)
    with pytest.raises(MeasureError, match="too short"):
        lowest_per_bin(time, np.zeros_like(time))


def test_gap_in_the_run_fails():
    time = np.concatenate([np.arange(0, 10e-6, 5e-9), np.arange(20e-6, 40e-6, 5e-9)])
    with pytest.raises(MeasureError, match="holds no sample"):
        lowest_per_bin(time, np.zeros_like(time))
