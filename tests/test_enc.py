import numpy as np
import pytest

from measure import enc, pulse
from measure.waves import MeasureError
from tests.test_pulse import cr_rc2


def test_white_spectrum_rms():
    frequency = np.logspace(2, 8, 601)
    density = np.full_like(frequency, 1e-7)
    assert enc.output_rms(frequency, density) == pytest.approx(1e-7 * np.sqrt(1e8 - 100), rel=1e-9)


def test_band_edges_count():
    frequency = np.logspace(1, 9, 801)
    density = np.where(frequency < 1e6, 2e-7, 0.0)
    assert enc.output_rms(frequency, density) == pytest.approx(2e-7 * np.sqrt(1e6 - 100), rel=0.02)


def test_spectrum_short_of_band_fails():
    frequency = np.logspace(3, 8, 100)
    with pytest.raises(MeasureError, match="not the band"):
        enc.output_rms(frequency, np.ones_like(frequency))


def test_enc_from_files(tmp_path):
    frequency = np.logspace(2, 8, 601)
    density = np.full_like(frequency, 1e-7)
    np.savetxt(tmp_path / "noise.txt", np.column_stack([frequency, density]))
    time = np.arange(0, 4e-6, 1e-9)
    out = 0.3 + cr_rc2(time, pulse.CHARGE_CENTRE, 200e-9, 0.2)
    np.savetxt(tmp_path / "noise_pulse.txt", np.column_stack([time, out, time, np.full_like(time, 10.0)]))
    figures = enc.measure(str(tmp_path / "noise.txt"), str(tmp_path / "noise_pulse.txt"))
    electrons = 10e-15 / enc.ELECTRON
    expected = 1e-7 * np.sqrt(1e8 - 100) / (0.2 / electrons)
    assert figures["enc_e"] == pytest.approx(expected, rel=1e-3)


def test_zero_gain_fails():
    with pytest.raises(MeasureError):
        enc.enc(1e-3, 0.0)
