# ----------------------------------------------------------------------------
# test_drift_ends.py   temperature ends of the drift bench in their own process
# ----------------------------------------------------------------------------
import stat
from pathlib import Path

import pytest

from txpll import spice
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
cp {params} "params_$3C.json"
echo '{{"0": {{"band": 8, "icp": 20, "vctrl": 0.9, "locked": true, "bandwidth": 2.0e6, "margin": 60.0}}}}' > "trimmed_$3C.json"
echo "ran $2 $3 in $SIGNOFF_DIR"
""")
    monkeypatch.setattr(drift.sys, "executable", script)
    process, sub = drift.start_end(tmp_path, -40)
    found_params, found = drift.finish_end(process, sub, -40)
    assert sub == tmp_path / "-40C"
    assert found == {0: {"band": 8, "icp": 20, "vctrl": 0.9, "locked": True,
                         "bandwidth": 2.0e6, "margin": 60.0}}
    assert "txpll.benches.drift -40 in" in (sub / "command.log").read_text()
    assert found_params


def test_failed_end_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(drift.sys, "executable", fake_python(tmp_path / "python", "exit 1\n"))
    process, sub = drift.start_end(tmp_path, 125)
    with pytest.raises(spice.SimulationError, match="exited 1"):
        drift.finish_end(process, sub, 125)


def test_end_without_its_files_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(drift.sys, "executable", fake_python(tmp_path / "python", "exit 0\n"))
    process, sub = drift.start_end(tmp_path, 125)
    with pytest.raises(spice.SimulationError, match="temperature end 125 C"):
        drift.finish_end(process, sub, 125)


def test_trim_codes_inside_the_measured_ones_pass():
    drift.check_codes({0: {"icp": 16}, 1: {"icp": 19}, 2: {"icp": 32}}, -40)


@pytest.mark.parametrize("code", [15, 33, 48])
def test_trim_code_outside_the_measured_ones_fails(code):
    with pytest.raises(spice.SimulationError, match=f"{{1: {code}}} at 125 C"):
        drift.check_codes({0: {"icp": 19}, 1: {"icp": code}}, 125)
