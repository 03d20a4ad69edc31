"""The netlist fold that the benches simulate: parallel copies of one kit transistor become one
instance with the simulator's multiplier, and nothing else changes."""
from itaro import spice

NETLIST = """* toy block
.subckt toy vdd vss a y
* two fingers sharing a drain, written either way round
x1 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.1 as=0.2 pd=1 ps=2 w=1 l=0.15
x2 vss a y vss sky130_fd_pr__nfet_01v8 ad=0.2 as=0.1 pd=2 ps=1 w=1 l=0.15
x3 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.1 as=0.2 pd=1 ps=2 w=1 l=0.15
* another size on the same nets stays apart
x4 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.1 as=0.2 pd=1 ps=2 w=2 l=0.15
* a shorted dummy
x5 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.1 as=0.1 pd=1 ps=1 w=1 l=0.15
* a dummy with its gate off beside a signal keeps its junction on y
x6 y vss y vss sky130_fd_pr__nfet_01v8 ad=0.1 as=0.1 pd=1 ps=1 w=1 l=0.15
x7 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2
x8 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2
c1 y vss 1f
r1 a vss sky130_fd_pr__res_high_po w=0.69 l=10
r2 a vss sky130_fd_pr__res_high_po w=0.69 l=10
.ends
"""


def transistors(text):
    return [line.split() for line in text.splitlines() if line.lower().startswith("x")]


def test_parallel_fingers_fold_with_their_multiplier():
    folded = transistors(spice.fold(NETLIST))
    first = [words for words in folded if words[0] == "x1"]
    assert len(first) == 1
    assert "m=3" in first[0] and "mult=3" in first[0]
    assert not any(words[0] in ("x2", "x3") for words in folded)


def test_other_sizes_dummies_and_multiplied_copies_stay():
    folded = transistors(spice.fold(NETLIST))
    names = [words[0] for words in folded]
    assert names == ["x1", "x4", "x6", "x7", "x8"]
    assert not any("m=" in word for words in folded if words[0] in ("x4", "x6") for word in words)


def test_lines_that_are_no_kit_transistor_are_kept():
    folded = spice.fold(NETLIST)
    for line in ("c1 y vss 1f", "r1 a vss sky130_fd_pr__res_high_po w=0.69 l=10",
                 "r2 a vss sky130_fd_pr__res_high_po w=0.69 l=10", ".subckt toy vdd vss a y", ".ends"):
        assert line in folded.splitlines()
