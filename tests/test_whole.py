import pytest

import whole

HEADER = "* tt\n.option seed=1\n.temp 27\n.param vdd=1.8\n"


def test_header_at_replaces_temperature_and_supply():
    text = whole.header_at(HEADER, temp=-40, vdd=1.71)
    assert ".temp -40\n" in text and ".param vdd=1.71\n" in text
    assert ".temp 27" not in text and "vdd=1.8" not in text


def test_header_without_temperature_fails():
    with pytest.raises(whole.SimulationError):
        whole.header_at("* none\n.param vdd=1.8\n", temp=27)
    with pytest.raises(whole.SimulationError):
        whole.header_at(HEADER + ".temp 85\n", temp=27)


def test_code_pins_lsb_first():
    assert whole.code_pins(8) == ["low", "low", "low", "high"]
    assert whole.code_pins(1) == ["high", "low", "low", "low"]
    with pytest.raises(ValueError):
        whole.code_pins(16)


def test_full_load_vctrl_by_supply():
    assert whole.full_load_vctrl(1.71) == 0.539
    assert whole.full_load_vctrl(1.8) == 0.868
    assert whole.full_load_vctrl(1.89) == 1.181


def test_regulation_ic_presets_and_servo():
    text = whole.regulation_ic(1.8)
    assert ".param servo=1 vctrl_set=0.868 vout_set=3.0 buffer_set=1.1975 " in text
    assert ".ic v(vout)={vout_set} v(xdut.xsplit.vctrl)={vctrl_set}" in text
    assert "v(xdut.xsplit.xota.pi_mid)={buffer_set}" in text
    assert "i=servo*(3.0 - 0.1*tanh(v(xdut.xsplit.vctrl) - vctrl_set) - v(vout))/10" in text
    assert "v(xdut.xsplit.ctop2)={ctop2_set}" in text and "ctop2_set=3.05" in text
    assert " vctrl_set=0.5 " in whole.regulation_ic(1.8, vctrl=0.5)


def test_balance_lines_switch_the_servo_off_before_any_transient():
    lines = whole.balance_lines()
    assert lines[0] == "op" and lines[-1] == "reset"
    assert lines.index("alterparam vout_set = $&vout_balance") < lines.index("reset")
    assert "alterparam servo = 0" in lines
    assert not any(line.startswith(("tran", "run")) for line in lines)


def test_balance_read_back():
    output = "vout_balance = 2.9658e+00\nbuffer_balance = 1.1893e+00\n"
    assert whole.balance(output) == {"vout": pytest.approx(2.9658), "buffer": pytest.approx(1.1893)}
    with pytest.raises(whole.SimulationError):
        whole.balance("vout_balance = 2.9658e+00\n")
    # at the servo's bound, or with the follower off
    for vout, buffer in ((2.8997, 1.1894), (3.0018, 1.1472)):
        with pytest.raises(whole.SimulationError):
            whole.balance(f"vout_balance = {vout}\nbuffer_balance = {buffer}\n")


def test_settle_lines_order():
    lines = whole.settle_lines(1e-9, 1.5e-6, 2.5e-6, 50e-9, ["save v(vout)"], carry_output=True)
    first = lines.index("tran 1e-09 1.5e-06")
    found = lines.index("meas tran vctrl_found avg v(xdut.xsplit.vctrl) from=1.25e-06 to=1.5e-06")
    preset = lines.index("alterparam vctrl_set = $&vctrl_found")
    second = lines.index("tran 1e-09 2.5e-06")
    assert first < found < preset < lines.index("reset") < lines.index("save v(vout)") < second
    assert "meas tran cbot2_found find v(xdut.xsplit.cbot2) at=1.5e-06" in lines
    # the output goes on from the first run's end, not from the operating point's balance
    vout = lines.index("meas tran vout_found find v(vout) at=1.5e-06")
    assert first < vout < lines.index("alterparam vout_set = $&vout_found") < second
    assert lines[0].startswith("save v(vout) ")
    assert lines[second + 3].startswith("wrdata logic.txt")


def test_settle_lines_without_the_output_carried():
    lines = whole.settle_lines(4e-9, 10e-6, 12e-6, 400e-9, ["save v(vout)"], carry_output=False)
    assert "alterparam vout_set = $&vout_found" not in lines
    assert "alterparam vctrl_set = $&vctrl_found" in lines and "alterparam cbot1_set = $&cbot1_found" in lines


def test_settle_lines_needs_the_choice():
    with pytest.raises(TypeError):
        whole.settle_lines(1e-9, 1.5e-6, 2.5e-6, 50e-9, [])


def test_settle_lines_needs_whole_periods():
    with pytest.raises(ValueError):
        whole.settle_lines(1e-9, 1.52e-6, 2.5e-6, 50e-9, [], carry_output=True)


def test_settled_presets():
    output = ("vctrl_found         =  8.627523e-01 from=  1.25e-06 to=  1.5e-06\n"
              "ctop1_found         =  1.728739e+00\nctop2_found         =  3.048069e+00\n"
              "cbot1_found         =  2.974146e-01\ncbot2_found         =  1.529745e+00\n"
              "vout_found          =  3.004113e+00\n")
    found = whole.settled_presets(output)
    assert found["vctrl"] == pytest.approx(0.8627523) and found["cbot2"] == pytest.approx(1.529745)
    assert found["vout"] == pytest.approx(3.004113)
    with pytest.raises(whole.SimulationError):
        whole.settled_presets(output.replace("vout_found", "vout failed"))
    with pytest.raises(whole.SimulationError):
        whole.settled_presets(output.replace("ctop2_found", "ctop2 failed"))


def test_printed_value():
    output = "x = 1\n@m.a[delvto] = -2.4e-03\n"
    assert whole.printed_value(output, "@m.a[delvto]") == pytest.approx(-2.4e-3)
    with pytest.raises(whole.SimulationError):
        whole.printed_value(output, "missing")
    with pytest.raises(whole.SimulationError):
        whole.printed_value(output + "x = 2\n", "x")


def test_environment_needs_every_variable(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    for name, value in (("SIGNOFF_HEADER", str(header)), ("SIGNOFF_NETLIST", "cells.spice"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.71"), ("SIGNOFF_TEMP", "-40")):
        monkeypatch.setenv(name, value)
    assert whole.environment() == (HEADER, "cells.spice", str(tmp_path), 1.71)
    monkeypatch.setenv("SIGNOFF_VDD", "low")
    with pytest.raises(whole.SimulationError):
        whole.environment()
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(whole.SimulationError):
        whole.environment()


class Finished:
    def __init__(self, stdout, returncode=0):
        self.stdout, self.stderr, self.returncode = stdout, "", returncode


def test_run_deck_fails_on_a_warning_that_leaves_the_run_unset(tmp_path, monkeypatch):
    outputs = iter(["Note: Simulation executed from .control section\n",
                    "Warning: IC on non-existent node xdut.xota.pi_mid\n",
                    "Error: no such vector vout\n",
                    "doAnalyses: TRAN:  Timestep too small\n"])
    monkeypatch.setattr(whole.subprocess, "run", lambda *args, **kwargs: Finished(next(outputs)))
    assert "executed" in whole.run_deck(str(tmp_path), "deck", "* deck\n")
    for _ in range(3):
        with pytest.raises(whole.SimulationError):
            whole.run_deck(str(tmp_path), "deck", "* deck\n")
