import numpy as np
import pytest

from measure import pulse
from measure.waves import MeasureError


def cr_rc2(time, start, tau, height):
    """Unit CR-RC^2 step response scaled to its peak, which falls at 2 tau."""
    x = np.clip((time - start) / tau, 0, None)
    return height * (x * x / 2 * np.exp(-x)) / (2 * np.exp(-2))


def write_log(tmp_path, taus_ns=(200, 200, 200), supply=1.2, vdss=0.15):
    path = tmp_path / "run.log"
    lines = [f"shaper_tau{k + 1}_ns = {tau}" for k, tau in enumerate(taus_ns)]
    lines += [f"supply_v = {supply}", f"load_vdss_v = {vdss}", "Note: other lines are ignored"]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def write_pulse(tmp_path, height, tau, csa_rise, charge_fc=10.0, slow=None, csa_step=0.1):
    time = np.arange(0, 4e-6, 1e-9)
    out = 0.3 + cr_rc2(time, pulse.CHARGE_CENTRE, tau, height)
    if slow is not None:
        out += slow(np.clip(time - pulse.CHARGE_CENTRE, 0, None)) * (time > pulse.CHARGE_CENTRE)
    csa = 0.8 + csa_step * (1 - np.exp(-np.clip(time - pulse.CHARGE_START, 0, None) / (csa_rise / np.log(9))))
    path = tmp_path / "pulse.txt"
    np.savetxt(path, np.column_stack([time, out, time, csa, time, np.full_like(time, charge_fc)]))
    return str(path)


def test_known_pulse(tmp_path):
    figures = pulse.measure(write_pulse(tmp_path, 0.2, 200e-9, 50e-9), write_log(tmp_path))
    assert figures["gain_mv_fc"] == pytest.approx(20.0, rel=1e-3)
    assert figures["peaking_ns"] == pytest.approx(400.0, abs=1.0)
    assert figures["baseline_mv"] == pytest.approx(300.0, abs=1e-3)
    assert figures["csa_rise_ns"] == pytest.approx(50.0, rel=0.03)


def test_gain_uses_the_deck_charge(tmp_path):
    figures = pulse.measure(write_pulse(tmp_path, 0.1, 200e-9, 50e-9, charge_fc=5.0), write_log(tmp_path))
    assert figures["gain_mv_fc"] == pytest.approx(20.0, rel=1e-3)


def test_missing_or_varying_charge_fails(tmp_path):
    log = write_log(tmp_path)
    path = write_pulse(tmp_path, 0.2, 200e-9, 50e-9, charge_fc=0.0)
    with pytest.raises(MeasureError, match="charge"):
        pulse.measure(path, log)
    data = np.loadtxt(path)
    data[:, 5] = np.linspace(1, 2, len(data))
    np.savetxt(path, data)
    with pytest.raises(MeasureError, match="charge"):
        pulse.measure(path, log)


def test_half_height_and_double_tau_are_seen(tmp_path):
    figures = pulse.measure(write_pulse(tmp_path, 0.1, 100e-9, 50e-9), write_log(tmp_path, (100, 100, 100)))
    assert figures["gain_mv_fc"] == pytest.approx(10.0, rel=1e-3)
    assert figures["peaking_ns"] == pytest.approx(200.0, abs=1.0)


def test_negative_pulse_fails(tmp_path):
    time = np.arange(0, 4e-6, 1e-9)
    out = 0.3 - cr_rc2(time, pulse.CHARGE_CENTRE, 200e-9, 0.2)
    path = tmp_path / "pulse.txt"
    np.savetxt(path, np.column_stack([time, out, time, out, time, np.full_like(time, 10.0)]))
    with pytest.raises(MeasureError, match="no positive"):
        pulse.measure(str(path), write_log(tmp_path))


def test_short_run_fails(tmp_path):
    time = np.arange(0, 1.7e-6, 1e-9)
    path = tmp_path / "pulse.txt"
    np.savetxt(path, np.column_stack([time, time, time, time, time, time]))
    with pytest.raises(MeasureError):
        pulse.measure(str(path), write_log(tmp_path))


# tail and residue

def test_ideal_shape_of_equal_poles():
    # three equal poles give (t/tau)^2 exp(-t/tau) / 2, peak at 2 tau
    time = np.linspace(0, 3e-6, 301)
    shape, when = pulse.ideal_shape([200e-9] * 3, time)
    x = time / 200e-9
    assert when == pytest.approx(400e-9, rel=1e-4)
    assert np.allclose(shape, x * x * np.exp(-x) / (4 * np.exp(-2)), atol=1e-6)


def test_ideal_shape_of_unequal_poles_in_any_order():
    # the response of a cascade does not depend on the order of its poles
    time = np.linspace(0, 3e-6, 301)
    first, when_first = pulse.ideal_shape([160e-9, 150e-9, 190e-9], time)
    second, when_second = pulse.ideal_shape([190e-9, 160e-9, 150e-9], time)
    assert np.allclose(first, second, atol=1e-6)
    assert when_first == pytest.approx(when_second, rel=1e-6)


def test_ideal_pulse_has_no_residue(tmp_path):
    figures = pulse.measure(write_pulse(tmp_path, 0.2, 200e-9, 50e-9), write_log(tmp_path))
    x = (pulse.TAIL_DELAY) / 200e-9
    assert figures["tail_mv"] == pytest.approx(200 * x * x * np.exp(-x) / (4 * np.exp(-2)), rel=1e-3)
    assert abs(figures["residue_mv"]) < 0.005


def test_slow_residue_is_measured_with_its_sign(tmp_path):
    # 2 mV decaying over 20 us: 1.82 mV at the tail, less 1.5 % of the 1.96 mV it adds to the peak
    slow = lambda t: 2e-3 * np.exp(-t / 20e-6)
    figures = pulse.measure(write_pulse(tmp_path, 0.2, 200e-9, 50e-9, slow=slow), write_log(tmp_path))
    assert figures["residue_mv"] == pytest.approx(1.79, abs=0.02)
    negative = pulse.measure(write_pulse(tmp_path, 0.2, 200e-9, 50e-9, slow=lambda t: -slow(t)), write_log(tmp_path))
    assert negative["residue_mv"] == pytest.approx(-1.79, abs=0.02)


def test_delayed_pulse_is_aligned_on_its_peak(tmp_path):
    # a pulse 60 ns late has a larger tail but no residue
    time = np.arange(0, 4e-6, 1e-9)
    out = 0.3 + cr_rc2(time, pulse.CHARGE_CENTRE + 60e-9, 200e-9, 0.2)
    path = tmp_path / "pulse.txt"
    np.savetxt(path, np.column_stack([time, out, time, out + 0.5, time, np.full_like(time, 10.0)]))
    figures = pulse.measure(str(path), write_log(tmp_path))
    assert figures["peaking_ns"] == pytest.approx(460.0, abs=1.0)
    assert figures["tail_mv"] > 1.2 * pulse.measure(write_pulse(tmp_path, 0.2, 200e-9, 50e-9), write_log(tmp_path))["tail_mv"]
    assert abs(figures["residue_mv"]) < 0.01


def test_wrong_time_constants_show_as_residue(tmp_path):
    # the deck's time constants twice the real ones predict a far larger tail
    figures = pulse.measure(write_pulse(tmp_path, 0.2, 100e-9, 50e-9), write_log(tmp_path, (200, 200, 200)))
    assert figures["residue_mv"] < -1.0


def test_missing_or_garbled_time_constant_fails(tmp_path):
    path = write_pulse(tmp_path, 0.2, 200e-9, 50e-9)
    log = tmp_path / "run.log"
    log.write_text("shaper_tau1_ns = 200\nshaper_tau2_ns = 200\nsupply_v = 1.2\nload_vdss_v = 0.15\n")
    with pytest.raises(MeasureError, match="shaper_tau3_ns"):
        pulse.measure(path, str(log))
    with pytest.raises(MeasureError, match="positive"):
        pulse.measure(path, write_log(tmp_path, (200, -200, 200)))
    log.write_text("shaper_tau1_ns = 200\nshaper_tau2_ns = 200\nshaper_tau3_ns = nan\nsupply_v = 1.2\nload_vdss_v = 0.15\n")
    with pytest.raises(MeasureError, match="shaper_tau3_ns"):
        pulse.measure(path, str(log))


# CSA headroom

def test_headroom_is_the_room_left_above_the_pulse_top(tmp_path):
    # csa_out rests at 0.8 V and rises 0.1 V, so at 1.2 V with 0.15 V of saturation 150 mV are left
    path = write_pulse(tmp_path, 0.2, 200e-9, 50e-9)
    assert pulse.measure(path, write_log(tmp_path))["headroom_mv"] == pytest.approx(150.0, abs=0.5)
    assert pulse.measure(path, write_log(tmp_path, supply=1.08))["headroom_mv"] == pytest.approx(30.0, abs=0.5)
    taller = write_pulse(tmp_path, 0.2, 200e-9, 50e-9, csa_step=0.2)
    assert pulse.measure(taller, write_log(tmp_path, vdss=0.1))["headroom_mv"] == pytest.approx(100.0, abs=0.5)


def test_headroom_needs_the_load_saturation(tmp_path):
    path = write_pulse(tmp_path, 0.2, 200e-9, 50e-9)
    log = tmp_path / "run.log"
    log.write_text("shaper_tau1_ns = 200\nshaper_tau2_ns = 200\nshaper_tau3_ns = 200\nsupply_v = 1.2\n")
    with pytest.raises(MeasureError, match="load_vdss_v"):
        pulse.measure(path, str(log))
    with pytest.raises(MeasureError, match="saturation"):
        pulse.measure(path, write_log(tmp_path, vdss=0.0))
