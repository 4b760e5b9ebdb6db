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


def test_regulation_ic_by_supply():
    assert "vctrl)=0.539" in whole.regulation_ic(1.71)
    assert "vctrl)=0.868" in whole.regulation_ic(1.8)
    assert "vctrl)=1.181" in whole.regulation_ic(1.89)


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
