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


def test_backward_charge_nets_each_reversed_stretch():
    time = np.linspace(0, 1e-6, 10001)
    source = np.full_like(time, 3.0)
    # destination above source from 0.2 to 0.4 us
    destination = np.where((time > 0.2e-6) & (time < 0.4e-6), 3.1, 2.9)
    # 1 mA backwards for 0.1 us inside the stretch, and a forward 1 mA outside it
    current = np.where((time > 0.25e-6) & (time < 0.35e-6), -1e-3, 0.0)
    current = current + np.where((time > 0.6e-6) & (time < 0.7e-6), 1e-3, 0.0)
    assert measure.backward_charge(time, current, source, destination, 0, 1e-6) == pytest.approx(0.1e-9, rel=1e-2)
    # with source and destination swapped the reversed stretch carries forward charge only
    assert measure.backward_charge(time, current, destination, source, 0, 1e-6) == pytest.approx(0.0, abs=1e-15)
    # a coupling pulse that goes out and comes back within the stretch nets out
    coupling = np.where((time > 0.22e-6) & (time < 0.24e-6), -1e-3, 0.0) + np.where(
        (time > 0.36e-6) & (time < 0.38e-6), 1e-3, 0.0)
    assert measure.backward_charge(time, coupling, source, destination, 0, 1e-6) == pytest.approx(0.0, abs=1e-14)


def test_levels_with_hysteresis():
    time = np.linspace(0, 4, 9)
    wave = np.array([0.0, 0.6, 1.0, 1.5, 1.0, 0.8, 0.3, 0.9, 1.7])
    # 0.54 and 1.26 V thresholds at 1.8 V: one rise at t=1.5, one fall at t=3, one rise at t=4
    assert measure.levels(time, wave, 1.8) == [(1.5, 1), (3.0, 0), (4.0, 1)]
    with pytest.raises(MeasureError):
        measure.levels(time, np.full_like(time, 0.9), 1.8)


def flop_trace(q_changes, d_level=1.0, period=50e-9, cycles=10):
    time = np.arange(0, cycles * period, 0.1e-9)
    clock = np.where((time % period) < period / 2, 1.8, 0.0)
    q = np.zeros_like(time)
    level = 0.0
    for instant, new in q_changes:
        q[time >= instant] = new
    d = np.full_like(time, 1.8 * d_level)
    return time, clock, np.full_like(time, 1.8), d, q


def test_flop_change_on_rising_edge_is_no_upset():
    period = 50e-9
    time, clock, reset_b, d, q = flop_trace([(3 * period + 0.3e-9, 1.8)])
    assert measure.logic_upsets(time, clock, reset_b, [(d, q)], [], 1.8) == 0


def test_flop_change_on_falling_edge_is_an_upset():
    period = 50e-9
    time, clock, reset_b, d, q = flop_trace([(3.5 * period + 0.3e-9, 1.8)])
    assert measure.logic_upsets(time, clock, reset_b, [(d, q)], [], 1.8) == 1


def test_flop_change_against_its_input_is_an_upset():
    period = 50e-9
    # D is low, yet Q rises on a rising edge and falls on the next
    time, clock, reset_b, d, q = flop_trace([(3 * period + 0.3e-9, 1.8), (4 * period + 0.3e-9, 0.0)], d_level=0.0)
    assert measure.logic_upsets(time, clock, reset_b, [(d, q)], [], 1.8) == 1


def test_flop_cleared_by_reset_is_no_upset():
    period = 50e-9
    time, clock, reset_b, d, q = flop_trace([(2 * period + 0.3e-9, 1.8), (5.3 * period, 0.0)])
    reset_b[time > 5.25 * period] = 0.0
    assert measure.logic_upsets(time, clock, reset_b, [(d, q)], [], 1.8) == 0


def test_latch_changes_only_while_open():
    period = 50e-9
    time, clock, reset_b, d, _ = flop_trace([])
    d = np.where(time > 3.6 * period, 1.8, 0.0)
    # open while the clock is low: following D at 3.6 periods is fine
    q = np.where(time > 3.6 * period + 0.2e-9, 1.8, 0.0)
    assert measure.logic_upsets(time, clock, reset_b, [], [(d, q)], 1.8) == 0
    # a drop while the clock is high is an upset, and so is the return while D is high
    q_upset = q.copy()
    q_upset[(time > 5.1 * period) & (time < 5.6 * period)] = 0.0
    assert measure.logic_upsets(time, clock, reset_b, [], [(d, q_upset)], 1.8) == 1


def test_window_drift_sign():
    time = np.linspace(0, 2e-6, 2001)
    rising = 3.0 + 0.004 * time / 2e-6
    assert measure.window_drift(time, rising, 0, 2e-6) == pytest.approx(0.002, rel=1e-3)
    assert measure.window_drift(time, rising[::-1], 0, 2e-6) == pytest.approx(-0.002, rel=1e-3)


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
