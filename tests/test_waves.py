import numpy as np
import pytest

from measure.waves import MeasureError, read_table, read_values, window_mean

CASES = __import__("os").path.join(__import__("os").path.dirname(__file__), "cases")


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_table_reads_wrdata_pairs(tmp_path):
    path = write(tmp_path, "t.txt", "0 1 0 5\n1 2 1 6\n2 3 2 7\n")
    time, (a, b) = read_table(path, 2)
    assert list(time) == [0, 1, 2]
    assert list(a) == [1, 2, 3]
    assert list(b) == [5, 6, 7]


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_table(str(tmp_path / "none.txt"), 1)


@pytest.mark.parametrize("text, reason", [
    ("0 1\n1 x\n", "unreadable"),
    ("0 1 0\n1 2 1\n", "columns"),
    ("0 1\n1 nan\n", "not a number"),
    ("0 1\n", "too few"),
    ("1 1\n0 2\n", "monotonic"),
])
def test_table_garbled_fails(tmp_path, text, reason):
    with pytest.raises(MeasureError, match=reason):
        read_table(write(tmp_path, "t.txt", text), 1)


def test_values_read_once(tmp_path):
    path = write(tmp_path, "run.log", "noise\nout_op = 0.301\nvf_op = 3.5e-01\n")
    assert read_values(path, ["out_op", "vf_op"]) == {"out_op": 0.301, "vf_op": 0.35}


@pytest.mark.parametrize("text, reason", [
    ("out_op = 0.3\n", "no line for vf_op"),
    ("out_op = 0.3\nvf_op = abc\n", "not a number"),
    ("out_op = 0.3\nout_op = 0.4\nvf_op = 1\n", "twice"),
    ("out_op = 0.3\nvf_op = inf\n", "inf"),
])
def test_values_missing_or_garbled_fail(tmp_path, text, reason):
    with pytest.raises(MeasureError, match=reason):
        read_values(write(tmp_path, "run.log", text), ["out_op", "vf_op"])


def test_window_mean_weights_by_time():
    # a ramp sampled unevenly still averages to its mid value
    time = np.array([0.0, 0.1, 0.2, 1.0, 2.0])
    trace = time * 2
    assert window_mean(time, trace, 0.0, 2.0) == pytest.approx(2.0)
    assert window_mean(time, trace, 1.0, 2.0) == pytest.approx(3.0)


def test_window_outside_run_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="outside"):
        window_mean(time, time, 0.5, 1.5)
    with pytest.raises(MeasureError, match="empty"):
        window_mean(time, time, 0.5, 0.5)


def test_spice_numbers():
    from measure.waves import spice_number
    assert spice_number("3m") == pytest.approx(3e-3)
    assert spice_number("2meg") == pytest.approx(2e6)
    assert spice_number("1.5e-6") == pytest.approx(1.5e-6)
    assert spice_number("10us") == pytest.approx(10e-6)
    with pytest.raises(MeasureError):
        spice_number("fast")


DC_FAILED = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"


def test_operating_point_checks(tmp_path):
    from measure.waves import check_operating_point
    long_deck = write(tmp_path, "long.sp", "* deck\n.control\noptran 1 1 1 1u 3m 0\nop\n.endc\n")
    short_deck = write(tmp_path, "short.sp", "* deck\n.control\noptran 1 1 1 1u 1m 0\nop\n.endc\n")
    plain_deck = write(tmp_path, "plain.sp", "* deck\n.control\nop\n.endc\n")
    converged = write(tmp_path, "good.log", "Warning: Dynamic gmin stepping failed\nNote: Source stepping completed\n")
    fallback = write(tmp_path, "fallback.log", DC_FAILED)
    unfinished = write(tmp_path, "unfinished.log", "Note: Transient op started\n")
    check_operating_point(converged, plain_deck)
    check_operating_point(fallback, long_deck)
    with pytest.raises(MeasureError, match="less than"):
        check_operating_point(fallback, short_deck)
    with pytest.raises(MeasureError, match="default"):
        check_operating_point(fallback, plain_deck)
    with pytest.raises(MeasureError, match="did not finish"):
        check_operating_point(unfinished, long_deck)
    with pytest.raises(MeasureError, match="no such file"):
        check_operating_point(str(tmp_path / "none.log"), long_deck)
