"""Phase margin of a loop from a series voltage injection.

The deck injects between the loop's output a and its input b. The return ratio is
T = -v(a)/v(b), positive and real at low frequency for a negative loop.
"""

import os

import numpy as np

from measure.waves import MeasureError, emit, main_guard, read_table, run_dir


def return_ratio(a_real, a_imag, b_real, b_imag):
    b = b_real + 1j * b_imag
    if np.any(np.abs(b) == 0):
        raise MeasureError("the injected node has zero amplitude")
    return -(a_real + 1j * a_imag) / b


def margin(frequency, ratio):
    """(phase margin in degrees, crossover in Hz, low-frequency gain) of a return ratio."""
    magnitude = np.abs(ratio)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at the lowest frequency, so it has no crossover")
    if np.real(ratio[0]) <= 0:
        raise MeasureError("the loop is positive at low frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("the loop gain never falls below one")
    i = below[0]
    # log-log interpolation of the crossover
    fraction = np.log(magnitude[i - 1]) / (np.log(magnitude[i - 1]) - np.log(magnitude[i]))
    crossover = float(np.exp(np.log(frequency[i - 1]) + fraction * (np.log(frequency[i]) - np.log(frequency[i - 1]))))
    phase = np.unwrap(np.angle(ratio))
    phase_at = float(np.interp(np.log(crossover), np.log(frequency), phase))
    return float(180.0 + np.degrees(phase_at)), crossover, float(magnitude[0])


def measure(path):
    frequency, (a_real, a_imag, b_real, b_imag) = read_table(path, 4)
    pm, crossover, gain = margin(frequency, return_ratio(a_real, a_imag, b_real, b_imag))
    return {"pm_deg": pm, "crossover_khz": crossover / 1e3, "loop_gain": gain}


def main():
    emit(measure(os.path.join(run_dir(), "loop.txt")))




def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from the voltage and current return ratios of a double injection."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def csa_measure(path):
    """CSA margin from benches/csa_loop.sp: the two return ratios, each as real and imaginary parts."""
    frequency, (tv_real, tv_imag, ti_real, ti_imag) = read_table(path, 4)
    ratio = middlebrook(tv_real + 1j * tv_imag, ti_real + 1j * ti_imag)
    pm, crossover, _ = margin(frequency, ratio)
    return {"pm_deg": pm, "ugf_mhz": crossover / 1e6}


def open_loop_gain(drive_in, drive_out):
    """The CSA's own gain gm/G from two small-signal drives at a low frequency, the loop closed.

    Each drive gives (v_in, v_out, i_feedback, i_pz): the voltages of in and out and the
    currents into the in pin and into the pz pin. The amplifier's core delivers
    -(gm v_in + G v_out) into out, which meets the injected current, the pole-zero network's
    current and the feedback network's current (the in pin's, as every capacitor is open).
    The networks are left out of G on purpose: their admittance N (g_f + s Cf) vanishes at the
    reset's decay, so they do not load the amplifier for the late part of the charge.
    """
    rows = []
    for v_in, v_out, i_pin, i_pz, injected in (drive_in + (0.0,), drive_out + (1.0,)):
        rows.append(([v_in, v_out], injected + i_pin - i_pz))
    matrix = np.array([row[0] for row in rows])
    if abs(np.linalg.det(matrix)) <= 1e-12 * np.abs(matrix).max() ** 2:
        raise MeasureError("the two drives are not independent, so gm and G can't be told apart")
    gm, conductance = np.linalg.solve(matrix, np.array([row[1] for row in rows]))
    if gm.real <= 0 or conductance.real <= 0:
        raise MeasureError(f"gm {gm.real:.3g} S and G {conductance.real:.3g} S must both be positive")
    return float(abs(gm / conductance)), float(gm.real), float(conductance.real)


def csa_gain_measure(path):
    """Open-loop gain from benches/csa_loop.sp at the lowest frequency of its table."""
    _, traces = read_table(path, 16)
    parts = [traces[2 * k][0] + 1j * traces[2 * k + 1][0] for k in range(8)]
    return open_loop_gain(tuple(parts[:4]), tuple(parts[4:]))


CSA_LEAKAGES = ("1n", "10n")


def csa_main():
    folder = run_dir()
    for leakage in CSA_LEAKAGES:
        figures = csa_measure(os.path.join(folder, f"csa_loop_{leakage}.txt"))
        gain, gm, conductance = csa_gain_measure(os.path.join(folder, f"csa_gain_{leakage}.txt"))
        # both leakages print the margin under one name, so both are judged
        print(f"pm_deg = {figures['pm_deg']:.6g}")
        emit({f"ugf_mhz_{leakage}": figures["ugf_mhz"], f"open_loop_gain_{leakage}": gain,
              f"input_gm_ms_{leakage}": gm * 1e3, f"output_conductance_us_{leakage}": conductance * 1e6})


def shaper_measure(path):
    """Margins of both shaper stages from benches/shaper_loop.sp, stage 1 first."""
    frequency, traces = read_table(path, 8)
    margins = []
    for stage in range(2):
        tv_real, tv_imag, ti_real, ti_imag = traces[4 * stage:4 * stage + 4]
        pm, _, _ = margin(frequency, middlebrook(tv_real + 1j * tv_imag, ti_real + 1j * ti_imag))
        margins.append(pm)
    return margins


def shaper_main():
    # both stages print under one name, so both are judged
    for pm in shaper_measure(os.path.join(run_dir(), "shaper_loop.txt")):
        print(f"pm_deg = {pm:.6g}")


if __name__ == "__main__":
    import sys
    mains = {"csa": csa_main, "shaper": shaper_main}
    main_guard(mains[sys.argv[1]] if sys.argv[1:] else main)
