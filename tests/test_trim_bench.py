import re

import numpy as np
import pytest

import trim
import trim_bench
import whole
from test_post import write_logic, write_wave

HEADER = "* slow\n.option seed=3 method=gear klu\n.temp -40\n.param vdd=1.71\n"
OUTPUTS = {"untrimmed": 2.9653, "high": 3.0012, "low": 2.9904}


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """trim_bench with ngspice replaced by flat waveforms of known level for each run."""
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    for name, value in (("SIGNOFF_HEADER", str(header)), ("SIGNOFF_NETLIST", "cells.spice"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.71"), ("SIGNOFF_TEMP", "-40")):
        monkeypatch.setenv(name, value)
    decks = {}
    markers = {"untrimmed": -2.4e-3, "high": -2.4e-3, "low": -2.4e-3}
    outputs = dict(OUTPUTS)

    def run_deck(folder, name, text):
        decks[name] = text
        mode = {"untrimmed": trim_bench.UNTRIMMED, "high": trim_bench.HIGH, "low": trim_bench.LOW}[name]
        time = np.linspace(0, mode["stop"], 2001)
        write_wave(tmp_path / "wave.txt", {"time": time, "v(vout)": outputs[name] + 0 * time,
                                           "idd": 5.4e-4 + 0 * time, "v(vdd)": 1.71 + 0 * time})
        write_logic(tmp_path, time, prefix="xdut.xsplit")
        return (f"vout_balance = {outputs[name]}\nbuffer_balance = 1.19\n"
                "vctrl_found = 0.55\nctop1_found = 1.65\nctop2_found = 3.08\ncbot1_found = 0.11\ncbot2_found = 1.55\nvout_found = 3.002\n"
                f"{whole.MISMATCH_MARKER} = {markers[name]}\n")

    monkeypatch.setattr(whole, "run_deck", run_deck)
    return decks, markers, outputs


def figures(capsys):
    out = capsys.readouterr().out
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, flags=re.MULTILINE)}


def test_untrimmed_at_27_c_and_1v8_then_the_code_at_the_corner(bench, capsys):
    decks, _, _ = bench
    assert trim_bench.main([]) == 0
    assert ".temp 27\n" in decks["untrimmed"] and ".param vdd=1.8\n" in decks["untrimmed"]
    for name in ("high", "low"):
        assert ".temp -40\n" in decks[name] and ".param vdd=1.71\n" in decks[name]
    code = trim.pick_code(OUTPUTS["untrimmed"])
    assert code != trim.DEFAULT_CODE
    pins = [f"rtrim{bit} {pin} trim{bit} 1k" for bit, pin in enumerate(whole.code_pins(code))]
    default = [f"rtrim{bit} {pin} trim{bit} 1k" for bit, pin in enumerate(whole.code_pins(trim.DEFAULT_CODE))]
    assert all(pin in decks["untrimmed"] for pin in default)
    for name in ("high", "low"):
        assert all(pin in decks[name] for pin in pins)
    assert figures(capsys)["code"] == code


def test_high_and_low_not_swapped(bench, capsys):
    decks, _, outputs = bench
    for high, low in ((3.0012, 2.9904), (2.9904, 3.0012)):
        outputs["high"], outputs["low"] = high, low
        assert trim_bench.main([]) == 0
        result = figures(capsys)
        assert result["vout_high_v"] == pytest.approx(high, abs=1e-9)
        assert result["vout_low_v"] == pytest.approx(low, abs=1e-9)
    assert "rrange high range 1k" in decks["high"] and "iload vout 0 200u" in decks["high"]
    assert "rrange low range 1k" in decks["low"] and "iload vout 0 25u" in decks["low"]
    # the first run and the run read: 1.5 us each in the trimmed high range, 1.5 and 2.5 us untrimmed,
    # 10 and 12 us in the low range
    assert decks["high"].count("tran 1e-09 1.5e-06\n") == 2 and "tran 4e-09 1e-05\n" in decks["low"]
    assert "tran 4e-09 1.2e-05\n" in decks["low"] and "tran 1e-09 2.5e-06\n" in decks["untrimmed"]
    # the trimmed high-range run goes on from the first run's output, the others from the balance
    assert "alterparam vout_set = $&vout_found" in decks["high"]
    assert "alterparam vout_set = $&vout_found" not in decks["untrimmed"]
    assert "alterparam vout_set = $&vout_found" not in decks["low"]


def test_differing_mismatch_markers_fail(bench, capsys):
    _, markers, _ = bench
    for name in ("high", "low"):
        markers[name] = -1.9e-3
        assert trim_bench.main([]) == 1
        markers[name] = -2.4e-3
    assert "do not share one mismatch draw" in capsys.readouterr().err


def test_false_balance_fails(bench):
    _, _, outputs = bench
    # the servo's bound: an operating point that did not converge
    outputs["low"] = 2.8997
    assert trim_bench.main([]) == 1


def test_tight_mode_and_bad_arguments(bench):
    decks, _, _ = bench
    assert trim_bench.main(["tight"]) == 0
    assert all(trim_bench.TIGHT in text for text in decks.values())
    assert trim_bench.main(["loose"]) == 2
