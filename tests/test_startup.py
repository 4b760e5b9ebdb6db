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
    text, pairs = startup.deck("* header", "cells.spice", DEVICES, "enable", vdd=1.8)
    # xout1 has four distinct nodes (six pairs), xhold1 three (three pairs)
    assert text.count('echo "stress 0 ') == 6
    assert text.count('echo "stress 1 ') == 3
    assert ("xdut.xsplit.ctop1", "xdut.xsplit.xcore.nw1") in pairs
    assert ("0", "xdut.xsplit.cbot1") in pairs
    assert "vecmax(0 - v(xdut.xsplit.cbot1))" in text
    assert "vecmax(abs(0 - v(xdut.xsplit.cbot1)))" in text
    assert ".ic" not in text


def test_reenable_deck_starts_in_regulation():
    text, _ = startup.deck("* header", "cells.spice", DEVICES, "reenable", vdd=1.71)
    assert " vctrl_set=0.539 " in text and "alterparam servo = 0" in text


def test_cold_deck_ramps_supply_and_enable_together():
    text, _ = startup.deck("* header", "cells.spice", DEVICES, "cold", vdd=1.71)
    ramp = f"pwl(0 0 {startup.RAMP:.4g} {{vdd}})"
    assert f"vsupply vdd_s 0 {ramp}" in text
    assert f"ven en_s 0 {ramp}" in text
    assert f".tran 1n {startup.COLD_STOP:.4g}" in text
    assert ".ic" not in text
    # the pins rise with the supply
    assert "bclk clk_s 0 v=v(clk_u)*v(vdd_s)/{vdd}" in text
    assert "bref vref_s 0 v=1.2*v(vdd_s)/{vdd}" in text
    assert "ehigh high 0 vdd_s 0 1" in text
    assert "vhigh" not in text


def test_zero_deck_holds_enable_and_starts_the_bias_at_zero():
    text, _ = startup.deck("* header", "cells.spice", DEVICES, "zero", vdd=1.8)
    assert "ven en_s 0 {vdd}" in text
    assert ".ic v(xdut.xsplit.xbias.pgate)={vdd} v(xdut.xsplit.xbias.ngate)=0" in text
    assert "vctrl)=" not in text


def test_dip_deck_starts_in_regulation_and_dips_to_half_a_volt():
    text, _ = startup.deck("* header", "cells.spice", DEVICES, "dip", vdd=1.71)
    assert " vctrl_set=0.539 " in text and "alterparam servo = 0" in text
    dip = "pwl(0 {vdd} 2e-06 {vdd} 2.01e-06 0.5 3.01e-06 0.5 3.02e-06 {vdd})"
    assert f"vsupply vdd_s 0 {dip}" in text
    assert f"ven en_s 0 {dip}" in text


def run_startup(tmp_path, monkeypatch, output):
    import numpy as np
    from test_post import write_logic

    time = np.linspace(0, startup.STOP, 24001)
    vout = np.where(time < startup.ENABLE, 0.0,
                    np.minimum((time - startup.ENABLE) / 5e-6, 1.0) * 3.0
                    + 0.08 * np.exp(-((time - 10e-6) / 1e-6) ** 2))
    with open(tmp_path / "vout.txt", "w") as handle:
        handle.write(" time v(vout)\n")
        for a, b in zip(time, vout):
            handle.write(f" {a:.12e} {b:.12e}\n")
    write_logic(tmp_path, time, prefix="xdut.xsplit")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(startup.whole, "environment", lambda: ("* header", str(tmp_path / "cells.spice"), str(tmp_path), 1.8))
    monkeypatch.setattr(startup.whole, "run_deck", lambda folder, name, text: output)
    monkeypatch.setattr(startup.netlist, "read_subcircuits", lambda text: {})
    monkeypatch.setattr(startup.netlist, "flatten", lambda *args: DEVICES)
    monkeypatch.setattr(startup.netlist, "junctions", lambda devices: [("a", "b"), ("c", "d")])
    (tmp_path / "cells.spice").write_text("")
    printed = []
    monkeypatch.setattr("builtins.print", lambda *args, **kwargs: printed.append(" ".join(map(str, args))))
    assert startup.main([]) == 0
    return printed


def test_startup_figures_catch_an_overshoot(tmp_path, monkeypatch):
    import numpy as np

    printed = run_startup(tmp_path, monkeypatch, "junction 0 0.1\njunction 1 0.05\nstress 0 1.0\nstress 1 1.0\n")
    figures = dict(line.split(" = ") for line in printed if " = " in line)
    assert float(figures["overshoot_mv"]) == pytest.approx(80, abs=0.5)
    # the bump leaves the 30 mV band where exp(-x^2) = 3/8, about 1 us after its peak
    assert float(figures["settle_us"]) == pytest.approx(10 + (-np.log(3 / 8)) ** 0.5 - 1, abs=0.05)
    assert float(figures["stress_ratio"]) == pytest.approx(1.0 / 1.95, rel=1e-3)
    assert float(figures["logic_upsets"]) == 0


@pytest.mark.parametrize("first, second", [(0.2, 0.4), (0.4, 0.2)])
def test_startup_picks_the_worst_junction_in_either_order(tmp_path, monkeypatch, first, second):
    printed = run_startup(tmp_path, monkeypatch, f"junction 0 {first}\njunction 1 {second}\nstress 0 1.0\nstress 1 1.0\n")
    figures = dict(line.split(" = ") for line in printed if " = " in line)
    assert float(figures["junction_fwd_v"]) == pytest.approx(0.4)
    worst = "c to d" if second > first else "a to b"
    assert f"worst junction: {worst}" in printed


@pytest.mark.parametrize("thin, thick", [(1.9, 3.0), (1.5, 5.4)])
def test_startup_weighs_stress_by_rating_in_either_order(tmp_path, monkeypatch, thin, thick):
    # device 0 is a 5.5 V switch, device 1 a 1.95 V device
    printed = run_startup(tmp_path, monkeypatch, f"junction 0 0.1\njunction 1 0.1\nstress 0 {thick}\nstress 1 {thin}\n")
    figures = dict(line.split(" = ") for line in printed if " = " in line)
    expected = max(thick / 5.5, thin / 1.95)
    assert float(figures["stress_ratio"]) == pytest.approx(expected, rel=1e-3)
    worst = DEVICES[0][0] if thick / 5.5 > thin / 1.95 else DEVICES[1][0]
    assert f"worst stress: {worst}" in printed
