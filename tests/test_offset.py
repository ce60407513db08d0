import numpy as np
import pytest

from measure import offset
from measure.waves import MeasureError


def write_run(folder, out="0.3025", vbl="0.3", level=0.3025, rows=51):
    lines = []
    if out is not None:
        lines.append(f"out_op = {out}")
    if vbl is not None:
        lines.append(f"vbl_op = {vbl}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    if rows:
        time = np.linspace(0, 50e-6, rows)
        np.savetxt(folder / "offset.txt", np.column_stack([time, np.full_like(time, level)]))


def measured(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    offset.main()
    return capsys.readouterr().out


def test_offset_is_held_level_minus_vbl(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    assert measured(tmp_path, monkeypatch, capsys).strip() == "offset_mv = 2.5"


def test_offset_sign_below_vbl(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, out="0.2975", level=0.2975)
    assert measured(tmp_path, monkeypatch, capsys).strip() == "offset_mv = -2.5"


@pytest.mark.parametrize("broken", [
    dict(out=None), dict(vbl=None), dict(out="nan"), dict(out="0.30x"), dict(rows=0), dict(rows=1),
    dict(level=0.31),
])
def test_missing_garbled_or_unsettled_fails(tmp_path, monkeypatch, capsys, broken):
    write_run(tmp_path, **broken)
    with pytest.raises(MeasureError):
        measured(tmp_path, monkeypatch, capsys)
