import math

import numpy as np
import pytest

import model
import pump_model
import whole
from measure import MeasureError
from pump_model import ParameterError


def write_wave(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")


# output resistance

def test_rout_small_resistance_is_charge_transfer_limit():
    period, cfly = 50e-9, 60e-12
    rout = pump_model.output_resistance(period, cfly, 1.0, 1.0, period / 2)
    assert rout == pytest.approx(1 / (2 * 20e6 * cfly), rel=1e-6)


def test_rout_large_resistance_is_sum_of_paths():
    period, cfly = 50e-9, 60e-12
    rout = pump_model.output_resistance(period, cfly, 3e6, 1e6, period / 2)
    assert rout == pytest.approx(4e6, rel=1e-3)


def test_rout_exact_form_at_one_point():
    # Rc = Rd = R with R Cfly = ton: a = b = 1/e, Rout = T (1 + 1/e) / (2 Cfly (1 - 1/e))
    period, cfly = 50e-9, 60e-12
    ton = 24e-9
    rout = pump_model.output_resistance(period, cfly, ton / cfly, ton / cfly, ton)
    expected = period * (1 + math.exp(-1)) / (2 * cfly * (1 - math.exp(-1)))
    assert rout == pytest.approx(expected, rel=1e-9)
    assert rout < pump_model.output_resistance_simple(period, cfly, ton / cfly, ton / cfly)


def test_rout_paths_not_swapped_with_their_times():
    period, cfly = 50e-9, 60e-12
    one = pump_model.output_resistance(period, cfly, 300, 600, 20e-9, 24e-9)
    other = pump_model.output_resistance(period, cfly, 300, 600, 24e-9, 20e-9)
    assert one != pytest.approx(other, rel=1e-3)


def test_rout_rejects_zero_resistance():
    with pytest.raises(ParameterError):
        pump_model.output_resistance(50e-9, 60e-12, 0.0, 300, 24e-9)


def test_full_drive_output_on_the_fitted_line():
    params = {"frequency_high": 20e6, "cfly": 60e-12, "charge_r": 330.0, "delivery_r": 330.0,
              "charge_on": 24e-9, "delivery_on": 24e-9, "fit_vout": 3.45, "fit_load": 100e-6}
    rout = pump_model.drive_resistance(params)
    assert pump_model.full_drive_output(params, 200e-6) == pytest.approx(3.45 - 100e-6 * rout)
    assert pump_model.full_drive_output(params, 0.0) == pytest.approx(3.45 + 100e-6 * rout)


def test_ripple_crossing_share():
    assert pump_model.ripple(200e-6, 50e-9, 400e-12, 2e-9) == pytest.approx(1e-3)
    assert pump_model.ripple(200e-6, 50e-9, 400e-12, 0.0, lump_share=1.0) == pytest.approx(12.5e-3)


# loop

def integrator_and_pole(frequency_clock=1e15, crossing=0.0):
    """A loop that reduces to Kp beta0 gm / (s Cout) with one pole from the string capacitance.

    Kp beta0 gm / (2 pi Cout) = 159.15 kHz, and the pole sits at that over sqrt(2), so the gain
    crosses unity exactly at the pole and the margin is 45 degrees.
    """
    gain_hz = 2 * 0.5 * 1e-3 / (2 * math.pi * 1e-9)
    pole = gain_hz / math.sqrt(2)
    return {
        "frequency_high": frequency_clock, "ota_gain_high": 1e9, "ota_pole1_high": 1e6, "ota_pole2_high": 1e12,
        "pi_kp_high": 2.0, "pi_zero_high": 1e-6,
        "beta_dc": 0.5, "divider_r_parallel": 1e5, "cff": 0.0, "cstring": 1 / (2 * math.pi * pole * 1e5),
        "cout": 1e-9, "plant_step": 0.03,
        "plant_high_vctrl": [0.8, 0.9, 1.0], "plant_high_current": [300e-6, 200e-6, 100e-6],
        "plant_high_current_step": [300e-6, 200e-6, 100e-6], "plant_high_crossing": [crossing] * 3,
    }, pole


def test_loop_integrator_and_pole_margin():
    params, pole = integrator_and_pole()
    margin, unity = pump_model.loop_margin(params, "high", 150e-6)
    assert margin == pytest.approx(45.0, abs=0.2)
    assert unity == pytest.approx(pole, rel=0.01)


def test_loop_delay_is_quarter_period_plus_crossing():
    params, pole = integrator_and_pole(frequency_clock=1e6, crossing=50e-9)
    margin, _ = pump_model.loop_margin(params, "high", 150e-6)
    assert margin == pytest.approx(45.0 - 360 * pole * 300e-9, abs=0.2)


def test_loop_gain_returns_frequency_magnitude_phase():
    params, pole = integrator_and_pole()
    frequency, magnitude, phase = pump_model.loop_gain(params, "high", 150e-6)
    assert frequency.shape == magnitude.shape == phase.shape
    at_pole = np.argmin(abs(frequency - pole))
    assert magnitude[at_pole] == pytest.approx(0.0, abs=0.1)
    assert phase[0] == pytest.approx(-90.0, abs=0.5)


def test_plant_output_conductance_adds_a_pole():
    gm, g_out, cout = 1e-3, 2e-4, 400e-12
    corner = g_out / (2 * math.pi * cout)
    value = pump_model.plant([corner], gm, g_out, cout)[0]
    assert abs(value) == pytest.approx(gm / g_out / math.sqrt(2))
    assert math.degrees(np.angle(value)) == pytest.approx(-45.0)


def test_operating_point_reads_the_sweep():
    params, _ = integrator_and_pole()
    params["plant_high_current_step"] = [297e-6, 196e-6, 95e-6]
    params["plant_high_crossing"] = [1e-9, 2e-9, 3e-9]
    point = pump_model.operating_point(params, "high", 150e-6)
    assert point["vctrl"] == pytest.approx(0.95)
    assert point["gm"] == pytest.approx(1e-3)
    assert point["g_out"] == pytest.approx(4.5e-6 / 0.03)
    assert point["crossing"] == pytest.approx(2.5e-9)


def test_operating_point_outside_sweep_fails():
    params, _ = integrator_and_pole()
    with pytest.raises(ParameterError):
        pump_model.operating_point(params, "high", 20e-6)


def test_operating_point_stops_where_current_turns():
    params, _ = integrator_and_pole()
    params.update({"plant_high_vctrl": [0.8, 0.9, 1.0, 1.1], "plant_high_current": [300e-6, 200e-6, 100e-6, 150e-6],
                   "plant_high_current_step": [300e-6, 200e-6, 100e-6, 150e-6], "plant_high_crossing": [0.0] * 4})
    assert pump_model.operating_point(params, "high", 120e-6)["vctrl"] == pytest.approx(0.98)
    with pytest.raises(ParameterError):
        pump_model.operating_point(params, "high", 50e-6)


@pytest.mark.parametrize("values", [[61.0, 48.0, 70.0], [70.0, 48.0, 61.0]])
def test_worst_over_load_picks_least_in_both_orders(values):
    loads = [20e-6, 60e-6, 200e-6] if values[0] == 61.0 else [200e-6, 60e-6, 20e-6]
    table = dict(zip(loads, values))
    load, value = pump_model.worst_over_load(loads, table.get)
    assert (load, value) == (60e-6, 48.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_load_at_an_end(order):
    loads = [20e-6, 60e-6, 200e-6][::order]
    table = {20e-6: 55.0, 60e-6: 62.0, 200e-6: 71.0}
    assert pump_model.worst_over_load(loads, table.get) == (20e-6, 55.0)


def test_load_points_span_the_range():
    points = pump_model.load_points("low")
    assert points[0] == pytest.approx(2.5e-6)
    assert points[-1] == pytest.approx(25e-6)


# parameters

def test_missing_parameter_fails():
    params, _ = integrator_and_pole()
    del params["cout"]
    with pytest.raises(ParameterError, match="cout"):
        pump_model.loop_margin(params, "high", 150e-6)


@pytest.mark.parametrize("bad", ["1e-9", None, float("nan"), float("inf"), True, [1e-9]])
def test_garbled_parameter_fails(bad):
    params, _ = integrator_and_pole()
    params["cout"] = bad
    with pytest.raises(ParameterError):
        pump_model.loop_margin(params, "high", 150e-6)


def test_garbled_curve_fails():
    params, _ = integrator_and_pole()
    params["plant_high_current"] = [300e-6, "200u", 100e-6]
    with pytest.raises(ParameterError):
        pump_model.operating_point(params, "high", 150e-6)
    params["plant_high_current"] = [300e-6, 200e-6]
    with pytest.raises(ParameterError):
        pump_model.operating_point(params, "high", 150e-6)


def test_unknown_range_fails():
    params, _ = integrator_and_pole()
    with pytest.raises(ParameterError):
        pump_model.loop_margin(params, "middle", 150e-6)


# noise, offset and trim

def test_output_noise_of_a_flat_density_inside_the_loop():
    # far inside a loop of very high gain the output density is the input density over beta
    params, _ = integrator_and_pole()
    params.update({"pi_kp_high": 1e6, "cstring": 0.0})
    frequency = list(np.geomspace(1e3, 1e4, 41))
    params.update({"noise_frequency": frequency, "noise_ota_high": [30e-9] * 41, "noise_divider": [40e-9] * 41})
    rms = pump_model.output_noise(params, "high", 150e-6, 1e3, 1e4)
    assert rms == pytest.approx(50e-9 / 0.5 * math.sqrt(9e3), rel=1e-3)


def test_output_noise_band_not_covered_fails():
    params, _ = integrator_and_pole()
    params.update({"noise_frequency": [1e3, 1e4], "noise_ota_high": [1e-8] * 2, "noise_divider": [1e-8] * 2})
    with pytest.raises(ParameterError):
        pump_model.output_noise(params, "high", 150e-6, 1e3, 10e6)


def test_offset_and_trim():
    assert pump_model.output_offset(2e-3, 0.4) == pytest.approx(5e-3)
    assert pump_model.untrimmed_output({"ota_offset_high": 0.004, "beta_dc": 0.4}) == pytest.approx(3.01)
    assert pump_model.divider_error(0.4 * 1.01) == pytest.approx(3.0 * (1 / 1.01 - 1))
    code, trimmed = pump_model.trimmed_output(3.03)
    assert code < 8
    assert abs(trimmed - 3.0) <= pump_model.trim_step(3.03) / 2 + 1e-9


# bench parsers

def test_path_resistance_of_a_decaying_current():
    time = np.linspace(0, 50e-9, 2001)
    current = np.where(time % 50e-9 < 25e-9, 400e-6 * np.exp(-(time % 50e-9) / 20e-9), 0.0)
    voltage = 360 * current + np.where(current > 0, 0.0, 1.5)
    assert model.path_resistance(time, voltage, current, 0, 50e-9) == pytest.approx(360, rel=1e-6)


def test_path_resistance_without_current_fails():
    time = np.linspace(0, 50e-9, 101)
    with pytest.raises(MeasureError):
        model.path_resistance(time, time * 0 + 0.1, time * 0, 0, 50e-9)


def test_conduction_time_of_a_square_current():
    time = np.linspace(0, 100e-9, 100001)
    current = np.where((time % 50e-9) < 24e-9, 1e-4, -2e-6)
    assert model.conduction_time(time, current, 0, 100e-9, 50e-9) == pytest.approx(24e-9, rel=1e-3)


def test_plant_figures_of_a_known_wave(tmp_path):
    period = 50e-9
    levels = [0.8, 0.9]
    time = np.arange(0, model.PLANT_PERIODS * period * 2 + 1e-12, 0.1e-9)
    level_index = np.minimum((time // (model.PLANT_PERIODS * period)).astype(int), 1)
    current = np.array([200e-6, 120e-6])[level_index]
    # plate 1 rises from 1 ns to 3 ns of each period and falls from 26 to 28 ns, plate 2 the other way
    rise = np.clip((time % period - 1e-9) / 2e-9, 0, 1) - np.clip((time % period - 26e-9) / 2e-9, 0, 1)
    write_wave(tmp_path / "plant.txt", {"time": time, "i(vhold)": current, "v(cbot1)": 1.8 * rise,
                                         "v(cbot2)": 1.8 * (1 - rise), "v(vctrl)": 0 * time})
    currents, crossings = model.plant_figures(str(tmp_path / "plant.txt"), period, levels)
    assert currents == pytest.approx([200e-6, 120e-6], rel=1e-3)
    assert crossings == pytest.approx([2e-9, 2e-9], abs=0.05e-9)


def test_plant_figures_short_run_fails(tmp_path):
    time = np.linspace(0, 100e-9, 1001)
    write_wave(tmp_path / "plant.txt", {"time": time, "i(vhold)": time * 0, "v(cbot1)": time * 0,
                                         "v(cbot2)": time * 0, "v(vctrl)": time * 0})
    with pytest.raises(MeasureError):
        model.plant_figures(str(tmp_path / "plant.txt"), 50e-9, [0.8, 0.9])


def test_plant_figures_garbled_file_fails(tmp_path):
    (tmp_path / "plant.txt").write_text(" time i(vhold)\n 0 1e-4\n 1e-9 x\n 2e-9 1e-4\n")
    with pytest.raises(MeasureError):
        model.plant_figures(str(tmp_path / "plant.txt"), 50e-9, [0.8])


def test_amplifier_fit_recovers_two_poles():
    frequency = np.geomspace(1, 1e9, 361)
    gain = pump_model.ota_gain(frequency, 1000.0, 25e3, 70e6)
    dc_gain, pole1, pole2, unity = model.amplifier_fit(frequency, gain)
    assert dc_gain == pytest.approx(1000.0, rel=1e-3)
    assert pole1 == pytest.approx(25e3, rel=0.01)
    assert pole2 == pytest.approx(70e6, rel=0.02)
    # 1000 / (|1 + j f/25k| |1 + j f/70M|) = 1 at 23.68 MHz
    assert unity == pytest.approx(23.68e6, rel=0.01)


def test_amplifier_fit_inverted_gain_fails():
    frequency = np.geomspace(1, 1e9, 361)
    with pytest.raises(MeasureError):
        model.amplifier_fit(frequency, -pump_model.ota_gain(frequency, 1000.0, 25e3, 70e6))


def test_pi_fit_recovers_gain_and_zero():
    frequency = np.geomspace(1, 1e9, 361)
    ratio = pump_model.pi_ratio(frequency, 3.5, 110e3)
    # far above the zero the measured ratio turns, which the fit must ignore
    ratio = np.where(frequency > 30e6, -1.5 - 0.5j, ratio)
    kp, zero = model.pi_fit(frequency, ratio)
    assert kp == pytest.approx(3.5)
    assert zero == pytest.approx(110e3)


def test_divider_fit_recovers_cff_and_string():
    frequency = np.geomspace(10, 1e8, 141)
    beta = pump_model.feedback_factor(frequency, 0.4, 283e3, 2.0e-12, 0.8e-12)
    tree = 37e3
    impedance = tree + 283e3 / (1 + 2j * math.pi * frequency * 283e3 * 2.8e-12)
    fit = model.divider_fit(frequency, beta, impedance)
    assert fit["beta_dc"] == pytest.approx(0.4)
    assert fit["divider_r_parallel"] == pytest.approx(283e3, rel=0.01)
    assert fit["cff"] == pytest.approx(2.0e-12, rel=0.01)
    assert fit["cstring"] == pytest.approx(0.8e-12, rel=0.03)


def test_printed_values_of_an_ngspice_log():
    log = ("Using SPARSE 1.3 as Direct Linear Solver\n"
           "No. of Data Rows : 1\n"
           "offset_high_v = -3.302523751e-03\n"
           "fly_f = 5.9995485000e-11\n"
           "out_f = 3.9996990000e-10\n")
    assert whole.printed_value(log, "offset_high_v") == pytest.approx(-3.302523751e-3)
    assert whole.printed_value(log, "fly_f") == pytest.approx(60e-12, rel=1e-3)
    with pytest.raises(whole.SimulationError):
        whole.printed_value(log, "offset_low_v")


def test_reused_deck_element_missing_fails():
    with pytest.raises(model.BenchError):
        model.circuit(model.DRIVE_DECK, drop=["xnot_there"])


def test_reused_drive_deck_keeps_its_circuit():
    lines = model.circuit(model.DRIVE_DECK, drop=["iload"], replace={"vseg": "vseg seg_hi 0 0"})
    names = [line.split()[0].lower() for line in lines]
    assert "xdut" in names and "xcfly1" in names and "iload" not in names
    assert "vseg seg_hi 0 0" in lines
    assert not any(line.lower().startswith((".control", ".end", "tran")) for line in lines)


def test_noise_decks_leave_klu_after_the_header():
    header = ".option seed=1 method=gear klu\n.temp 27\n.param vdd=1.8"
    for text in (model.ota_deck(header, "cells.spice"), model.divider_deck(header, "cells.spice")):
        assert "noise " in text
        assert text.index(".option sparse") > text.index("klu")


def test_bench_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 1
    assert " = " not in capsys.readouterr().out
