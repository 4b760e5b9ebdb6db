import math

import numpy as np
import pytest

import post
from measure import MeasureError


def write_wave(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return tmp_path


def test_divider_dc_known_codes(folder):
    step = 0.00965
    with open(folder / "codes.txt", "w") as handle:
        for code in range(16):
            vout = 3.0 + (code - 7.5) * step
            handle.write(f"{code} {1.2 * 3.0 / vout:.12f} {3.0 * 1.2 / 3.15:.12f}\n")
    figures = post.divider_dc(str(folder))
    assert figures["step_mv"] == pytest.approx(9.65, abs=0.01)
    assert figures["range_mv"] == pytest.approx(72.375, abs=0.01)
    assert figures["ov_tap_v"] == pytest.approx(3.15)


def test_divider_dc_missing_code_fails(folder):
    with open(folder / "codes.txt", "w") as handle:
        for code in range(15):
            handle.write(f"{code} 1.2 0.5\n")
    with pytest.raises(MeasureError):
        post.divider_dc(str(folder))


def test_ov_trip_rising_and_falling(folder):
    time = np.linspace(0, 40e-6, 4001)
    vout = np.where(time < 20e-6, 3.05 + 0.01 * time / 1e-6, 3.45 - 0.01 * time / 1e-6)
    ov = np.where((time >= 10e-6) & (time < 28e-6), 1.8, 0.0)
    write_wave(folder / "trip.txt", {"time": time, "v(vout)": vout, "v(ov)": ov})
    figures = post.ov_trip(str(folder))
    # ov rises at 3.15 V going up and falls at 3.17 V going down
    assert figures["trip_v"] == pytest.approx(3.15, abs=0.001)
    assert figures["release_v"] == pytest.approx(3.17, abs=0.001)
    assert figures["hysteresis_mv"] == pytest.approx(-20, abs=1)


def test_ov_trip_never_trips_fails(folder):
    time = np.linspace(0, 1e-6, 11)
    write_wave(folder / "trip.txt", {"time": time, "v(vout)": 3.0 + 0 * time, "v(ov)": 0 * time})
    with pytest.raises(MeasureError):
        post.ov_trip(str(folder))


def test_missing_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    time = np.linspace(0, 1e-6, 11)
    write_wave(tmp_path / "trip.txt", {"time": time, "v(vout)": 3.0 + 0 * time, "v(ov)": 0 * time})
    with pytest.raises(MeasureError):
        post.ov_trip(str(tmp_path))


def test_ota_ac_two_ranges(folder):
    frequency = np.logspace(1, 9, 801)
    s = 2j * math.pi * frequency
    for label, unity in (("high", 30e6), ("low", 4e6)):
        gain = 1e3 / ((1 + s / (2 * math.pi * unity / 1e3)) * (1 + s / (2 * math.pi * 3 * unity)))
        write_wave(folder / f"loop_{label}.txt", {"frequency": frequency, "gain_re": gain.real, "gain_im": gain.imag})
    figures = post.ota_ac(str(folder))
    assert figures["gain_high_db"] == pytest.approx(60, abs=0.01)
    assert figures["pm_high_deg"] == pytest.approx(90 - math.degrees(math.atan(figures["unity_high_mhz"] / 90)), abs=1)
    assert figures["unity_low_mhz"] == pytest.approx(figures["unity_high_mhz"] * 4 / 30, rel=0.02)


def test_bias_start_settles(folder):
    time = np.linspace(0, 6e-6, 6001)
    current = np.where(time < 1e-6, 0.0, 1e-6 * (1 - np.exp(-(time - 1e-6) / 0.2e-6)))
    ok = np.where(time > 1.5e-6, 1.8, 0.0)
    write_wave(folder / "bias.txt", {"time": time, "ib_ota": current, "ib_ov": 0.5 * current, "ok": ok})
    figures = post.bias_start(str(folder))
    assert figures["settle_us"] == pytest.approx(0.2 * math.log(50), rel=0.02)
    assert figures["bias_ok_us"] == pytest.approx(0.5, abs=0.01)
    assert figures["ib_ov_ua"] == pytest.approx(0.5, rel=1e-3)


def test_bias_start_reverse_current_fails(folder):
    time = np.linspace(0, 6e-6, 601)
    write_wave(folder / "bias.txt", {"time": time, "ib_ota": -1e-6 + 0 * time, "ib_ov": 1e-6 + 0 * time,
                                     "ok": 1.8 + 0 * time})
    with pytest.raises(MeasureError):
        post.bias_start(str(folder))


def test_disabled_mean(folder):
    time = np.linspace(0, 3e-6, 301)
    write_wave(folder / "supply.txt", {"time": time, "idd": 0.3e-6 + 0.1e-6 * np.sin(2 * math.pi * time / 50e-9)})
    assert post.disabled(str(folder))["idd_ua"] == pytest.approx(0.3, abs=0.005)


def test_load_step_figures(folder):
    time = np.linspace(0, 20e-6, 20001)
    vout = np.full_like(time, 3.0)
    after_up = (time >= 4e-6) & (time < 12e-6)
    vout[after_up] -= 0.1 * np.exp(-(time[after_up] - 4e-6) / 1e-6)
    after_down = time >= 12e-6
    vout[after_down] += 0.06 * np.exp(-(time[after_down] - 12e-6) / 1e-6)
    ov = np.zeros_like(time)
    write_wave(folder / "step.txt", {"time": time, "v(vout)": vout, "v(xdut.ov)": ov})
    figures = post.load_step(str(folder))
    assert figures["deviation_mv"] == pytest.approx(100, abs=0.5)
    # 0.1 exp(-t/tau) = 0.03 at tau ln(10/3)
    assert figures["settle_us"] == pytest.approx(math.log(10 / 3), rel=0.01)
    assert figures["release_overshoot_mv"] == pytest.approx(60, abs=0.5)
    assert figures["ov_trips"] == 0
    ov[time > 12.1e-6] = 1.8
    write_wave(folder / "step.txt", {"time": time, "v(vout)": vout, "v(xdut.ov)": ov})
    assert post.load_step(str(folder))["ov_trips"] == 1


def pump_wave(period, load, idd, ripple):
    time = np.arange(0, 100 * period, period / 100)
    phase = np.where((time % period) < period / 2, 1.8, 0.0)
    columns = {
        "time": time,
        "v(vout)": 3.0 + ripple / 2 * np.sign(np.sin(2 * math.pi * time / period)),
        "supply_v": np.full_like(time, 1.8),
        "top1": np.where(phase > 0, 3.1, 1.75),
        "phase1": phase,
        "out1": np.full_like(time, 1e-4), "out2": np.full_like(time, 1e-4),
        "charge1": np.zeros_like(time), "charge2": np.zeros_like(time),
        # output switch 1 sees vout above its top plate for a tenth of each period
        "core_top1": np.where((time % period) < period / 10, 2.9, 3.1),
        "core_top2": np.full_like(time, 3.1),
        "core_out": np.full_like(time, 3.0),
        "core_supply": np.full_like(time, 1.8),
    }
    for block in ["logic", "clock", "core", "bias", "ota", "divider", "ov"]:
        columns[f"idd_{block}"] = np.full_like(time, idd / 7)
    return columns


def test_pump_figures(folder):
    period = 50e-9
    write_wave(folder / "pump.txt", pump_wave(period, 200e-6, 560e-6, 0.004))
    figures = post.pump_figures(str(folder), period, 200e-6)
    assert figures["vout_mean_v"] == pytest.approx(3.0, abs=1e-4)
    assert figures["ripple_mv"] == pytest.approx(4.0, abs=0.01)
    assert figures["efficiency_pct"] == pytest.approx(100 * 0.6e-3 / (1.8 * 560e-6), rel=1e-3)
    assert figures["idd_core_ua"] == pytest.approx(80, rel=1e-3)
    # 0.1 mA for a tenth of each period, over two edges a period
    assert figures["backward_pc_edge"] == pytest.approx(1e-4 * period / 10 / 2 * 1e12, rel=0.05)
    assert figures["top_plate_v"] == pytest.approx(1.75, abs=1e-3)


def test_pump_figures_missing_column(folder):
    columns = pump_wave(50e-9, 200e-6, 560e-6, 0.004)
    del columns["idd_ota"]
    write_wave(folder / "pump.txt", columns)
    with pytest.raises(MeasureError):
        post.pump_figures(str(folder), 50e-9, 200e-6)


def test_main_rejects_unknown_bench_and_missing_files(folder, monkeypatch):
    assert post.main(["nonsense"]) == 2
    assert post.main(["disabled"]) == 2
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert post.main(["disabled"]) == 1


def test_range_change_deviation(folder):
    time = np.linspace(0, 30e-6, 30001)
    vout = 3.0 - 0.04 * np.exp(-((time - 5e-6) / 1e-6) ** 2) + 0.02 * np.exp(-((time - 25e-6) / 1e-6) ** 2)
    write_wave(folder / "range.txt", {"time": time, "v(vout)": vout})
    figures = post.range_change(str(folder))
    assert figures["deviation_mv"] == pytest.approx(40, abs=0.1)
    assert figures["vout_high_v"] == pytest.approx(3.0, abs=1e-4)
