"""Operating levels of the holder: offset and distance from the rails, confirmed by a transient."""

import os

from measure.waves import MeasureError, emit, main_guard, read_table, read_values, run_dir

AGREEMENT = 1e-3
NODES = ("out", "ve", "vl", "vf")


def rail_margin(levels, vdd):
    """Least distance of any node from either rail."""
    return min(min(value, vdd - value) for value in levels.values())


def confirm(time, out, operating_point, agreement=AGREEMENT):
    """The transient from the operating point must stay at it, else the point is not an equilibrium."""
    moved = abs(out[-1] - operating_point)
    if moved > agreement:
        raise MeasureError(f"out moves {moved * 1e3:.2f} mV away from the operating point in the transient")


def main():
    folder = run_dir()
    names = [f"{node}_op" for node in NODES] + ["vdd_op", "vbl_op"]
    values = read_values(os.path.join(folder, "run.log"), names)
    time, (out,) = read_table(os.path.join(folder, "levels.txt"), 1)
    confirm(time, out, values["out_op"])
    levels = {node: values[f"{node}_op"] for node in NODES}
    emit({
        "offset_mv": (values["out_op"] - values["vbl_op"]) * 1e3,
        "rail_margin_mv": rail_margin(levels, values["vdd_op"]) * 1e3,
    })


if __name__ == "__main__":
    main_guard(main)
