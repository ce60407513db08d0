import numpy as np
import pytest

from measure import train
from measure.waves import MeasureError

ROW = train.Timing(100e-6, 2e-6, 256)


def baseline_train(step_mv, drift_mv=0.0, timing=ROW):
    """Out that moves by step_mv/(pulses - 1) after each pulse, and drifts linearly before the first."""
    time = np.arange(0, timing.first + timing.pulses * timing.period + 1e-6, 10e-9)
    out = np.full_like(time, 0.3)
    quiet = time < timing.first
    out[quiet] += drift_mv * 1e-3 * (time[quiet] / timing.first - 1)
    count = np.floor((time - timing.first) / timing.period) + 1
    busy = ~quiet
    out[busy] += step_mv * 1e-3 * (count[busy] - 1) / (timing.pulses - 1)
    # a pulse shape that is gone before each window
    phase = (time - timing.first) % timing.period
    out[busy] += 0.2 * np.exp(-phase[busy] / 50e-9)
    return time, out


def marker(time, timing):
    """1 V for the first half of each period, from each pulse's start."""
    phase = time - timing.first
    inside = (phase >= 0) & (phase < timing.pulses * timing.period) & (phase % timing.period < timing.period / 2)
    return inside.astype(float)


def write_log(tmp_path, first="0.0001", period="2E-06", pulses="256"):
    path = tmp_path / "run.log"
    path.write_text(f"train_first_s = {first}\ntrain_period_s = {period}\ntrain_pulses = {pulses}\n")
    return str(path)


@pytest.mark.parametrize("step", [-6.0, 3.0])
def test_shift_sign_and_size(step):
    figures = train.measure(*baseline_train(step), ROW)
    assert figures["shift_mv"] == pytest.approx(step, abs=0.01)


def test_shift_follows_the_printed_timing():
    timing = train.Timing(150e-6, 4e-6, 20)
    figures = train.measure(*baseline_train(-4.0, timing=timing), timing)
    assert figures["shift_mv"] == pytest.approx(-4.0, abs=0.01)


def test_drift_before_train():
    figures = train.measure(*baseline_train(0.0, drift_mv=0.5), ROW)
    assert figures["drift_mv"] == pytest.approx(0.5 * 0.95, abs=0.03)
    assert figures["shift_mv"] == pytest.approx(0.0, abs=0.01)


def test_last_pulses_are_listed():
    figures = train.measure(*baseline_train(-5.1), ROW)
    assert figures["before_pulse_256_mv"] == pytest.approx(-5.1 * 254 / 255, abs=0.01)
    assert len([name for name in figures if name.startswith("before_pulse_")]) == train.LAST_SHOWN


def test_short_run_fails():
    time, out = baseline_train(1.0)
    keep = time < ROW.first + 200 * ROW.period
    with pytest.raises(MeasureError, match="before the last window"):
        train.measure(time[keep], out[keep], ROW)


def test_timing_from_the_log(tmp_path):
    assert train.deck_timing(write_log(tmp_path)) == ROW


@pytest.mark.parametrize("fields", [{"pulses": "25.5"}, {"pulses": "1"}, {"period": "0"}, {"first": "1e-6"}])
def test_garbled_timing_fails(tmp_path, fields):
    with pytest.raises(MeasureError):
        train.deck_timing(write_log(tmp_path, **fields))


def test_missing_timing_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("train_first_s = 0.0001\ntrain_period_s = 2E-06\n")
    with pytest.raises(MeasureError, match="train_pulses"):
        train.deck_timing(str(path))


def test_marker_agrees():
    time, _ = baseline_train(0.0)
    train.check_marker(time, marker(time, ROW), ROW)


@pytest.mark.parametrize("actual", [train.Timing(100e-6, 2e-6, 255), train.Timing(100e-6, 2e-6, 257)])
def test_marker_count_disagrees(actual):
    time, _ = baseline_train(0.0)
    with pytest.raises(MeasureError, match="pulses"):
        train.check_marker(time, marker(time, actual), ROW)


def test_marker_period_disagrees():
    timing = train.Timing(100e-6, 1.9e-6, 256)
    time, _ = baseline_train(0.0)
    with pytest.raises(MeasureError, match="from the printed timing"):
        train.check_marker(time, marker(time, timing), ROW)


def test_main_refuses_another_train(tmp_path, monkeypatch):
    write_log(tmp_path, pulses="128")
    time, out = baseline_train(0.0)
    np.savetxt(tmp_path / "train.txt", np.column_stack([time, out, time, marker(time, ROW)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="not 256"):
        train.main()
