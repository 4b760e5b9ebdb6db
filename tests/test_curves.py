import math

import numpy as np
import pytest

import curves
import model
from curves import CurveError
from test_post import pump_wave, write_logic, write_wave
from test_pump_model import integrator_and_pole


@pytest.mark.parametrize("word, value", [("2.5u", 2.5e-6), ("200u", 200e-6), ("1meg", 1e6), ("1m", 1e-3),
                                         ("3", 3.0), ("2e-5", 2e-5), ("10uA", 10e-6)])
def test_spice_number(word, value):
    assert curves.spice_number(word) == pytest.approx(value)


@pytest.mark.parametrize("word", ["", "u20", "abc", "1..2u"])
def test_spice_number_garbled_fails(word):
    with pytest.raises(CurveError):
        curves.spice_number(word)


def test_deck_parameter_last_assignment_wins(tmp_path):
    (tmp_path / "run.sp").write_text("* deck\n.param load=200u\n.param supply_vdd=3 vdd=1.71 servo=1\n"
                                     "iload vout 0 {load}\n.param load=50u\n.PARAM vdd=1.8\n")
    assert curves.deck_parameter(tmp_path, "load") == pytest.approx(50e-6)
    assert curves.deck_parameter(tmp_path, "vdd") == pytest.approx(1.8)


def test_deck_parameter_missing_fails(tmp_path):
    with pytest.raises(CurveError):
        curves.deck_parameter(tmp_path, "load")
    (tmp_path / "run.sp").write_text("* deck\n.param vdd=1.8\niload vout 0 200u\n")
    with pytest.raises(CurveError):
        curves.deck_parameter(tmp_path, "load")


def test_drift_limit_from_the_configuration():
    assert curves.drift_limit("func_high") == 1
    assert curves.drift_limit("func_low") == 1
    with pytest.raises(CurveError):
        curves.drift_limit("load_step")


def make_run(out, bench, load, idd, drift=0.05, upsets=0, post_log=None):
    folder = out / "spec" / bench / f"tt_load_{load}"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* {bench}\n.param load=999u\n.param load={load}\n.param vdd=1.8\n")
    (folder / "cells.spice").write_text("* The cells of bench x\n* pump_core, extracted by the project\n")
    period = curves.PERIODS[bench]
    columns = pump_wave(period, curves.spice_number(load), idd, 0.004)
    write_wave(folder / "pump.txt", columns)
    write_logic(folder, columns["time"])
    text = post_log if post_log is not None else \
        f"vout_mean_v = 3\nwindow_drift_mv = {drift}\nefficiency_pct = 1\nlogic_upsets = {upsets}\n"
    (folder / "post.log").write_text(text)
    return folder


def test_sweep_point_takes_the_efficiency_at_the_run_load(tmp_path):
    folder = make_run(tmp_path, "func_high", "50u", 100e-6)
    point = curves.sweep_point(folder, 1.0)
    assert point["range"] == "high"
    assert point["load_ua"] == pytest.approx(50)
    # 3.0 V at 50 uA from 1.8 V at 100 uA, not post.py's printed figure
    assert point["efficiency_pct"] == pytest.approx(100 * 3.0 * 50e-6 / (1.8 * 100e-6), rel=1e-3)
    assert point["window_drift_mv"] == pytest.approx(0.05)
    assert point["settled"] == 1
    assert point["logic_upsets"] == 0


def test_sweep_point_low_range(tmp_path):
    folder = make_run(tmp_path, "func_low", "2.5u", 100e-6)
    point = curves.sweep_point(folder, 1.0)
    assert point["range"] == "low"
    assert point["efficiency_pct"] == pytest.approx(100 * 3.0 * 2.5e-6 / (1.8 * 100e-6), rel=1e-3)


@pytest.mark.parametrize("drift, settled", [(0.9, 1), (1.0, 1), (1.1, 0), (4.0, 0)])
def test_sweep_point_marks_drift_over_the_limit(tmp_path, drift, settled):
    folder = make_run(tmp_path, "func_high", "20u", 100e-6, drift=drift)
    assert curves.sweep_point(folder, 1.0)["settled"] == settled


def test_sweep_point_needs_printed_drift_and_upsets(tmp_path):
    folder = make_run(tmp_path, "func_high", "20u", 100e-6, post_log="vout_mean_v = 3\nwindow_drift_mv = 0.1\n")
    with pytest.raises(CurveError):
        curves.sweep_point(folder, 1.0)


def test_sweep_point_garbled_log_fails(tmp_path):
    folder = make_run(tmp_path, "func_high", "20u", 100e-6, post_log="window_drift_mv = nan-ish\nlogic_upsets = 0\n")
    with pytest.raises(CurveError):
        curves.sweep_point(folder, 1.0)


def test_sweep_point_without_its_waveform_fails(tmp_path):
    folder = make_run(tmp_path, "func_high", "20u", 100e-6)
    (folder / "pump.txt").unlink()
    with pytest.raises(curves.MeasureError):
        curves.sweep_point(folder, 1.0)


def test_sweep_orders_points_and_needs_every_load(tmp_path):
    make_run(tmp_path, "func_high", "50u", 100e-6)
    make_run(tmp_path, "func_high", "20u", 100e-6, drift=2.5)
    points = curves.sweep([(tmp_path, "func_high", ["50u", "20u"])])
    assert [point["load_ua"] for point in points] == pytest.approx([20, 50])
    assert [point["settled"] for point in points] == [0, 1]
    with pytest.raises(CurveError):
        curves.sweep([(tmp_path, "func_high", ["20u", "50u", "100u"])])
    with pytest.raises(CurveError):
        curves.sweep([(tmp_path, "func_high", ["20u"])])


def test_sweep_without_runs_fails(tmp_path):
    with pytest.raises(CurveError):
        curves.sweep([(tmp_path, "func_low", ["25u"])])


def test_csv_round_trip(tmp_path):
    make_run(tmp_path, "func_high", "20u", 100e-6, drift=2.5)
    points = curves.sweep([(tmp_path, "func_high", ["20u"])])
    path = tmp_path / "efficiency.csv"
    curves.write_csv(points, path)
    assert path.read_text().startswith("# generated by doc/curves.py")
    rows = curves.read_csv(path)
    assert rows[0]["range"] == "high" and rows[0]["settled"] == 0 and rows[0]["logic_upsets"] == 0
    assert rows[0]["efficiency_pct"] == pytest.approx(points[0]["efficiency_pct"], rel=1e-5)


def test_read_csv_garbled_fails(tmp_path):
    path = tmp_path / "efficiency.csv"
    path.write_text("range,load\nhigh,20\n")
    with pytest.raises(CurveError):
        curves.read_csv(path)
    with pytest.raises(CurveError):
        curves.read_csv(tmp_path / "none.csv")


def test_run_label_names_the_extracted_cells(tmp_path):
    folder = make_run(tmp_path, "func_high", "20u", 100e-6)
    assert curves.run_label(folder) == "run func_high at tt load 20u, schematic blocks, pump_core extracted"
    (folder / "cells.spice").write_text("* The cells of bench x\n* pump_core\n")
    assert curves.run_label(folder).endswith("nothing extracted")


def test_one_run_needs_a_run_without_upsets(tmp_path):
    folder = make_run(tmp_path, "func_high", "20u", 100e-6, upsets=1)
    with pytest.raises(CurveError):
        curves.one_run(tmp_path, "func_high", "pump.txt")
    (folder / "post.log").write_text("window_drift_mv = 0.1\n")
    with pytest.raises(CurveError):
        curves.one_run(tmp_path, "func_high", "pump.txt")
    (folder / "post.log").unlink()
    with pytest.raises(CurveError):
        curves.one_run(tmp_path, "func_high", "pump.txt")


def test_one_run_rejects_two(tmp_path):
    make_run(tmp_path, "func_high", "20u", 100e-6)
    assert curves.one_run(tmp_path, "func_high", "pump.txt").name == "tt_load_20u"
    make_run(tmp_path, "func_high", "50u", 100e-6)
    with pytest.raises(CurveError):
        curves.one_run(tmp_path, "func_high", "pump.txt")
    with pytest.raises(CurveError):
        curves.one_run(tmp_path, "startup", "vout.txt")


def two_range_loop():
    """The integrator-and-pole loop of the model's tests in the high range, and a low range with an eighth of
    its drive transconductance, so the two cross unity at different frequencies with different margins."""
    params, pole = integrator_and_pole()
    params.update({"frequency_low": params["frequency_high"], "ota_gain_low": 1e9, "ota_pole1_low": 1e6,
                   "ota_pole2_low": 1e12, "pi_kp_low": 2.0, "pi_zero_low": 1e-6,
                   "plant_low_vctrl": [0.8, 0.9, 1.0], "plant_low_current": [37.5e-6, 25e-6, 12.5e-6],
                   "plant_low_current_step": [37.5e-6, 25e-6, 12.5e-6], "plant_low_crossing": [0.0] * 3})
    return params, pole


def margin_of(ratio):
    """Margin and unity frequency over the pole of K/(j f (1 + j f/pole)) with K = ratio times the pole."""
    square = (-1 + math.sqrt(1 + 4 * ratio ** 2)) / 2
    return 90 - math.degrees(math.atan(math.sqrt(square))), math.sqrt(square)


def test_loop_curves_of_both_ranges_at_full_load():
    params, pole = two_range_loop()
    loops = curves.loop_curves(params)
    assert loops["high"]["load"] == pytest.approx(200e-6)
    assert loops["low"]["load"] == pytest.approx(25e-6)
    high_margin, high_unity = margin_of(math.sqrt(2))
    low_margin, low_unity = margin_of(math.sqrt(2) / 8)
    assert loops["high"]["margin_deg"] == pytest.approx(high_margin, abs=0.3)
    assert loops["high"]["unity_hz"] == pytest.approx(high_unity * pole, rel=0.01)
    assert loops["low"]["margin_deg"] == pytest.approx(low_margin, abs=0.3)
    assert loops["low"]["unity_hz"] == pytest.approx(low_unity * pole, rel=0.01)
    assert loops["low"]["gain_db"][0] < loops["high"]["gain_db"][0]


def test_loop_curves_without_the_low_range_fail():
    params, _ = integrator_and_pole()
    with pytest.raises(CurveError):
        curves.loop_curves(params)


def test_model_parameters_round_trip(tmp_path):
    params, _ = two_range_loop()
    params["plant_low_vctrl"] = np.array(params["plant_low_vctrl"])
    model.write_parameters(tmp_path, params)
    read = curves.model_parameters(tmp_path)
    assert read["plant_low_vctrl"] == pytest.approx([0.8, 0.9, 1.0])
    assert curves.loop_curves(read)["high"]["margin_deg"] == pytest.approx(margin_of(math.sqrt(2))[0], abs=0.3)


def test_model_parameters_missing_or_garbled_fail(tmp_path):
    with pytest.raises(CurveError):
        curves.model_parameters(tmp_path)
    (tmp_path / "model_params.json").write_text("{\"cout\": 4e-10,")
    with pytest.raises(CurveError):
        curves.model_parameters(tmp_path)
    (tmp_path / "model_params.json").write_text("[]")
    with pytest.raises(CurveError):
        curves.model_parameters(tmp_path)
