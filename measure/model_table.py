"""The model bench's figures and parameters at every corner and leakage, as RST tables."""

import argparse
import math
import os
import sys

from measure.waves import VALUE_LINE, MeasureError

FIGURES = (
    ("shift_mv", "Model shift (mV)"),
    ("transistor_shift_mv", "Transistor shift (mV)"),
    ("agreement_mv", "Agreement (mV)"),
    ("asymptotic_mv", "5000 pulses (mV)"),
    ("rate_step_mv", "Rate step (mV)"),
    ("model_shift_no_late_mv", "Shift, no late share (mV)"),
    ("model_tail_mv", "Tail at 1.85 µs (mV)"),
    ("model_late_tail_mv", "Of it, late share (mV)"),
)

PARAMETERS = (
    ("csa_late_share_pct", "Late share (%)"),
    ("shaper_transresistance_kohm", "R_T (kΩ)"),
    ("amp_gain", "Gd"),
    ("amp_tau_us", "Amp pole (µs)"),
    ("mp_slew_mv_us", "Idp/C1 (mV/µs)"),
    ("tau1_us", "τ1 (µs)"),
    ("mp_slope_mv", "nVT (mV)"),
    ("mn_slew_mv_ms", "Idn/C2 (mV/ms)"),
    ("tau2_ms", "τ2 (ms)"),
    ("mo_gm_us", "g_o (µS)"),
    ("mp_coupling_pct", "ve into vl (%)"),
)


def pulse_figures(spec_folder, corner, leakage):
    """tail_mv and residue_mv of the pulse bench's run at a corner and leakage (in nA)."""
    path = os.path.join(spec_folder, "pulse", f"{corner}_ileak_{leakage:g}n", "post.log")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    found = {}
    with open(path, errors="replace") as log:
        for line in log:
            match = VALUE_LINE.match(line)
            if match and match.group(1) in ("tail_mv", "residue_mv"):
                found[match.group(1)] = float(match.group(2))
    if set(found) != {"tail_mv", "residue_mv"} or not all(math.isfinite(value) for value in found.values()):
        raise MeasureError(f"{path}: no finite tail_mv and residue_mv")
    return found


def tail_rows(places):
    """The shift against the tail that the next pulse meets, on the transistors and in the model."""
    lines = []
    for corner, spec_folder, point in places:
        blocks = read_log(os.path.join(spec_folder, "model", point, "command.log"))
        for leakage in sorted(blocks):
            model = blocks[leakage]
            missing = [name for name in ("shift_mv", "transistor_shift_mv", "model_tail_mv", "model_shift_no_late_mv") if name not in model]
            if missing:
                raise MeasureError(f"the model run at {corner}, {leakage:g} nA prints no {', '.join(missing)}")
            pulse = pulse_figures(spec_folder, point, leakage)
            values = [pulse["tail_mv"], pulse["residue_mv"], pulse["tail_mv"] + model["transistor_shift_mv"],
                      model["model_tail_mv"], model["model_tail_mv"] + model["shift_mv"],
                      model["shift_mv"] - model["model_shift_no_late_mv"]]
            lines.append([corner, f"{leakage:g} nA"] + [f"{value:.3g}" for value in values])
    return lines


TAIL_HEADER = ["Corner", "Leakage", "Tail (mV)", "Residue (mV)", "Shift + tail (mV)",
               "Model tail (mV)", "Model shift + tail (mV)", "Late share's shift (mV)"]


def read_log(path):
    """{leakage in nA: {name: value}} from a model bench's output, one block a leakage."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    blocks = {}
    current = None
    with open(path, errors="replace") as log:
        for number, line in enumerate(log, 1):
            if not line.strip():
                continue
            match = VALUE_LINE.match(line)
            if not match:
                raise MeasureError(f"{path}:{number}: not a 'name = number' line: {line.strip()}")
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {name} is not a number: {text}") from error
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is {text}")
            if name == "ileak_na":
                if value in blocks:
                    raise MeasureError(f"{path}:{number}: a second block for {value:g} nA")
                current = blocks[value] = {}
            elif current is None:
                raise MeasureError(f"{path}:{number}: {name} comes before any ileak_na line")
            elif name in current:
                raise MeasureError(f"{path}:{number}: {name} printed twice for one leakage")
            else:
                current[name] = value
    if not blocks:
        raise MeasureError(f"{path}: no leakage block")
    return blocks


def rows(places, columns):
    """One line a leakage at each place, a place being (label, spec folder, run point)."""
    lines = []
    for corner, spec_folder, point in places:
        blocks = read_log(os.path.join(spec_folder, "model", point, "command.log"))
        for leakage in sorted(blocks):
            missing = [name for name, _ in columns if name not in blocks[leakage]]
            if missing:
                raise MeasureError(f"the model run at {corner}, {leakage:g} nA prints no {', '.join(missing)}")
            lines.append([corner, f"{leakage:g} nA"] + [f"{blocks[leakage][name]:.4g}" for name, _ in columns])
    return lines


def table(title, header, lines):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *lines)]
    rule = "   " + "  ".join("=" * width for width in widths)
    body = [f".. table:: {title}", "", rule, "   " + "  ".join(h.ljust(w) for h, w in zip(header, widths)), rule]
    body += [("   " + "  ".join(item.ljust(w) for item, w in zip(line, widths))).rstrip() for line in lines]
    return body + [rule, ""]


def document(run, places, tail=True):
    figures = rows(places, FIGURES)
    parameters = rows(places, PARAMETERS)
    lines = [f".. Generated by measure/model_table.py from the model bench of the {run}. Do not edit.", ""]
    lines += table("Model and transistors on the train", ["Corner", "Leakage"] + [label for _, label in FIGURES], figures)
    lines += table("Model parameters from the block runs", ["Corner", "Leakage"] + [label for _, label in PARAMETERS], parameters)
    if tail:
        lines += table("Shift against the pulse tail", TAIL_HEADER, tail_rows(places))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.model_table", description="The model bench's tables.")
    parser.add_argument("--run", required=True, help='name of the run, e.g. "CI run of commit 04c7d2d"')
    parser.add_argument("--output", required=True)
    parser.add_argument("--place", action="append", default=[], metavar="LABEL=SPEC_FOLDER=POINT",
                        help="a model run of another folder, such as a crossing; leaves out the tail table")
    parser.add_argument("spec_folder", nargs="?", help="the channel's sign-off spec folder (build/signoff/channel/spec)")
    parser.add_argument("corners", nargs="*")
    arguments = parser.parse_args(argv)
    try:
        places = [(corner, arguments.spec_folder, corner) for corner in arguments.corners]
        for entry in arguments.place:
            parts = entry.split("=")
            if len(parts) != 3 or not all(parts):
                raise MeasureError(f"{entry!r} is not LABEL=SPEC_FOLDER=POINT")
            places.append(tuple(parts))
        if not places or (arguments.corners and not arguments.spec_folder):
            raise MeasureError("give a spec folder with its corners, or places")
        text = document(arguments.run, places, tail=not arguments.place)
    except MeasureError as error:
        print(f"model table: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as output:
        output.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
