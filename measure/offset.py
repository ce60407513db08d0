"""Level held by the holder alone about V_BL, confirmed by a transient from the operating point."""

import os

from measure.levels import confirm
from measure.waves import emit, main_guard, read_table, read_values, run_dir


def offset_mv(out, vbl):
    return (out - vbl) * 1e3


def main():
    folder = run_dir()
    values = read_values(os.path.join(folder, "run.log"), ["out_op", "vbl_op"])
    time, (out,) = read_table(os.path.join(folder, "offset.txt"), 1)
    confirm(time, out, values["out_op"])
    emit({"offset_mv": offset_mv(values["out_op"], values["vbl_op"])})


if __name__ == "__main__":
    main_guard(main)
