import numpy as np
import pytest

from measure import train
from measure.waves import MeasureError


def baseline_train(step_mv, drift_mv=0.0, pulses=train.PULSES):
    """Out that moves by step_mv/(pulses - 1) after each pulse, and drifts linearly before the first."""
    time = np.arange(0, train.FIRST_PULSE + pulses * train.PERIOD + 1e-6, 10e-9)
    out = np.full_like(time, 0.3)
    quiet = time < train.FIRST_PULSE
    out[quiet] += drift_mv * 1e-3 * (time[quiet] / train.FIRST_PULSE - 1)
    count = np.floor((time - train.FIRST_PULSE) / train.PERIOD) + 1
    busy = ~quiet
    out[busy] += step_mv * 1e-3 * (count[busy] - 1) / (pulses - 1)
    # a pulse shape that is gone before each window
    phase = (time - train.FIRST_PULSE) % train.PERIOD
    out[busy] += 0.2 * np.exp(-phase[busy] / 50e-9)
    return time, out


@pytest.mark.parametrize("step", [-6.0, 3.0])
def test_shift_sign_and_size(step):
    figures = train.measure(*baseline_train(step))
    assert figures["shift_mv"] == pytest.approx(step, abs=0.01)


def test_drift_before_train():
    figures = train.measure(*baseline_train(0.0, drift_mv=0.5))
    assert figures["drift_mv"] == pytest.approx(0.5 * 0.95, abs=0.03)
    assert figures["shift_mv"] == pytest.approx(0.0, abs=0.01)


def test_last_pulses_are_listed():
    figures = train.measure(*baseline_train(-5.1))
    assert figures[f"before_pulse_{train.PULSES}_mv"] == pytest.approx(-5.1 * 254 / 255, abs=0.01)
    assert len([name for name in figures if name.startswith("before_pulse_")]) == train.LAST_SHOWN


def test_short_run_fails():
    time, out = baseline_train(1.0)
    keep = time < train.FIRST_PULSE + 200 * train.PERIOD
    with pytest.raises(MeasureError, match="before the last window"):
        train.measure(time[keep], out[keep])
