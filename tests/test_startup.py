import pytest

import startup
import whole

DEVICES = [
    ("xdut.xsplit.xcore.xout1", "sky130_fd_pr__pfet_g5v0d10v5", ["vout", "xdut.xsplit.ctop2", "xdut.xsplit.ctop1", "xdut.xsplit.xcore.nw1"]),
    ("xdut.xsplit.xcore.xhold1", "sky130_fd_pr__nfet_01v8", ["xdut.xsplit.cbot1", "xdut.xsplit.xcore.en_b", "0", "0"]),
]


def test_parse_maxima_takes_largest_of_each_device():
    output = "stress 0 1.2\nstress 1 0.5\nstress 0 2.0\njunction 0 0.1\nnoise line\n"
    assert startup.parse_maxima(output, "stress", 2) == {0: 2.0, 1: 0.5}
    assert startup.parse_maxima(output, "junction", 1) == {0: 0.1}


def test_parse_maxima_missing_result_fails():
    with pytest.raises(whole.SimulationError):
        startup.parse_maxima("stress 0 1.2\n", "stress", 2)


def test_deck_checks_every_terminal_pair():
    text, pairs = startup.deck("* header", "cells.spice", DEVICES, reenable=False, vdd=1.8)
    # xout1 has four distinct nodes (six pairs), xhold1 three (three pairs)
    assert text.count('echo "stress 0 ') == 6
    assert text.count('echo "stress 1 ') == 3
    assert ("xdut.xsplit.ctop1", "xdut.xsplit.xcore.nw1") in pairs
    assert ("0", "xdut.xsplit.cbot1") in pairs
    assert "vecmax(0 - v(xdut.xsplit.cbot1))" in text
    assert "vecmax(abs(0 - v(xdut.xsplit.cbot1)))" in text
    assert ".ic" not in text


def test_reenable_deck_starts_in_regulation():
    text, _ = startup.deck("* header", "cells.spice", DEVICES, reenable=True, vdd=1.71)
    assert "vctrl)=0.559" in text
