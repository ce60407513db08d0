import numpy as np
import pytest

from measure import pulse
from measure.waves import MeasureError


def cr_rc2(time, start, tau, height):
    """Unit CR-RC^2 step response scaled to its peak, which falls at 2 tau."""
    x = np.clip((time - start) / tau, 0, None)
    return height * (x * x / 2 * np.exp(-x)) / (2 * np.exp(-2))


def write_pulse(tmp_path, height, tau, csa_rise, charge_fc=10.0):
    time = np.arange(0, 4e-6, 1e-9)
    out = 0.3 + cr_rc2(time, pulse.CHARGE_CENTRE, tau, height)
    csa = 0.8 + 0.1 * (1 - np.exp(-np.clip(time - pulse.CHARGE_START, 0, None) / (csa_rise / np.log(9))))
    path = tmp_path / "pulse.txt"
    np.savetxt(path, np.column_stack([time, out, time, csa, time, np.full_like(time, charge_fc)]))
    return str(path)


def test_known_pulse(tmp_path):
    figures = pulse.measure(write_pulse(tmp_path, 0.2, 200e-9, 50e-9))
    assert figures["gain_mv_fc"] == pytest.approx(20.0, rel=1e-3)
    assert figures["peaking_ns"] == pytest.approx(400.0, abs=1.0)
    assert figures["baseline_mv"] == pytest.approx(300.0, abs=1e-3)
    assert figures["csa_rise_ns"] == pytest.approx(50.0, rel=0.03)


def test_gain_uses_the_deck_charge(tmp_path):
    figures = pulse.measure(write_pulse(tmp_path, 0.1, 200e-9, 50e-9, charge_fc=5.0))
    assert figures["gain_mv_fc"] == pytest.approx(20.0, rel=1e-3)


def test_missing_or_varying_charge_fails(tmp_path):
    path = write_pulse(tmp_path, 0.2, 200e-9, 50e-9, charge_fc=0.0)
    with pytest.raises(MeasureError, match="charge"):
        pulse.measure(path)
    data = np.loadtxt(path)
    data[:, 5] = np.linspace(1, 2, len(data))
    np.savetxt(path, data)
    with pytest.raises(MeasureError, match="charge"):
        pulse.measure(path)


def test_half_height_and_double_tau_are_seen(tmp_path):
    figures = pulse.measure(write_pulse(tmp_path, 0.1, 100e-9, 50e-9))
    assert figures["gain_mv_fc"] == pytest.approx(10.0, rel=1e-3)
    assert figures["peaking_ns"] == pytest.approx(200.0, abs=1.0)


def test_negative_pulse_fails(tmp_path):
    time = np.arange(0, 4e-6, 1e-9)
    out = 0.3 - cr_rc2(time, pulse.CHARGE_CENTRE, 200e-9, 0.2)
    path = tmp_path / "pulse.txt"
    np.savetxt(path, np.column_stack([time, out, time, out, time, np.full_like(time, 10.0)]))
    with pytest.raises(MeasureError, match="no positive"):
        pulse.measure(str(path))


def test_short_run_fails(tmp_path):
    time = np.arange(0, 1.7e-6, 1e-9)
    path = tmp_path / "pulse.txt"
    np.savetxt(path, np.column_stack([time, time, time, time, time, time]))
    with pytest.raises(MeasureError):
        pulse.measure(str(path))
