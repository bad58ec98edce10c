# ----------------------------------------------------------------------------
# test_spice.py   waveform and log readers on small saved cases
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from txpll.measure import crossings
from txpll import spice
from txpll.spice import SimulationError, measures, wrdata

CASES = Path(__file__).parent / "cases"

LOG = """
Circuit: * pfdcp bench
  spur_level          =  -4.123400e+01 at=  1.000000e-06
tstart = 1.000000e-07
Vctrl = 8.5e-01
"""


def test_wrdata_columns():
    waves = wrdata(CASES / "wrdata_two.txt", ["v(a)", "v(b)"])
    time, value = waves["v(a)"]
    assert list(time) == pytest.approx([0.0, 1e-10, 2e-10])
    assert list(value) == pytest.approx([0.1, 0.9, 1.7])
    assert list(waves["v(b)"][1]) == pytest.approx([1.8, 0.9, 0.0])


def test_wrdata_feeds_crossings():
    waves = wrdata(CASES / "wrdata_two.txt", ["v(a)", "v(b)"])
    assert crossings(*waves["v(a)"], 0.5) == pytest.approx([0.5e-10])
    assert crossings(*waves["v(b)"], 0.45, "fall") == pytest.approx([1.5e-10])


@pytest.mark.parametrize("case, names", [
    ("wrdata_missing.txt", ["v(a)", "v(b)"]),
    ("wrdata_garbled.txt", ["v(a)", "v(b)"]),
    ("wrdata_short.txt", ["v(a)", "v(b)"]),
    ("wrdata_nan.txt", ["v(a)", "v(b)"]),
    ("wrdata_two.txt", ["v(a)"]),
    ("wrdata_two.txt", ["v(a)", "v(b)", "v(c)"]),
])
def test_wrdata_rejects_bad_files(case, names):
    with pytest.raises(SimulationError):
        wrdata(CASES / case, names)


def test_measures_reads_values():
    found = measures(LOG, ["spur_level", "tstart", "vctrl"])
    assert found == pytest.approx({"spur_level": -41.234, "tstart": 1e-7, "vctrl": 0.85})


def test_measures_missing_value_fails():
    with pytest.raises(SimulationError):
        measures(LOG, ["spur"])
    with pytest.raises(SimulationError):
        measures(LOG, ["jitter"])


def test_operating_point_keeps_circuit_nodes(tmp_path):
    raw = tmp_path / "op.raw"
    raw.write_text("Title: op\nNo. Variables: 4\nVariables:\n\t0\tv(n1)\tvoltage\n\t1\tv(xr.n3)\tvoltage\n"
                   "\t2\tv(m.xm1.msky#dbody)\tvoltage\n\t3\ti(vdd)\tcurrent\nValues:\n 0\t0.9\n\t1.25\n\t0.1\n\t-1e-3\n")
    found = spice.operating_point(raw, skip=("xr.n3",))
    assert found == {"n1": 0.9}
    assert not raw.exists()


def test_operating_point_rejects_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.operating_point(tmp_path / "none.raw")
    raw = tmp_path / "bad.raw"
    raw.write_text("Variables:\n\t0\tv(n1)\tvoltage\nValues:\n 0\tx\n")
    with pytest.raises(spice.SimulationError):
        spice.operating_point(raw)
