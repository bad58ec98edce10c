# ----------------------------------------------------------------------------
# test_drift_ends.py   temperature and supply ends of the drift bench
# ----------------------------------------------------------------------------
import stat
from pathlib import Path

import pytest

from txpll import characterise, spice
from txpll.benches import drift

CASES = Path(__file__).parent / "cases"


def fake_python(path, body):
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


def test_end_runs_in_its_own_folder_and_returns_its_loops(tmp_path, monkeypatch):
    params = CASES / "model_params_tt.json"
    script = fake_python(tmp_path / "python", f"""
cd "$SIGNOFF_DIR" || exit 3
cp {params} "params_$3C_$4V.json"
echo '{{"0": {{"band": 8, "icp": 20, "vctrl": 0.9, "locked": true, "bandwidth": 2.0e6, "margin": 60.0}}}}' > "trimmed_$3C_$4V.json"
echo "ran $2 $3 $4 in $SIGNOFF_DIR at $SIGNOFF_VDD V"
""")
    monkeypatch.setattr(drift.sys, "executable", script)
    process, sub = drift.start_end(tmp_path, (-40, 1.89))
    found_params, found = drift.finish_end(process, sub, (-40, 1.89))
    assert sub == tmp_path / "-40C_1.89V"
    assert found == {0: {"band": 8, "icp": 20, "vctrl": 0.9, "locked": True,
                         "bandwidth": 2.0e6, "margin": 60.0}}
    assert "txpll.benches.drift -40 1.89 in" in (sub / "command.log").read_text()
    assert "at 1.89 V" in (sub / "command.log").read_text()
    assert found_params


def test_failed_end_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(drift.sys, "executable", fake_python(tmp_path / "python", "exit 1\n"))
    process, sub = drift.start_end(tmp_path, (125, 1.71))
    with pytest.raises(spice.SimulationError, match="exited 1"):
        drift.finish_end(process, sub, (125, 1.71))


def test_end_without_its_files_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(drift.sys, "executable", fake_python(tmp_path / "python", "exit 0\n"))
    process, sub = drift.start_end(tmp_path, (125, 1.71))
    with pytest.raises(spice.SimulationError, match="end 125 C and 1.71 V"):
        drift.finish_end(process, sub, (125, 1.71))


def test_trim_codes_inside_the_measured_ones_pass():
    drift.check_codes({0: {"icp": 16}, 1: {"icp": 23}, 2: {"icp": 32}}, (-40, 1.89))


@pytest.mark.parametrize("code", [8, 15, 33, 48])
def test_trim_code_outside_the_measured_ones_fails(code):
    with pytest.raises(spice.SimulationError, match=f"{{1: {code}}} at 125 C and 1.71 V"):
        drift.check_codes({0: {"icp": 19}, 1: {"icp": code}}, (125, 1.71))


@pytest.mark.parametrize("corner, pair", [("tt", ((-40, 1.89), (125, 1.71))),
                                          ("ss", ((-40, 1.71), (125, 1.89))),
                                          ("ff", ((-40, 1.71), (125, 1.89)))])
def test_each_corner_runs_its_diagonal(corner, pair, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    assert drift.ends() == pair


def test_end_header_changes_temperature_and_supply_alone(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.option seed=1\n.temp 125\n.param vdd=1.71\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    path = characterise.header_at(-40, 1.89)
    assert path.name == "header_-40C_1.89V.spice"
    assert path.read_text().splitlines()[1:] == ["* ss", ".option seed=1", ".temp -40", ".param vdd=1.89"]
    header.write_text("* ss\n.temp 125\n")
    with pytest.raises(spice.SimulationError, match="0 .param vdd lines"):
        characterise.header_at(-40, 1.89)
