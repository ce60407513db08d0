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


def write_csa_loop(path, true):
    frequency = np.logspace(3, 9, 601)
    voltage = true(frequency) * 1.5 + 0.5
    current = true(frequency) * 3 + 2
    np.savetxt(path, np.column_stack([frequency, voltage.real, frequency, voltage.imag, frequency, current.real, frequency, current.imag]))


def test_csa_file(tmp_path):
    frequency = np.logspace(3, 9, 601)
    true = lambda f: two_pole(f, 1000, 1e-5, 2e-9)
    write_csa_loop(tmp_path / "csa_loop.txt", true)
    figures = loop.csa_measure(str(tmp_path / "csa_loop.txt"))
    pm, crossover, _ = loop.margin(frequency, true(frequency))
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.1)
    assert figures["ugf_mhz"] == pytest.approx(crossover / 1e6, rel=1e-3)


def csa_drives(gm, conductance, feedback=30e-9, pz=300e-9, frequency=100.0):
    """Node voltages and pin currents of a linear CSA for a unit current into in, then into out.

    The core delivers -(gm v_in + G v_out) into out; the feedback network (admittance feedback
    plus sCf) runs from out to in, and the pole-zero network (pz plus sCpz) from out to ground.
    """
    s = 2j * np.pi * frequency
    feedback = feedback + s * 200e-15
    pz = pz + s * 2e-12
    detector = s * 6e-12
    # unknowns v_in, v_out; rows are KCL at in and at out
    matrix = np.array([[detector + feedback, -feedback],
                       [gm - feedback, conductance + feedback + pz]])
    drives = []
    for into_in, into_out in ((1.0, 0.0), (0.0, 1.0)):
        v_in, v_out = np.linalg.solve(matrix, np.array([into_in, into_out]))
        pin = into_in - detector * v_in
        drives.append((v_in, v_out, pin, pz * v_out))
    return drives


def write_csa_gain(path, drives, rows=3):
    columns = []
    for drive in drives:
        for value in drive:
            for part in (np.real(value), np.imag(value)):
                columns += [np.linspace(100, 1000, rows), np.full(rows, part)]
    np.savetxt(path, np.column_stack(columns))


def test_open_loop_gain_known_answer():
    gain, gm, conductance = loop.open_loop_gain(*csa_drives(3e-3, 1.5e-6))
    assert gain == pytest.approx(2000, rel=1e-3)
    assert gm == pytest.approx(3e-3, rel=1e-3)
    assert conductance == pytest.approx(1.5e-6, rel=1e-3)


def test_open_loop_gain_leaves_the_networks_out():
    # a pole-zero network ten times heavier loads out but not the amplifier's own gain
    light = loop.open_loop_gain(*csa_drives(3e-3, 1.5e-6, pz=30e-9))[0]
    heavy = loop.open_loop_gain(*csa_drives(3e-3, 1.5e-6, pz=3e-6))[0]
    assert light == pytest.approx(heavy, rel=1e-3)
    assert loop.open_loop_gain(*csa_drives(3e-3, 3e-6))[0] == pytest.approx(1000, rel=1e-3)


def test_open_loop_gain_drives_are_not_swapped():
    drive_in, drive_out = csa_drives(3e-3, 1.5e-6)
    with pytest.raises(MeasureError):
        loop.open_loop_gain(drive_out, drive_in)


def test_open_loop_gain_needs_independent_drives():
    drive_in, _ = csa_drives(3e-3, 1.5e-6)
    with pytest.raises(MeasureError, match="independent"):
        loop.open_loop_gain(drive_in, drive_in)


def test_csa_main_prints_both_leakages(tmp_path, monkeypatch, capsys):
    true = lambda f: two_pole(f, 1000, 1e-5, 2e-9)
    write_csa_loop(tmp_path / "csa_loop_1n.txt", true)
    write_csa_loop(tmp_path / "csa_loop_10n.txt", lambda f: two_pole(f, 1000, 1e-5, 4e-9))
    write_csa_gain(tmp_path / "csa_gain_1n.txt", csa_drives(3e-3, 1.5e-6))
    write_csa_gain(tmp_path / "csa_gain_10n.txt", csa_drives(3e-3, 2.0e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    loop.csa_main()
    lines = capsys.readouterr().out.splitlines()
    values = dict(line.split(" = ") for line in lines if not line.startswith("pm_deg"))
    assert float(values["open_loop_gain_1n"]) == pytest.approx(2000, rel=1e-3)
    assert float(values["open_loop_gain_10n"]) == pytest.approx(1500, rel=1e-3)
    margins = [float(line.split(" = ")[1]) for line in lines if line.startswith("pm_deg")]
    assert len(margins) == 2 and margins[0] > margins[1]


def test_csa_gain_file_garbled_or_missing_fails(tmp_path):
    path = tmp_path / "csa_gain_1n.txt"
    write_csa_gain(path, csa_drives(3e-3, 1.5e-6))
    data = np.loadtxt(path)
    data[0, 3] = np.nan
    np.savetxt(path, data)
    with pytest.raises(MeasureError):
        loop.csa_gain_measure(str(path))
    np.savetxt(path, data[:, :30])
    with pytest.raises(MeasureError, match="columns"):
        loop.csa_gain_measure(str(path))
    with pytest.raises(MeasureError, match="no such file"):
        loop.csa_gain_measure(str(tmp_path / "csa_gain_10n.txt"))


def shaper_file(tmp_path, stages):
    """A shaper_loop table whose stages have the given loop gains, in that order."""
    frequency = np.logspace(3, 9, 601)
    columns = []
    for stage in stages:
        true = stage(frequency)
        voltage = true * 2 + 1
        current = true * 2 + 1
        for part in (voltage.real, voltage.imag, current.real, current.imag):
            columns += [frequency, part]
    np.savetxt(tmp_path / "shaper_loop.txt", np.column_stack(columns))
    return frequency, str(tmp_path / "shaper_loop.txt")


def slow_stage(frequency):
    return two_pole(frequency, 300, 1e-5, 2e-8)


def fast_stage(frequency):
    return two_pole(frequency, 300, 1e-5, 2e-10)


def test_shaper_file_keeps_stage_order(tmp_path):
    frequency, path = shaper_file(tmp_path, (slow_stage, fast_stage))
    slow, fast = slow_stage(frequency), fast_stage(frequency)
    margins = loop.shaper_measure(path)
    assert margins[0] == pytest.approx(loop.margin(frequency, slow)[0], abs=0.1)
    assert margins[1] == pytest.approx(loop.margin(frequency, fast)[0], abs=0.1)
    assert margins[0] < margins[1]


def test_shaper_file_in_the_other_order(tmp_path):
    frequency, path = shaper_file(tmp_path, (fast_stage, slow_stage))
    slow = slow_stage(frequency)
    margins = loop.shaper_measure(path)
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
