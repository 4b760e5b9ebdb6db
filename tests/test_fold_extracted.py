import pytest

import fold_extracted
from fold_extracted import NetlistError, fold

HEADER = "* cell, extracted by Magic\n.subckt cell a b g vdd vss\n"
FOOTER = "Cw0 a vss 1.5e-15\n.ends cell\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def parameters(tokens):
    return dict(token.split("=") for token in tokens if "=" in token)


def test_two_parallel_fingers_fold_to_m2():
    text = HEADER + (
        "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.15\n"
        "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.15\n"
    ) + FOOTER
    folded, before, after = fold(text)
    assert (before, after) == (2, 1)
    [device] = devices(folded)
    assert device[:6] == ["X0", "a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    values = parameters(device)
    assert values["m"] == "2"
    assert values["w"] == "1" and values["l"] == "0.15"
    assert float(values["ad"]) == pytest.approx(0.2175)
    assert float(values["ps"]) == pytest.approx(1.935)


def test_swapped_drain_and_source_fold_with_their_areas():
    text = HEADER + (
        "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=0.2 ps=1 w=1 l=0.15\n"
        "X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1 as=0.4 ps=3 w=1 l=0.15\n"
    ) + FOOTER
    folded, _, after = fold(text)
    assert after == 1
    values = parameters(devices(folded)[0])
    assert float(values["ad"]) == pytest.approx(0.4)
    assert float(values["as"]) == pytest.approx(0.2)


def test_different_nets_do_not_fold():
    text = HEADER + (
        "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15\n"
        "X1 a g b vdd sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15\n"
        "X2 a b g vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15\n"
        "X3 a g b vss sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15\n"
    ) + FOOTER
    folded, before, after = fold(text)
    assert before == after == 4
    assert all("m" not in parameters(device) for device in devices(folded))


def test_different_width_or_length_does_not_fold():
    text = HEADER + (
        "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15\n"
        "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15\n"
        "X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5\n"
    ) + FOOTER
    _, before, after = fold(text)
    assert before == after == 3


def test_capacitors_and_ports_are_kept():
    text = HEADER + (
        "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15\n"
        "Cw1 g vss 2e-16\n"
    ) + FOOTER
    folded, _, _ = fold(text)
    lines = folded.splitlines()
    assert ".subckt cell a b g vdd vss" in lines
    assert "Cw0 a vss 1.5e-15" in lines and "Cw1 g vss 2e-16" in lines
    assert lines[-1] == ".ends cell"


def test_continuation_lines_are_joined():
    text = HEADER + (
        "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58\n+ as=0.29 ps=2.58 w=1 l=0.15\n"
        "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15\n"
    ) + FOOTER
    _, before, after = fold(text)
    assert (before, after) == (2, 1)


@pytest.mark.parametrize("line", [
    "X0 a g b sky130_fd_pr__nfet_01v8 w=1 l=0.15",
    "X0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad",
    "X0 a g b vss sky130_fd_pr__nfet_01v8 w=one l=0.15",
    "X0 a g b vss sky130_fd_pr__nfet_01v8 l=0.15",
    "Cw1 g vss",
    "M0 a g b vss nmos w=1 l=0.15",
])
def test_garbled_line_fails(line):
    with pytest.raises(NetlistError):
        fold(HEADER + line + "\n" + FOOTER)


def test_command_line_writes_the_folded_file(tmp_path, capsys):
    source = tmp_path / "cell.spice"
    source.write_text(HEADER + (
        "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15\n" * 3
    ) + FOOTER)
    target = tmp_path / "folded" / "cell.spice"
    fold_extracted.main([str(source), "-o", str(target)])
    assert "3 devices folded to 1" in capsys.readouterr().out
    assert parameters(devices(target.read_text())[0])["m"] == "3"
