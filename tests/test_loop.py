import numpy as np
import pytest

from measure import loop
from measure.waves import MeasureError


def two_pole(frequency, gain, tau1, tau2):
    s = 2j * np.pi * frequency
    return gain / ((1 + s * tau1) * (1 + s * tau2))


def test_two_pole_margin():
    frequency = np.logspace(-1, 7, 801)
    ratio = two_pole(frequency, 150, 2.9e-3, 4e-6)
    pm, crossover, gain = loop.margin(frequency, ratio)
    # crossover near G/(2 pi tau2), margin 90 degrees less the second pole's phase there
    expected_crossover = 150 / (2 * np.pi * 2.9e-3)
    assert crossover == pytest.approx(expected_crossover, rel=0.05)
    assert pm == pytest.approx(90 - np.degrees(np.arctan(2 * np.pi * crossover * 4e-6)), abs=0.5)
    assert gain == pytest.approx(150, rel=1e-3)


def test_return_ratio_sign():
    # a negative loop gives v(a) = -T v(b)
    t = loop.return_ratio(np.array([-100.0]), np.array([0.0]), np.array([1.0]), np.array([0.0]))
    assert t[0] == pytest.approx(100.0)


def test_positive_loop_fails():
    frequency = np.logspace(-1, 7, 801)
    with pytest.raises(MeasureError, match="positive"):
        loop.margin(frequency, -two_pole(frequency, 150, 2.9e-3, 4e-6))


def test_gain_below_one_fails():
    frequency = np.logspace(-1, 7, 801)
    with pytest.raises(MeasureError, match="no crossover"):
        loop.margin(frequency, two_pole(frequency, 0.5, 2.9e-3, 4e-6))


def test_file_round_trip(tmp_path):
    frequency = np.logspace(-1, 7, 801)
    ratio = two_pole(frequency, 150, 2.9e-3, 4e-6)
    b = np.ones_like(ratio)
    a = -ratio * b
    np.savetxt(tmp_path / "loop.txt", np.column_stack([frequency, a.real, frequency, a.imag, frequency, b.real, frequency, b.imag]))
    figures = loop.measure(str(tmp_path / "loop.txt"))
    assert figures["loop_gain"] == pytest.approx(150, rel=1e-3)


def test_middlebrook_recovers_the_loop():
    # with T the true loop gain and any split k, Tv = T(1 + k) + k and Ti = T(1 + 1/k) + 1/k
    frequency = np.logspace(3, 9, 601)
    true = two_pole(frequency, 1000, 1e-5, 2e-9)
    split = 0.3 + 0.1j
    voltage = true * (1 + split) + split
    current = true * (1 + 1 / split) + 1 / split
    assert np.allclose(loop.middlebrook(voltage, current), true)


def test_csa_file(tmp_path):
    frequency = np.logspace(3, 9, 601)
    true = two_pole(frequency, 1000, 1e-5, 2e-9)
    voltage = true * 1.5 + 0.5
    current = true * 3 + 2
    np.savetxt(tmp_path / "csa_loop.txt", np.column_stack([frequency, voltage.real, frequency, voltage.imag, frequency, current.real, frequency, current.imag]))
    figures = loop.csa_measure(str(tmp_path / "csa_loop.txt"))
    pm, crossover, _ = loop.margin(frequency, true)
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.1)
    assert figures["ugf_mhz"] == pytest.approx(crossover / 1e6, rel=1e-3)


def test_shaper_file_keeps_stage_order(tmp_path):
    frequency = np.logspace(3, 9, 601)
    slow = two_pole(frequency, 300, 1e-5, 2e-8)
    fast = two_pole(frequency, 300, 1e-5, 2e-10)
    columns = []
    for true in (slow, fast):
        voltage = true * 2 + 1
        current = true * 2 + 1
        for part in (voltage.real, voltage.imag, current.real, current.imag):
            columns += [frequency, part]
    np.savetxt(tmp_path / "shaper_loop.txt", np.column_stack(columns))
    margins = loop.shaper_measure(str(tmp_path / "shaper_loop.txt"))
    assert margins[0] == pytest.approx(loop.margin(frequency, slow)[0], abs=0.1)
    assert margins[1] == pytest.approx(loop.margin(frequency, fast)[0], abs=0.1)
    assert margins[0] < margins[1]


def test_shaper_file_in_the_other_order(tmp_path):
    frequency = np.logspace(3, 9, 601)
    slow = two_pole(frequency, 300, 1e-5, 2e-8)
    fast = two_pole(frequency, 300, 1e-5, 2e-10)
    columns = []
    for true in (fast, slow):
        voltage = true * 2 + 1
        current = true * 2 + 1
        for part in (voltage.real, voltage.imag, current.real, current.imag):
            columns += [frequency, part]
    np.savetxt(tmp_path / "shaper_loop.txt", np.column_stack(columns))
    margins = loop.shaper_measure(str(tmp_path / "shaper_loop.txt"))
    assert margins[0] > margins[1]
    assert margins[1] == pytest.approx(loop.margin(frequency, slow)[0], abs=0.1)


def test_third_pole_lowers_the_margin():
    # a pole at the crossover takes 45 degrees, the lag the holder's amplifier output adds
    frequency = np.logspace(-1, 7, 801)
    ratio = two_pole(frequency, 150, 2.9e-3, 4e-6)
    pm, crossover, _ = loop.margin(frequency, ratio)
    third = ratio / (1 + 1j * frequency / crossover)
    pm_third, crossover_third, _ = loop.margin(frequency, third)
    assert crossover_third < crossover
    expected = 90 - np.degrees(np.arctan(2 * np.pi * crossover_third * 4e-6) + np.arctan(crossover_third / crossover))
    assert pm_third == pytest.approx(expected, abs=0.5)


def test_gain_that_never_falls_fails():
    frequency = np.logspace(-1, 2, 31)
    with pytest.raises(MeasureError, match="never falls"):
        loop.margin(frequency, two_pole(frequency, 150, 2.9e-3, 4e-6))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        loop.measure(str(tmp_path / "loop.txt"))


def test_garbled_file_fails(tmp_path):
    (tmp_path / "loop.txt").write_text("1 2 3\n4 5 6\n")
    with pytest.raises(MeasureError):
        loop.measure(str(tmp_path / "loop.txt"))
    (tmp_path / "shaper_loop.txt").write_text(("0.1 nan" + " 0.1 1" * 7 + "\n") * 3)
    with pytest.raises(MeasureError):
        loop.shaper_measure(str(tmp_path / "shaper_loop.txt"))
