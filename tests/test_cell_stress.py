import pytest

import cell_stress

NETLIST = """* generated
.subckt pump_ctrl clk en range_sel ov bias_ok clk_pump range_hi vdd vss
xgate_latch gate_en clk_in vss vss vdd vdd gate_latch sky130_fd_sc_hd__dlxtn_1
xrange_hi clk_in range_sync_0 en vss vss vdd vdd range_hi sky130_fd_sc_hd__dfrtp_1
.ends pump_ctrl
"""

DEVICES = [
    ("xdut.xlatch.x1", "sky130_fd_pr__nfet_01v8", ["xdut.a", "xdut.b", "0", "0"]),
    ("xdut.xlatch.x2", "sky130_fd_pr__pfet_01v8_hvt", ["xdut.a", "xdut.c", "vdd", "vdd"]),
    ("xdut.xflop.x1", "sky130_fd_pr__nfet_01v8", ["xdut.d", "xdut.e", "0", "0"]),
]


def test_parse_stress_keeps_each_part_and_divides_by_the_rating():
    output = "stress 0 1.95 0.39\nstress 1 0.5 2.145\nstress 0 0.1 0.2\nstress 2 1.0 1.0\nother line\n"
    ratios = cell_stress.parse_stress(output, DEVICES)
    assert ratios["xdut.xlatch.x1"] == pytest.approx((1.0, 0.2))
    assert ratios["xdut.xlatch.x2"] == pytest.approx((0.5 / 1.95, 1.1))


def test_worst_by_cell_picks_the_larger_in_either_order():
    first = {"xdut.xlatch.x1": (1.05, 0.9), "xdut.xlatch.x2": (0.98, 1.10), "xdut.xflop.x1": (0.5, 0.6)}
    second = dict(reversed(list(first.items())))
    for ratios in (first, second):
        assert cell_stress.worst_by_cell(ratios, 0)["xdut.xlatch"] == (1.05, "xdut.xlatch.x1")
        assert cell_stress.worst_by_cell(ratios, 1)["xdut.xlatch"] == (1.10, "xdut.xlatch.x2")
        assert cell_stress.worst_by_cell(ratios, 1)["xdut.xflop"] == (0.6, "xdut.xflop.x1")


def test_parse_stress_missing_device_fails():
    with pytest.raises(cell_stress.StressError):
        cell_stress.parse_stress("stress 0 1.0 1.0\nstress 1 1.0 1.0\n", DEVICES)


def test_parse_stress_garbled_line_fails():
    with pytest.raises(cell_stress.StressError):
        cell_stress.parse_stress("stress 0 1.0\nstress 1 1.0 1.0\nstress 2 1.0 1.0\n", DEVICES)


def test_swap_renames_cells_and_leaves_extra_outputs_open():
    text = cell_stress.swap_cells(NETLIST, cell_stress.parse_swaps(["dfrtp_1=dfrbp_1", "dlxtn_1=dlxtn_2"]))
    assert "xrange_hi clk_in range_sync_0 en vss vss vdd vdd range_hi xrange_hi_open8 sky130_fd_sc_hd__dfrbp_1" in text
    assert "vdd gate_latch sky130_fd_sc_hd__dlxtn_2" in text
    assert ".subckt sky130_fd_sc_hd__dfrbp_1 " in text and "dfrtp_1" not in text
    assert " ad=" in text


def test_swap_to_a_cell_outside_the_kit_fails():
    with pytest.raises(cell_stress.StressError):
        cell_stress.swap_cells(NETLIST, {"dlxtn_1": "dlxtn_9"})


def test_swap_without_new_name_fails():
    with pytest.raises(cell_stress.StressError):
        cell_stress.parse_swaps(["dlxtn_1"])


def test_deck_scans_every_pair_in_both_parts():
    text, devices = cell_stress.deck(cell_stress.swap_cells(NETLIST, {}), "fast", 1.33e-6)
    assert ".lib " in text and " ff\n" in text and ".param vdd=1.89" in text and ".temp 85" in text
    assert len(devices) == 18 + 28
    assert text.count("let second = vecmax(across * late)") == text.count('echo "stress ')
    assert "let late = time ge 1.7e-06" in text
