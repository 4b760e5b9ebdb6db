import pytest

import logic
from logic import LogicError

BENCH_PASS = "logic bench: checks 3160 pulses 211 failures 0\n"
BENCH_FAIL = """fail: 387.500 ns clk_pump is 1 in the high phase, the model gives 0
fail: 1275.000 ns clk_pump fell away from a falling clk edge
logic bench: checks 3250 pulses 211 failures 2
"""
RESET_FAIL = """unknown: 955.000 ns range_hi of instance 2 is x, enabled
unknown: 962.000 ns clk_pump of instance 0 is z, held in reset
unknown: 969.000 ns range_hi of instance 2 is x, enabled
reset test: samples 720 unknown 3
"""


def test_bench_counts_failures():
    assert logic.parse_bench(BENCH_PASS) == 0
    assert logic.parse_bench(BENCH_FAIL) == 2


def test_reset_counts_unknown_outputs():
    assert logic.parse_reset("reset test: samples 720 unknown 0\n") == 0
    assert logic.parse_reset(RESET_FAIL) == 3


@pytest.mark.parametrize("text", [
    "",
    "fail: 10.000 ns clk_pump rose away from a rising clk edge\n",
    BENCH_PASS.replace("failures 0", "failures zero"),
    "vvp: stack overflow\n" + BENCH_PASS,
    BENCH_PASS + "fail: 10.000 ns late line\n",
    BENCH_FAIL.replace("failures 2", "failures 1"),
    BENCH_FAIL.replace("failures 2", "failures 3"),
    BENCH_PASS.replace("checks 3160", "checks 0"),
    BENCH_PASS.replace("pulses 211", "pulses 0"),
    BENCH_PASS + BENCH_PASS,
])
def test_bench_output_that_must_fail(text):
    with pytest.raises(LogicError):
        logic.parse_bench(text)


@pytest.mark.parametrize("text", [
    "",
    "unknown: 955.000 ns range_hi of instance 2 is x, enabled\n",
    RESET_FAIL.replace("unknown 3", "unknown 2"),
    "reset test: samples 0 unknown 0\n",
    "reset test: samples 720\n",
    "x\nreset test: samples 720 unknown 0\n",
    BENCH_PASS,
])
def test_reset_output_that_must_fail(text):
    with pytest.raises(LogicError):
        logic.parse_reset(text)


def test_compile_error_fails(tmp_path):
    bench = tmp_path / "broken_tb.sv"
    bench.write_text("module broken_tb;\n    initial $display(\"no semicolon\")\nendmodule\n")
    with pytest.raises(LogicError):
        logic.simulate(bench, tmp_path, "broken")


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main() == 1
    assert "failures =" not in capsys.readouterr().out
