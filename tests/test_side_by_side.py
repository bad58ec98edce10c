# ----------------------------------------------------------------------------
# test_side_by_side.py   block measurements in processes of their own
# ----------------------------------------------------------------------------
import os
from pathlib import Path

import pytest

from txpll import characterise, spice


def write_here(text):
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / "table.txt").write_text(text)
    return folder.name, os.getpid()


def fail_here(text):
    raise spice.SimulationError(text)


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path


def test_each_task_writes_in_its_own_subfolder(run_folder):
    found = characterise.side_by_side([(f"part{k}", write_here, (f"table {k}",)) for k in range(5)],
                                      workers=2)
    assert [name for name, _ in found] == [f"part{k}" for k in range(5)]
    for k in range(5):
        assert (run_folder / f"part{k}" / "table.txt").read_text() == f"table {k}"
    assert all(pid != os.getpid() for _, pid in found)
    assert os.environ["SIGNOFF_DIR"] == str(run_folder)


def test_a_failed_task_raises_its_error(run_folder):
    with pytest.raises(spice.SimulationError, match="band 3 does not oscillate"):
        characterise.side_by_side([("good", write_here, ("x",)),
                                   ("bad", fail_here, ("band 3 does not oscillate",))])


def point(gain, width):
    return {"pulse_gain_a": gain, "up_gain_a": 1.1 * gain, "dn_bend_gain_a": 0.95 * gain,
            "dn_gain_a": 0.85 * gain,
            "offset_c": 1e-16, "up_dc_a": 0.9 * gain, "dn_dc_a": 0.91 * gain,
            "up_width_s": width, "dn_width_s": width + 2e-12}


def test_pump_tables_take_codes_in_any_order():
    points = len(characterise.PUMP_POINTS)
    results = [(code, [point(code * 3e-6 + k * 1e-7, 400e-12) for k in range(points)],
                900e-12 if code == characterise.DROOP_POINT[0] else None)
               for code in reversed(characterise.PUMP_CODES)]
    tables, reset = characterise.pump_tables(results)
    assert tables["codes"] == list(characterise.PUMP_CODES)
    for row, code in zip(tables["pulse_gain_a"], characterise.PUMP_CODES):
        assert row == pytest.approx([code * 3e-6 + k * 1e-7 for k in range(points)])
    assert tables["droop_s"] == 900e-12
    assert tables["bend_s"] == -characterise.PUMP_OFFSETS[0] > 0
    assert reset == pytest.approx(401e-12)


def test_pump_tasks_start_with_the_droop_code():
    tasks = characterise.pump_tasks()
    assert tasks[0][0] == f"pump{characterise.DROOP_POINT[0]}"
    assert sorted(args[0] for _, _, args in tasks) == sorted(characterise.PUMP_CODES)
