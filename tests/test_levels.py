import numpy as np
import pytest

from measure import levels, settled
from measure.waves import MeasureError


@pytest.mark.parametrize("order", [("out", "vf"), ("vf", "out")])
def test_rail_margin_picks_the_worst_either_way(order):
    values = {order[0]: 0.30, order[1]: 1.05}
    assert levels.rail_margin(values, 1.08) == pytest.approx(0.03)


def test_rail_margin_lower_rail():
    assert levels.rail_margin({"out": 0.3, "vf": 0.02, "ve": 0.5}, 1.2) == pytest.approx(0.02)


def test_transient_must_confirm_operating_point():
    time = np.linspace(0, 50e-6, 51)
    levels.confirm(time, np.full_like(time, 0.3002), 0.3)
    with pytest.raises(MeasureError, match="moves"):
        levels.confirm(time, np.full_like(time, 0.305), 0.3)


def leakage_run(step_mv, still=True):
    time = np.linspace(0, 1e-3, 10001)
    out = np.where(time < 21e-6, 0.3, 0.3 + step_mv * 1e-3 * (1 - np.exp(-(time - 21e-6) / 20e-6)))
    if not still:
        # the holder's slow recovery, 7 mV/ms
        out = out + 7.0 * np.clip(time - 500e-6, 0, None)
    return time, out


@pytest.mark.parametrize("step", [1.5, -0.8])
def test_leakage_change(step):
    assert settled.leakage_change(*leakage_run(step)) == pytest.approx(step, abs=1e-3)


def test_leakage_not_settled_fails():
    with pytest.raises(MeasureError, match="still moves"):
        settled.leakage_change(*leakage_run(0.5, still=False))


def test_power_from_supply_current():
    time = np.linspace(0, 20e-6, 201)
    current = np.full_like(time, -200e-6)  # drawn out of the source
    assert settled.power(time, current, 1.2, (5e-6, 20e-6)) == pytest.approx(240.0)
    with pytest.raises(MeasureError):
        settled.power(time, -current, 1.2, (5e-6, 20e-6))
