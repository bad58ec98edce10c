# ----------------------------------------------------------------------------
# test_merge.py   parallel transistors of an extracted netlist
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("merge", ROOT / "layout" / "merge.py")
merge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge)

NETLIST = """\
.subckt cell a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.42 l=1
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.2 ps=2 w=0.42 l=1
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.84 l=1
X3 a g m vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.42 l=1
X4 m g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.42 l=1
X5 a b vss sky130_fd_pr__res_high_po_0p35 l=20
X6 a b vss sky130_fd_pr__res_high_po_0p35 l=20
C0 a vss 1e-15
.ends cell
""".splitlines()


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def test_parallel_fingers_merge_in_either_orientation():
    merged, fingers, count = merge.merge_lines(NETLIST)
    found = devices(merged)
    assert (fingers, count) == (5, 4)
    assert found["X0"].endswith("m=2 mult=2")
    assert "ad=0.2 as=0.2 pd=2 ps=2" in found["X0"]
    assert "X1" not in found


def test_other_width_and_series_fingers_stay():
    found = devices(merge.merge_lines(NETLIST)[0])
    for name in ("X2", "X3", "X4"):
        assert "m=" not in found[name]


def test_resistors_and_capacitors_kept_as_written():
    merged = merge.merge_lines(NETLIST)[0]
    for line in NETLIST[6:9]:
        assert line in merged
    assert merged[0] == NETLIST[0] and merged[-1] == NETLIST[-1]


def test_a_multiplied_device_is_refused():
    with pytest.raises(ValueError, match="m, mult or nf"):
        merge.merge_lines(["X0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2"])
