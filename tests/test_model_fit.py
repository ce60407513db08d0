import numpy as np
import pytest

from measure import model_fit as fit
from measure.waves import MeasureError


def pz_current(shares, taus, ratio=10.0, charge=10e-15, start=10e-6, rest=9e-9, stop=60e-6):
    """Current of a pole-zero output whose paths are known, sampled as ngspice would."""
    time = np.concatenate((np.linspace(0, start, 200, endpoint=False), start + np.geomspace(1e-10, stop - start, 6000)))
    current = np.full(time.shape, rest)
    after = time >= start
    for share, tau in zip(shares, taus):
        # the path's response to the bench's 10 ns pulse, as the derivative of its charge
        charge_shape = fit.path_charge(tau, time[after] - start)
        current[after] += ratio * charge * share * np.gradient(charge_shape, time[after])
    return time, current


def test_charge_paths_known_late_share():
    time, current = pz_current([0.95, 0.05], [25e-9, 3e-6])
    paths = fit.charge_paths(time, current, 10e-6, 10e-15)
    assert paths["ratio"] == pytest.approx(10.0, rel=0.01)
    assert paths["late_share"] == pytest.approx(0.05, abs=0.004)
    assert paths["rest"] == pytest.approx(9e-9, rel=1e-6)


def test_charge_paths_sees_a_larger_late_share():
    time, current = pz_current([0.9, 0.1], [25e-9, 3e-6])
    assert fit.charge_paths(time, current, 10e-6, 10e-15)["late_share"] == pytest.approx(0.1, abs=0.006)


def test_charge_paths_refuses_bad_input():
    time, current = pz_current([1.0], [25e-9])
    current[500] = np.nan
    with pytest.raises(MeasureError):
        fit.charge_paths(time, current, 10e-6, 10e-15)
    time, current = pz_current([1.0], [25e-9], stop=15e-6)
    with pytest.raises(MeasureError, match="three of the slowest"):
        fit.charge_paths(time, current, 10e-6, 10e-15)
    time, current = pz_current([1.0], [25e-9], ratio=0.0)
    with pytest.raises(MeasureError, match="times the charge"):
        fit.charge_paths(time, current, 10e-6, 10e-15)


def test_path_charge_passes_the_whole_pulse():
    time = np.array([5e-9, 1e-6, 2e-6])
    charge = fit.path_charge(200e-9, time)
    assert charge[-1] == pytest.approx(1.0, abs=1e-3)
    # about 1 - exp(-(1 us - 7.5 ns) / 200 ns) by 1 us
    assert charge[1] == pytest.approx(1 - np.exp(-(1e-6 - 7.5e-9) / 200e-9), abs=0.01)


def shaper_impedance(resistance, poles, frequency):
    s = 2j * np.pi * frequency
    response = np.full(frequency.shape, resistance, complex)
    for pole in poles:
        response /= 1 - s / pole
    return response


KNOWN_POLES = np.array([-1 / 153e-9, -1 / 42e-9, (-1 + 0.4j) / 140e-9, (-1 - 0.4j) / 140e-9])


def test_shaper_poles_known():
    frequency = np.geomspace(100, 10e6, 400)
    resistance, poles = fit.shaper_poles(frequency, shaper_impedance(1.2e6, KNOWN_POLES, frequency))
    assert resistance == pytest.approx(1.2e6, rel=1e-4)
    assert sorted(poles, key=lambda p: (p.real, p.imag)) == pytest.approx(sorted(KNOWN_POLES, key=lambda p: (p.real, p.imag)), rel=1e-3)


def test_shaper_poles_refuses_a_poor_fit():
    frequency = np.geomspace(100, 10e6, 400)
    impedance = shaper_impedance(1.2e6, KNOWN_POLES, frequency) * (1 + 0.2 * np.sin(frequency / 1e5))
    with pytest.raises(MeasureError, match="misses"):
        fit.shaper_poles(frequency, impedance)
    with pytest.raises(MeasureError):
        fit.shaper_poles(frequency[:5], impedance[:5])


def test_sections_known():
    sections = fit.sections(KNOWN_POLES)
    pair = abs(KNOWN_POLES[2])
    real = np.sqrt(KNOWN_POLES[0].real * KNOWN_POLES[1].real)
    assert sections[0] == pytest.approx((pair, pair / (2 / 140e-9)), rel=1e-9)
    assert sections[1] == pytest.approx((real, real / (1 / 153e-9 + 1 / 42e-9)), rel=1e-9)
    with pytest.raises(MeasureError):
        fit.sections(KNOWN_POLES[:3])


def test_level_crossing_both_directions():
    x = np.linspace(0, 1, 11)
    assert fit.level_crossing(x, 2 * x, 0.5) == pytest.approx(0.25)
    assert fit.level_crossing(x, 1 - 2 * x, 0.5) == pytest.approx(0.25)
    with pytest.raises(MeasureError, match="never"):
        fit.level_crossing(x, x, 3.0)


def test_rest_point_linear_sweep():
    ve = np.linspace(0, 0.8, 401)
    rest = fit.rest_point(ve, ve + 0.17, ve + 0.06, 1e-7 * (ve - 0.3), 2e-9)
    assert rest["ve"] == pytest.approx(0.32, abs=1e-6)
    assert rest["vl"] == pytest.approx(0.49, abs=1e-6)
    assert rest["vf"] == pytest.approx(0.38, abs=1e-6)


def test_single_pole_known():
    frequency = np.geomspace(1e3, 100e6, 300)
    gain = 160 / (1 + 2j * np.pi * frequency * 0.9e-6)
    assert fit.single_pole(frequency, gain) == pytest.approx(0.9e-6, rel=0.01)


def pmos_response(slew, slope, vsg, steps, stop, step=1e-9):
    """vl of the exact law for ve held between steps, sampled every `step`."""
    time = np.arange(0, stop, step)
    ve = np.full(time.shape, steps[0][1])
    for start, level in steps[1:]:
        ve[time >= start] = level
    vl = np.empty_like(time)
    level = ve[0] + vsg
    tau = slope / slew
    for k, now in enumerate(time):
        x = level - ve[k] - vsg
        x = -slope * np.log(1 + (np.exp(-x / slope) - 1) * np.exp(-step / tau))
        level = ve[k] + vsg + x
        vl[k] = level
    return time, ve, vl


def test_pmos_follower_known_law():
    steps = [(0.0, 0.30), (10e-6, 0.36), (40e-6, 0.24)]
    time, ve, vl = pmos_response(6e3, 0.032, 0.17, steps, 60e-6)
    slew, slope = fit.pmos_follower(time, ve, vl, 0.17, [(10.1e-6, 39.9e-6), (40.1e-6, 59.9e-6)])
    assert slew == pytest.approx(6e3, rel=0.02)
    assert slope == pytest.approx(0.032, rel=0.02)


def test_nmos_follower_known_law():
    slew, slope, vgs = 9e-3 / 1e-3, 0.031, 0.11
    time = np.linspace(0, 200e-6, 2001)
    vl = np.where(time < 100e-6, 0.52, 0.40)
    vf = np.empty_like(time)
    level = 0.35
    for k in range(time.size):
        vf[k] = level
        level += 1e-7 * slew * (np.exp((vl[k] - level - vgs) / slope) - 1)
    fitted = fit.nmos_follower(time, vl, vf, vgs, [(20e-6, 99e-6), (120e-6, 199e-6)])
    assert fitted[0] == pytest.approx(slew, rel=0.03)
    assert fitted[1] == pytest.approx(slope, rel=0.03)
    with pytest.raises(MeasureError, match="both signs"):
        fit.nmos_follower(time, vl, vf, vgs, [(20e-6, 99e-6), (20e-6, 60e-6)])


def test_coupling_known_share():
    time = np.linspace(0, 1e-6, 1001)
    ve = np.where(time < 0.5e-6, 0.3, 0.36)
    vl = 0.47 + 0.043 * (ve - 0.3)
    assert fit.coupling(time, ve, vl, 0.5e-6) == pytest.approx(0.043, rel=1e-6)
    with pytest.raises(MeasureError, match="does not step"):
        fit.coupling(time, ve, vl, 0.2e-6)


def amp_matrix(transconductance=6.7e-6, conductance=-4e-8, out_rest=0.3002, ve_rest=0.294):
    out_axis = np.array([0.24, 0.28, 0.295, 0.299, 0.300, 0.3005, 0.301, 0.305, 0.33, 0.4, 0.6])
    ve_axis = np.linspace(0, 1.2, 61)
    out, ve = np.meshgrid(out_axis, ve_axis, indexing="ij")
    drive = 1e-6 * np.tanh(transconductance * (out - out_rest) / 1e-6)
    rails = 1e-5 * (np.maximum(0, 0.05 - ve) - np.maximum(0, ve - 1.0))
    return out_axis, ve_axis, drive + conductance * (ve - ve_rest) + rails


def test_amp_rest_known_gain():
    amp = fit.amp_rest(*amp_matrix(), 0.294)
    assert amp["out_rest"] == pytest.approx(0.3002, abs=2e-6)
    assert amp["gain"] == pytest.approx(6.7e-6 / 4e-8, rel=0.01)
    # at out = 0.24 the pair sinks 0.383 uA, which the lower rail takes 12.8 mV above ground
    assert amp["low"] == pytest.approx(0.0128, abs=5e-4)
    assert 1.0 < amp["high"] < 1.1


def test_amp_rest_refuses_the_wrong_sign():
    with pytest.raises(MeasureError, match="wrong sign"):
        fit.amp_rest(*amp_matrix(conductance=4e-8), 0.294)
    with pytest.raises(MeasureError, match="never"):
        fit.amp_rest(*amp_matrix(out_rest=0.7), 0.294)
