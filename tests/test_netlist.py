import pytest

import netlist
from netlist import NetlistError

TEXT = """* two levels
.subckt cell a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2
+ l=0.15
xr y mid vss sky130_fd_pr__res_high_po w=1.41 l=10
.ends
.subckt top in out vdd vss
x1 in mid vdd vss cell
x2 mid out vdd vss cell
xs out vdd ctop pw sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=2
.ends
"""


def test_flatten_names_nodes_as_ngspice():
    devices = netlist.flatten(netlist.read_subcircuits(TEXT), "top", "xdut", ["in", "out", "vdd", "0"])
    paths = {path: nodes for path, _, nodes in devices}
    assert paths["xdut.x1.xn"] == ["xdut.mid", "in", "0", "0"]
    assert paths["xdut.x2.xp"] == ["out", "xdut.mid", "vdd", "vdd"]
    assert paths["xdut.xs"] == ["out", "vdd", "xdut.ctop", "xdut.pw"]
    assert len(devices) == 5


def test_scope_limits_instances():
    devices = netlist.flatten(netlist.read_subcircuits(TEXT), "top", "xdut", ["in", "out", "vdd", "0"], scope={"xdut.xs"})
    assert [path for path, _, _ in devices] == ["xdut.xs"]
    devices = netlist.flatten(netlist.read_subcircuits(TEXT), "top", "xdut", ["in", "out", "vdd", "0"],
                              scope={"xdut.x2"})
    assert [path for path, _, _ in devices] == ["xdut.x2.xn", "xdut.x2.xp"]


def test_junction_directions():
    devices = [("m1", "sky130_fd_pr__nfet_g5v0d10v5", ["d", "g", "s", "pw"]),
               ("m2", "sky130_fd_pr__pfet_g5v0d10v5", ["d", "g", "s", "nw"])]
    pairs = netlist.junctions(devices)
    assert ("pw", "d") in pairs and ("pw", "s") in pairs
    assert ("d", "nw") in pairs and ("s", "nw") in pairs
    assert ("d", "pw") not in pairs


def test_ratings():
    devices = netlist.flatten(netlist.read_subcircuits(TEXT), "top", "xdut", ["in", "out", "vdd", "0"])
    ratings = {path: rating for path, _, rating in netlist.stress_list(devices)}
    assert ratings["xdut.xs"] == 5.5
    assert ratings["xdut.x1.xn"] == 1.95


@pytest.mark.parametrize("text", [
    ".subckt a x\nxm x x x x sky130_fd_pr__nfet_01v8\n",
    ".ends\n",
    ".subckt a x\n.subckt b y\n.ends\n.ends\n",
    "+ w=1\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(NetlistError):
        netlist.read_subcircuits(text)


def test_undefined_subcircuit_fails():
    subcircuits = netlist.read_subcircuits(".subckt a x\nx1 x y unknown_cell\n.ends\n")
    with pytest.raises(NetlistError):
        netlist.flatten(subcircuits, "a", "xdut", ["n"])
    with pytest.raises(NetlistError):
        netlist.flatten(subcircuits, "a", "xdut", ["n", "m"])


def test_unrated_transistor_fails():
    text = ".subckt top a b\nx1 a b a 0 sky130_fd_pr__nfet_05v0_nvt w=1 l=1\n.ends\n"
    with pytest.raises(NetlistError):
        netlist.flatten(netlist.read_subcircuits(text), "top", "xdut", ["a", "b"])


def test_includes_are_read(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "inner.spice").write_text(".subckt inner a\nx1 a a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    (tmp_path / "top.spice").write_text('.include "cells/inner.spice"\n.subckt top a\nxi a inner\n.ends\n')
    devices = netlist.flatten(netlist.read_subcircuits(netlist.read_with_includes(str(tmp_path / "top.spice"))), "top",
                              "xdut", ["a"])
    assert devices == [("xdut.xi.x1", "sky130_fd_pr__nfet_01v8", ["a", "a", "0", "0"])]
    with pytest.raises(NetlistError):
        netlist.read_with_includes(str(tmp_path / "missing.spice"))


def test_inline_comments_are_dropped():
    text = """.subckt cell a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ sized for the gate
xr y a vss sky130_fd_pr__res_high_po w=1 l=10 ; load on y
.ends
"""
    devices = netlist.flatten(netlist.read_subcircuits(text), "cell", "xdut", ["in", "out", "vdd", "0"])
    assert devices == [("xdut.xn", "sky130_fd_pr__nfet_01v8", ["out", "in", "0", "0"])]


def test_dollar_inside_a_word_is_kept():
    lines = netlist.logical_lines("xa n$1 b c\n")
    assert lines == ["xa n$1 b c"]
