import numpy as np
import pytest

from measure import startup
from measure.waves import MeasureError


def test_settles_from_above_and_below():
    time = np.linspace(0, 3e-3, 3001)
    for sign in (1, -1):
        out = 0.3 + sign * 0.05 * np.exp(-time / 0.1e-3)
        # 50 mV decays to 2 mV after ln(25) time constants
        assert startup.settle_time(time, out, 0.3) == pytest.approx(0.1e-3 * np.log(25), rel=1e-3)


def test_final_value_is_the_operating_point_not_the_end():
    # out stuck at a rail is flat at the end, but far from its operating point: it never settles
    time = np.linspace(0, 3e-3, 3001)
    out = np.zeros_like(time)
    assert startup.settle_time(time, out, 0.3) == pytest.approx(3e-3)


def test_slow_recovery_reads_as_the_whole_run():
    time = np.linspace(0, 3e-3, 3001)
    out = 0.3 - 0.02 + 9.0 * time  # 9 mV/ms, still 7 mV low at 3 ms
    assert startup.settle_time(time, out, 0.3) == pytest.approx(3e-3)


def test_short_run_is_refused(tmp_path, monkeypatch):
    time = np.linspace(0, 1e-3, 101)
    np.savetxt(tmp_path / "startup.txt", np.column_stack([time, np.full_like(time, 0.3)]))
    (tmp_path / "run.log").write_text("out_op = 0.3\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="shorter"):
        startup.main()


def test_always_inside_band():
    time = np.linspace(0, 1e-3, 11)
    assert startup.settle_time(time, np.full_like(time, 0.301), 0.3) == 0.0


def bias_run(tau, final=10e-6):
    time = np.linspace(0, 200e-6, 20001)
    current = np.where(time < 5e-6, 0.0, final * (1 - np.exp(-(time - 5e-6) / tau)))
    return time, current


def test_bias_start_known_answer():
    # 1 % band reached ln(100) tau after 5 us
    time, current = bias_run(10e-6)
    expected = 5e-6 + 10e-6 * np.log(100) - startup.RAMP_END
    assert startup.bias_start(time, current, 10e-6) == pytest.approx(expected, abs=0.02e-6)


def test_bias_start_before_ramp_end_is_zero():
    time, current = bias_run(0.5e-6)
    assert startup.bias_start(time, current, 10e-6) == 0.0


@pytest.mark.parametrize("operating_point, reason", [(0.0, "off"), (12e-6, "not at the operating point")])
def test_bias_that_did_not_start_fails(operating_point, reason):
    time, current = bias_run(10e-6)
    with pytest.raises(MeasureError, match=reason):
        startup.bias_start(time, current, operating_point)


def test_bias_still_moving_fails():
    time, current = bias_run(60e-6)
    with pytest.raises(MeasureError):
        startup.bias_start(time, current, current[-1])
