import math

import numpy as np
import pytest

import measure
from measure import MeasureError


def ramp_and_square():
    time = np.linspace(0, 10e-6, 10001)
    square = np.where((time // 1e-6) % 2 == 0, 3.01, 2.99)
    return time, square


def test_mean_of_square_wave():
    time, square = ramp_and_square()
    assert measure.mean(time, square, 2e-6, 8e-6) == pytest.approx(3.0, abs=2e-5)


def test_mean_of_line_on_uneven_steps():
    time = np.array([0.0, 1.0, 1.5, 4.0, 10.0])
    assert measure.mean(time, 2 * time, 0.0, 10.0) == pytest.approx(10.0)
    assert measure.mean(time, 2 * time, 1.0, 3.0) == pytest.approx(4.0)


def test_peak_to_peak():
    time, square = ramp_and_square()
    assert measure.peak_to_peak(time, square, 1e-6, 9e-6) == pytest.approx(0.02)


def test_window_outside_data_fails():
    time, square = ramp_and_square()
    with pytest.raises(MeasureError):
        measure.mean(time, square, 5e-6, 11e-6)
    with pytest.raises(MeasureError):
        measure.mean(time, square, 5e-6, 5e-6)


def test_extreme_deviation_keeps_sign():
    time = np.linspace(0, 1, 101)
    dip = 3.0 - 0.1 * np.exp(-((time - 0.5) / 0.05) ** 2) + 0.02 * (time > 0.8)
    assert measure.extreme_deviation(time, dip, 0, 1, 3.0) == pytest.approx(-0.1, abs=1e-3)
    assert measure.extreme_deviation(time, 6.0 - dip, 0, 1, 3.0) == pytest.approx(0.1, abs=1e-3)


def test_settle_time_of_exponential():
    time = np.linspace(0, 10e-6, 100001)
    wave = 3.0 - 0.3 * np.exp(-time / 1e-6)
    # 0.3 exp(-t/tau) = 0.03 at t = tau ln 10
    assert measure.settle_time(time, wave, 0.0, 3.0, 0.03) == pytest.approx(1e-6 * math.log(10), rel=1e-3)
    assert measure.settle_time(time, wave, 1e-6, 3.0, 0.03) == pytest.approx(1e-6 * (math.log(10) - 1), rel=1e-3)


def test_settle_time_not_settled_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        measure.settle_time(time, 3.0 + 0.1 * time / 1e-6, 0.0, 3.0, 0.03)


def test_crossing_direction():
    time = np.linspace(0, 2, 201)
    wave = np.sin(math.pi * time)
    assert measure.crossing(time, wave, 0.5, rising=True) == pytest.approx(1 / 6, abs=1e-3)
    assert measure.crossing(time, wave, 0.5, rising=False) == pytest.approx(5 / 6, abs=1e-3)
    with pytest.raises(MeasureError):
        measure.crossing(time, wave, 2.0)


def test_efficiency():
    time = np.linspace(0, 1e-6, 11)
    ones = np.ones_like(time)
    value = measure.efficiency(time, 3.0 * ones, 200e-6 * ones, 1.8 * ones, 600e-6 * ones, 0, 1e-6)
    assert value == pytest.approx(0.6e-3 / 1.08e-3)
    with pytest.raises(MeasureError):
        measure.efficiency(time, ones, ones, ones, 0 * ones, 0, 1e-6)


def single_pole_loop(dc_gain, pole_hz, extra_pole_hz):
    frequency = np.logspace(0, 10, 2001)
    s = 2j * math.pi * frequency
    gain = dc_gain / ((1 + s / (2 * math.pi * pole_hz)) * (1 + s / (2 * math.pi * extra_pole_hz)))
    return frequency, gain


def test_phase_margin_two_pole_loop():
    # second pole just above the unity frequency
    frequency, gain = single_pole_loop(1e4, 100.0, 1.272e6)
    result = measure.phase_margin(frequency, gain.real, gain.imag)
    unity = result["unity_hz"]
    expected = 180 - 90 - math.degrees(math.atan(unity / 1.272e6))
    assert result["pm_deg"] == pytest.approx(expected, abs=0.5)
    assert 50 < result["pm_deg"] < 60
    assert result["dc_gain_db"] == pytest.approx(80, abs=0.01)


def test_phase_margin_rejects_positive_feedback():
    frequency, gain = single_pole_loop(1e4, 100.0, 1e6)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, -gain.real, -gain.imag)


def test_phase_margin_without_crossing_fails():
    frequency, gain = single_pole_loop(1e4, 1e12, 1e12)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, gain.real, gain.imag)


def test_trim_figures_known_table():
    table = [3.0 + (code - 7.5) * 0.00965 for code in range(16)]
    table[10] += 0.002
    result = measure.trim_figures(table)
    assert result["step_mv"] == pytest.approx(11.65)
    assert result["range_mv"] == pytest.approx(72.375)


def test_trim_range_takes_smaller_side():
    up = [3.0 + (code - 8) * 0.00965 for code in range(16)]
    assert measure.trim_figures(up)["range_mv"] == pytest.approx(67.55)
    down = [3.0 + (code - 7) * 0.00965 for code in range(16)]
    assert measure.trim_figures(down)["range_mv"] == pytest.approx(67.55)


def test_trim_figures_bad_input():
    with pytest.raises(MeasureError):
        measure.trim_figures([3.0] * 15)
    with pytest.raises(MeasureError):
        measure.trim_figures([3.0 - code * 0.01 for code in range(16)])


def test_worst_forward_picks_largest_in_either_order():
    voltages = {"a": np.array([0.0, 0.2]), "b": np.array([0.0, 0.0]), "c": np.array([0.5, -0.1])}
    assert measure.worst_forward([("a", "b"), ("c", "b")], voltages)[0] == pytest.approx(0.5)
    assert measure.worst_forward([("c", "b"), ("a", "b")], voltages)[0] == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        measure.worst_forward([("a", "missing")], voltages)


def test_worst_stress_in_either_order():
    voltages = {"d": np.array([3.0, 3.3]), "g": np.array([0.0, 1.8]), "s": np.array([0.0, 0.0])}
    devices = [("m1", ["d", "g", "s", "0"], 5.5), ("m2", ["g", "s", "s", "0"], 1.95)]
    assert measure.worst_stress(devices, voltages) == (pytest.approx(1.8 / 1.95), "m2")
    assert measure.worst_stress(devices[::-1], voltages) == (pytest.approx(1.8 / 1.95), "m2")
    with pytest.raises(MeasureError):
        measure.worst_stress([("m3", ["x", "s"], 1.95)], voltages)


def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(out)\n 0 1\n 1e-9 2\n 2e-9 3\n")
    data = measure.read_wrdata(path, ["v(out)"])
    assert list(data["v(out)"]) == [1, 2, 3]


@pytest.mark.parametrize("text", ["", " time v(out)\n", " time v(out)\n 0 1\n 1 x\n", " time v(out)\n 0 1\n 1 2 3\n 2 3\n",
                                  " time v(out)\n 0 nan\n 1 2\n"])
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["v(out)"])


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.txt")
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 1\n 1 2\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["v(out)"])


def test_reverse_charge_counts_only_backward_flow():
    time = np.linspace(0, 1e-6, 1001)
    current = np.full_like(time, 1e-3)
    source = np.where(time < 0.25e-6, 3.0, 3.1)
    destination = np.full_like(time, 3.05)
    # destination above source for the first quarter only
    assert measure.reverse_charge(time, current, source, destination, 0, 1e-6) == pytest.approx(0.25e-9, rel=1e-2)
    assert measure.reverse_charge(time, current, destination, source, 0, 1e-6) == pytest.approx(0.75e-9, rel=1e-2)
    assert measure.reverse_charge(time, -current, source, destination, 0, 1e-6) == pytest.approx(0.25e-9, rel=1e-2)


def test_overshoot_after_a_rise_from_zero():
    time = np.linspace(0, 20e-6, 20001)
    # rises from 0 to 3 V by 5 us, then a 50 mV bump at 10 us
    wave = np.minimum(time / 5e-6, 1.0) * 3.0 + 0.05 * np.exp(-((time - 10e-6) / 1e-6) ** 2)
    assert measure.overshoot(time, wave, 0, 20e-6, 3.0) == pytest.approx(0.05, abs=1e-3)
    # the deficit at the start is larger, and must not hide it
    assert abs(measure.extreme_deviation(time, wave, 0, 20e-6, 3.0)) > 2.9


def test_overshoot_never_negative():
    time = np.linspace(0, 1e-6, 101)
    assert measure.overshoot(time, 2.9 + 0 * time, 0, 1e-6, 3.0) == 0.0
