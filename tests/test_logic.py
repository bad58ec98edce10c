# ----------------------------------------------------------------------------
# test_logic.py     trim arithmetic of the pll_ctrl sequencer
# ----------------------------------------------------------------------------
import json
import re

import pytest

from txpll import characterise
from txpll.logic import (CODE_MAX, CODE_MIN, CORNERS, TRIM_CODE, BenchError, params_path,
                         stale_tables, trim_code, trim_constants)

TARGET = 72
OFFSET = 6


@pytest.mark.parametrize("difference", range(1, 400))
def test_code_is_rounded_quotient(difference):
    exact = TRIM_CODE * TARGET / difference
    code = trim_code(difference, TARGET)
    if CODE_MIN < code < CODE_MAX:
        assert abs(code - exact) <= 0.5
    else:
        assert code == min(max(round(exact + 1e-9), CODE_MIN), CODE_MAX)


def test_half_rounds_up():
    assert trim_code(64, 72) == 18
    assert trim_code(768, 72) == 2          # 1.5
    assert trim_code(461, 72) == 2          # 2.499


def test_limits():
    assert trim_code(0, TARGET) == CODE_MAX
    assert trim_code(-5, TARGET) == CODE_MAX
    assert trim_code(10, TARGET) == CODE_MAX
    assert trim_code(5000, TARGET) == CODE_MIN


@pytest.mark.parametrize("true_difference", [30, 36, 40, 48])
@pytest.mark.parametrize("miscount", [-2, -1, 0, 1, 2])
def test_two_counts_of_error(true_difference, miscount):
    # loop gain after the trim over its target, the count off by up to two
    measured = true_difference + miscount
    code = trim_code(measured, TARGET)
    gain = code * true_difference / (TRIM_CODE * TARGET)
    budget = abs(miscount) / measured + 0.5 * true_difference / (TRIM_CODE * TARGET) + 1e-9
    assert abs(gain - 1) <= budget
    if true_difference == 36:
        assert abs(gain - 1) <= 0.08


def test_offset_is_taken_after_rounding():
    assert trim_code(64, TARGET, OFFSET) == trim_code(64, TARGET) - OFFSET
    assert trim_code(40, TARGET, OFFSET) == 23            # 28.8 rounds to 29
    assert trim_code(5000, TARGET, OFFSET) == CODE_MIN
    assert trim_code(10, TARGET, OFFSET) == CODE_MAX


@pytest.mark.parametrize("true_difference", [30, 36, 40, 48])
@pytest.mark.parametrize("miscount", [-2, -1, 0, 1, 2])
def test_two_counts_of_error_with_offset(true_difference, miscount):
    # pulse gain goes as code + OFFSET
    measured = true_difference + miscount
    code = trim_code(measured, TARGET, OFFSET)
    gain = (code + OFFSET) * true_difference / (TRIM_CODE * TARGET)
    budget = abs(miscount) / measured + 0.5 * true_difference / (TRIM_CODE * TARGET) + 1e-9
    assert abs(gain - 1) <= budget


def test_trim_constants_from_the_rtl(tmp_path):
    assert trim_constants() == (TARGET, OFFSET)
    garbled = tmp_path / "pll_ctrl.sv"
    garbled.write_text("module pll_ctrl #(parameter int TRIM_TARGET = 77) ();\nendmodule\n")
    with pytest.raises(BenchError):
        trim_constants(garbled)


# ----------------------------------------------------------------------------
# Digests of the committed tables
# ----------------------------------------------------------------------------

def test_committed_tables_match_their_files():
    stale_tables([params_path(corner) for corner in CORNERS])


def table_copy(folder, name, change=None):
    """A table in folder holding the digests of the files now, one changed if asked."""
    params = json.loads(params_path("tt").read_text())
    params["digests"] = characterise.digests()
    if change:
        params["digests"][change] = "0" * 64
    path = folder / name
    path.write_text(json.dumps(params))
    return path


def test_changed_digest_fails_naming_the_table(tmp_path):
    intact = table_copy(tmp_path, "model_params_ss.json")
    stale_tables([intact])
    changed = table_copy(tmp_path, "model_params_tt.json", "bench/model/pump.spice")
    with pytest.raises(BenchError, match=re.escape(str(changed))) as error:
        stale_tables([intact, changed])
    assert "bench/model/pump.spice" in str(error.value)
    assert str(intact) not in str(error.value)


def test_table_without_digests_fails(tmp_path):
    path = tmp_path / "model_params_ff.json"
    params = json.loads(params_path("ff").read_text())
    params.pop("digests", None)
    path.write_text(json.dumps(params))
    with pytest.raises(BenchError, match="model_params_ff.json: records no digests"):
        stale_tables([path])


def test_missing_or_garbled_table_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ not json")
    with pytest.raises(BenchError, match="missing.json"):
        stale_tables([tmp_path / "missing.json"])
    with pytest.raises(BenchError, match="garbled.json"):
        stale_tables([garbled])
