"""Equivalent noise charge from the .noise output spectrum and the pulse height."""

import os

import numpy as np

from measure.pulse import BASELINE_WINDOW, CHARGE_START, charge, peak
from measure.waves import MeasureError, emit, main_guard, read_table, run_dir, window_mean

ELECTRON = 1.602176634e-19
BAND = (100.0, 100e6)


def output_rms(frequency, density, band=BAND):
    """rms of an output noise density (V/sqrt(Hz)) over the band, trapezoidal in frequency."""
    if frequency[0] > band[0] * 1.001 or frequency[-1] < band[1] * 0.999:
        raise MeasureError(f"the spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, not the band {band[0]:g} to {band[1]:g} Hz")
    if np.any(density < 0):
        raise MeasureError("a noise density is negative")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    power = density[inside] ** 2
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency[inside]))))


def enc(rms_volts, volts_per_electron):
    if volts_per_electron <= 0:
        raise MeasureError("the pulse height per electron is not positive")
    return rms_volts / volts_per_electron


def measure(noise_path, pulse_path):
    frequency, (density,) = read_table(noise_path, 1)
    time, (out, charge_fc) = read_table(pulse_path, 2)
    baseline = window_mean(time, out, *BASELINE_WINDOW)
    height, _ = peak(time, out, baseline, CHARGE_START)
    per_electron = height / (charge(charge_fc) * 1e-15 / ELECTRON)
    rms = output_rms(frequency, density)
    return {"enc_e": enc(rms, per_electron), "noise_uv": rms * 1e6}


def main():
    folder = run_dir()
    emit(measure(os.path.join(folder, "noise.txt"), os.path.join(folder, "noise_pulse.txt")))


if __name__ == "__main__":
    main_guard(main)
