import pytest

from rebquad.fingers import NetlistError, merge_fingers

NETLIST = """* extracted
.subckt cell a b c vdd
X0 a g c vdd sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=4
X1 c g a vdd sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=4
X2 a g b vdd sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=4
X3 a g c vdd sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=2
X4 a b vdd sky130_fd_pr__res_generic_nd w=1 l=15
C0 a vdd 1.5f
.ends
"""


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_merge_with_drain_and_source_either_way():
    text, before, after = merge_fingers(NETLIST)
    assert (before, after) == (4, 3)
    merged = devices(text)[0]
    assert merged.startswith("X0 a g c vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 nf=2")
    assert "ad=1.74" in merged and "ps=13.16" in merged


def test_other_nets_lengths_and_lines_stay_apart():
    text, _, _ = merge_fingers(NETLIST)
    lines = devices(text)
    assert any(line.startswith("X2 a g b vdd") and "nf=1" in line for line in lines)
    assert any(line.startswith("X3 a g c vdd") and "l=2" in line for line in lines)
    assert "X4 a b vdd sky130_fd_pr__res_generic_nd w=1 l=15" in text
    assert "C0 a vdd 1.5f" in text
    assert text.index(".subckt") < text.index("X0") < text.index(".ends")


def test_garbled_netlists_fail():
    with pytest.raises(NetlistError):
        merge_fingers("X0 a g c vdd sky130_fd_pr__pfet_01v8 w=3 l=4\n")
    with pytest.raises(NetlistError):
        merge_fingers(NETLIST.replace("w=3 l=4\nX1", "w=3 l=four\nX1"))
    with pytest.raises(NetlistError):
        merge_fingers(NETLIST.replace("ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=2", "w=3 l=2 nf=2"))
