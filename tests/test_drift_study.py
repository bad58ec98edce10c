# ----------------------------------------------------------------------------
# test_drift_study.py   pump supply law of the drift study
# ----------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from txpll import drift_study

CASES = Path(__file__).parent / "cases"


def end_table(tmp_path, vdd):
    params = json.loads((CASES / "model_params_tt.json").read_text())
    params["vdd_v"] = vdd
    path = tmp_path / "source.json"
    path.write_text(json.dumps(params))
    return params, path


@pytest.mark.parametrize("exponent", [1, 0, -1, -2])
def test_pump_tables_follow_the_new_law(tmp_path, exponent):
    original, path = end_table(tmp_path, 1.71)
    scaled = json.loads(json.dumps(original))
    drift_study.scaled(path, exponent, tmp_path / "out" / "params.json")
    written = json.loads((tmp_path / "out" / "params.json").read_text())
    factor = (1.71 / 1.8) ** (exponent - 1)
    for key in drift_study.PUMP_TABLES:
        for row, new_row in zip(original["pump"][key], written["pump"][key]):
            assert new_row == pytest.approx([value * factor for value in row])
    assert written["vco"] == scaled["vco"]
    assert written["filter"] == scaled["filter"]


def test_law_of_one_leaves_the_tables(tmp_path):
    original, path = end_table(tmp_path, 1.89)
    drift_study.scaled(path, 1, tmp_path / "params.json")
    written = json.loads((tmp_path / "params.json").read_text())
    assert written["pump"] == original["pump"]


def test_rows_from_the_configuration_and_the_limits():
    from txpll import spice

    row = spice.spec_row("drift_bandwidth", drift_study.CONFIG)
    assert (row["min"], row["max"]) == (1.5, 2.5)
    assert spice.spec_row("duty_cycle")["min"] == 46
    with pytest.raises(KeyError, match="no nokit_row row"):
        spice.spec_row("nokit_row")


def test_a_run_folder_without_two_ends_fails(tmp_path):
    (tmp_path / "tt" / "-40C_1.89V").mkdir(parents=True)
    with pytest.raises(ValueError, match="two end folders"):
        drift_study.study_corner(tmp_path / "tt", 1, {}, tmp_path / "out")
