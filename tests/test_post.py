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
    ov = np.where((time >= 10e-6) & (time < 32e-6), 1.8, 0.0)
    write_wave(folder / "trip.txt", {"time": time, "v(vout)": vout, "v(ov)": ov})
    figures = post.ov_trip(str(folder))
    # ov rises at 3.15 V going up and falls at 3.13 V going down
    assert figures["trip_v"] == pytest.approx(3.15, abs=0.001)
    assert figures["release_v"] == pytest.approx(3.13, abs=0.001)
    assert figures["hysteresis_mv"] == pytest.approx(20, abs=1)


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


BIAS_NODES = ["bias_ok", "en", "ib_ota", "ib_ov", "xdut.degen", "xdut.en_b", "xdut.fresh", "xdut.fresh_b",
              "xdut.fresh_stack", "xdut.kick_mid", "xdut.kick_on", "xdut.ngate", "xdut.ngate_drain", "xdut.pgate",
              "xdut.ref_top", "xdut.sense_mid", "xdut.stale", "xdut.starved", "xdut.starved_b"]


def write_bias_nodes(folder, time, supply="vdd_bias", levels=None):
    """Every node of the bias block at 0 V and its supply at 1.8 V, unless levels says otherwise."""
    columns = {"time": time, f"v({supply})": np.full_like(time, 1.8)}
    for node in BIAS_NODES:
        columns[f"v({node})"] = np.zeros_like(time)
    for node, wave in (levels or {}).items():
        columns[f"v({node})"] = wave
    write_wave(folder / "nodes.txt", columns)


def test_bias_scan_reads_the_worst_drain_above_the_well(folder, capsys):
    time = np.linspace(0, 6e-6, 601)
    high, higher = np.full_like(time, 2.0), np.full_like(time, 2.2)
    for stale, kick_on, worst in ((higher, high, "xdut.stale"), (high, higher, "xdut.kick_on")):
        write_bias_nodes(folder, time, levels={"xdut.stale": stale, "xdut.kick_on": kick_on})
        figures = post.bias_scan(str(folder))
        assert figures["junction_fwd_v"] == pytest.approx(0.4, abs=1e-9)
        # 2.2 V across a 1.95 V device
        assert figures["stress_ratio"] == pytest.approx(2.2 / 1.95, rel=1e-9)
        assert f"worst junction: {worst} to vdd_bias" in capsys.readouterr().out


def test_bias_scan_missing_node_fails(folder):
    time = np.linspace(0, 6e-6, 61)
    write_wave(folder / "nodes.txt", {"time": time, "v(vdd_bias)": np.full_like(time, 1.8)})
    with pytest.raises(MeasureError):
        post.bias_scan(str(folder))


def rise(time, start, final, tau):
    return np.where(time < start, 0.0, final * (1 - np.exp(-np.clip(time - start, 0, None) / tau)))


def bias_zero_waves(time, ota_tau, ov_tau):
    force = np.interp(time, [0, 3e-6, 3.2e-6, 4e-6, 4.2e-6, 6.5e-6], [0, 0, 1, 1, 0, 0])
    held = (time >= 3.1e-6) & (time < 4.1e-6)
    ota = np.where(held, 0.0, np.where(time < 3.1e-6, rise(time, 0.5e-6, 20e-6, ota_tau),
                                       rise(time, 4.1e-6, 20e-6, ota_tau)))
    ov = np.where(held, 0.0, np.where(time < 3.1e-6, rise(time, 0.5e-6, 10e-6, ov_tau),
                                      rise(time, 4.1e-6, 10e-6, ov_tau)))
    ok = np.where(((time >= 1e-6) & (time < 3.3e-6)) | (time >= 4.5e-6), 1.8, 0.0)
    return {"time": time, "ota": ota, "ov": ov, "ok": ok, "idd": 60e-6 + 0 * time, "force": force}


def test_bias_zero_start_drop_and_recovery(folder):
    time = np.linspace(0, 6.5e-6, 6501)
    write_bias_nodes(folder, time)
    # the slower current sets both settling times, whichever it is
    for ota_tau, ov_tau in ((0.1e-6, 0.2e-6), (0.2e-6, 0.1e-6)):
        write_wave(folder / "bias.txt", bias_zero_waves(time, ota_tau, ov_tau))
        figures = post.bias_zero(str(folder))
        assert figures["start_settle_us"] == pytest.approx(0.5 + 0.2 * math.log(50), abs=0.003)
        assert figures["recover_settle_us"] == pytest.approx(0.1 + 0.2 * math.log(50), abs=0.003)
    assert figures["start_ok_us"] == pytest.approx(1.0, abs=0.002)
    assert figures["drop_ok_ns"] == pytest.approx(200, abs=2)
    assert figures["recover_ok_us"] == pytest.approx(0.5, abs=0.002)
    assert figures["ib_ota_ua"] == pytest.approx(20, rel=1e-3)
    assert figures["ib_ov_ua"] == pytest.approx(10, rel=1e-3)
    assert figures["idd_ua"] == pytest.approx(60, rel=1e-6)


def test_bias_zero_scan_leaves_out_the_forced_window(folder):
    time = np.linspace(0, 6.5e-6, 6501)
    write_wave(folder / "bias.txt", bias_zero_waves(time, 0.1e-6, 0.2e-6))
    inside = np.where((time > 3.2e-6) & (time < 4.1e-6), 2.5, 0.0)
    write_bias_nodes(folder, time, levels={"xdut.stale": inside})
    assert post.bias_zero(str(folder))["junction_fwd_v"] == pytest.approx(0.0, abs=1e-12)
    outside = np.where((time > 5e-6) & (time < 5.5e-6), 2.1, 0.0)
    write_bias_nodes(folder, time, levels={"xdut.stale": outside})
    assert post.bias_zero(str(folder))["junction_fwd_v"] == pytest.approx(0.3, abs=1e-9)


def test_bias_zero_without_force_fails(folder):
    time = np.linspace(0, 6.5e-6, 6501)
    write_bias_nodes(folder, time)
    waves = bias_zero_waves(time, 0.1e-6, 0.2e-6)
    waves["force"] = 0.5 * waves["force"]
    write_wave(folder / "bias.txt", waves)
    with pytest.raises(MeasureError):
        post.bias_zero(str(folder))
    del waves["force"]
    write_wave(folder / "bias.txt", waves)
    with pytest.raises(MeasureError):
        post.bias_zero(str(folder))


def bias_dip_waves(time, ota_tau, ov_tau):
    supply = np.interp(time, [0, 2e-6, 2.01e-6, 3.01e-6, 3.02e-6, 6e-6], [1.8, 1.8, 0.5, 0.5, 1.8, 1.8])
    ota = np.where(time < 2.05e-6, 20e-6, rise(time, 3.1e-6, 20e-6, ota_tau))
    ov = np.where(time < 2.05e-6, 10e-6, rise(time, 3.1e-6, 10e-6, ov_tau))
    ok = np.where((time < 2.05e-6) | (time >= 3.3e-6), 1.8, 0.0)
    return {"time": time, "ota": ota, "ov": ov, "ok": ok, "idd": 60e-6 + 0 * time, "supply": supply}


def test_bias_dip_low_held_and_back(folder):
    time = np.linspace(0, 6e-6, 6001)
    write_bias_nodes(folder, time)
    for ota_tau, ov_tau in ((0.1e-6, 0.3e-6), (0.3e-6, 0.1e-6)):
        write_wave(folder / "bias.txt", bias_dip_waves(time, ota_tau, ov_tau))
        figures = post.bias_dip(str(folder))
        assert figures["return_settle_us"] == pytest.approx(0.08 + 0.3 * math.log(50), abs=0.003)
    assert figures["dip_fall_ns"] == pytest.approx(50, abs=2)
    assert figures["dip_end_ok_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["return_ok_max_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["return_ok_us"] == pytest.approx(0.28, abs=0.002)


def test_bias_dip_ok_still_high_at_the_bottom(folder):
    time = np.linspace(0, 6e-6, 6001)
    write_bias_nodes(folder, time)
    waves = bias_dip_waves(time, 0.1e-6, 0.3e-6)
    waves["ok"] = np.where(time < 3.05e-6, 0.9, waves["ok"])
    write_wave(folder / "bias.txt", waves)
    with pytest.raises(MeasureError):
        post.bias_dip(str(folder))


def test_bias_dip_without_a_dip_fails(folder):
    time = np.linspace(0, 6e-6, 6001)
    write_bias_nodes(folder, time)
    waves = bias_dip_waves(time, 0.1e-6, 0.3e-6)
    waves["supply"] = np.full_like(time, 1.8)
    write_wave(folder / "bias.txt", waves)
    with pytest.raises(MeasureError):
        post.bias_dip(str(folder))


def test_bias_start_settles(folder):
    time = np.linspace(0, 6e-6, 6001)
    write_bias_nodes(folder, time)
    current = np.where(time < 1e-6, 0.0, 1e-6 * (1 - np.exp(-(time - 1e-6) / 0.2e-6)))
    slower = np.where(time < 1e-6, 0.0, 0.5e-6 * (1 - np.exp(-(time - 1e-6) / 0.3e-6)))
    ok = np.where(time > 1.5e-6, 1.8, 0.0)
    for first, second in ((current, slower), (slower * 2, current / 2)):
        write_wave(folder / "bias.txt", {"time": time, "ib_ota": first, "ib_ov": second, "ok": ok})
        figures = post.bias_start(str(folder))
        assert figures["settle_us"] == pytest.approx(0.3 * math.log(50), rel=0.02)
    assert figures["bias_ok_us"] == pytest.approx(0.5, abs=0.01)
    assert figures["ib_ov_ua"] == pytest.approx(0.5, rel=1e-3)
    assert figures["ib_ota_ua"] == pytest.approx(1.0, rel=1e-3)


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


STEP_UP = 3e-6
STEP_DOWN = 9e-6


def step_load(time):
    """20 uA, 200 uA from STEP_UP to STEP_DOWN, 10 ns edges"""
    return np.interp(time, [0, STEP_UP - 5e-9, STEP_UP + 5e-9, STEP_DOWN - 5e-9, STEP_DOWN + 5e-9, 1],
                     [20e-6, 20e-6, 200e-6, 200e-6, 20e-6, 20e-6])


def test_load_step_figures(folder):
    time = np.linspace(0, STEP_DOWN + 6e-6, 20001)
    # 3.010 V at light load, 2.990 V at full load
    vout = np.full_like(time, 3.010)
    after_up = (time >= STEP_UP) & (time < STEP_DOWN)
    vout[after_up] = 2.990 - 0.1 * np.exp(-(time[after_up] - STEP_UP) / 0.5e-6)
    after_down = time >= STEP_DOWN
    vout[after_down] = 3.010 + 0.06 * np.exp(-(time[after_down] - STEP_DOWN) / 1e-6) - 0.02 * np.exp(
        -(time[after_down] - STEP_DOWN) / 0.05e-6)
    ov = np.zeros_like(time)
    write_wave(folder / "step.txt", {"time": time, "v(vout)": vout, "v(xdut.ov)": ov, "i(vload)": step_load(time)})
    write_logic(folder, time)
    figures = post.load_step(str(folder))
    # deviation from the light-load level: 20 mV of load regulation and the 100 mV dip
    assert figures["deviation_mv"] == pytest.approx(120, abs=0.5)
    # settling towards the full-load level: 0.1 exp(-t/tau) = 0.03 at tau ln(10/3)
    assert figures["settle_us"] == pytest.approx(0.5 * math.log(10 / 3), rel=0.01)
    # release peak above the full-load level it starts from
    assert figures["release_overshoot_mv"] == pytest.approx(20 + 60 - 20 * 0.37, abs=8)
    assert figures["vout_light_v"] == pytest.approx(3.010, abs=1e-4)
    assert figures["vout_heavy_v"] == pytest.approx(2.990, abs=1e-3)
    assert figures["ov_trips"] == 0
    assert figures["logic_upsets"] == 0
    ov[time > STEP_DOWN + 0.1e-6] = 1.8
    write_wave(folder / "step.txt", {"time": time, "v(vout)": vout, "v(xdut.ov)": ov, "i(vload)": step_load(time)})
    assert post.load_step(str(folder))["ov_trips"] == 1


def test_load_edges_from_the_current():
    time = np.linspace(0, 15e-6, 15001)
    assert post.load_edges(time, step_load(time)) == pytest.approx((STEP_UP, STEP_DOWN), abs=2e-9)
    # a release read as the step would swap the windows
    with pytest.raises(MeasureError):
        post.load_edges(time, 220e-6 - step_load(time))


def test_load_step_without_the_load_current(folder):
    time = np.linspace(0, 15e-6, 1501)
    write_wave(folder / "step.txt", {"time": time, "v(vout)": np.full_like(time, 3.0), "v(xdut.ov)": 0 * time})
    write_logic(folder, time)
    with pytest.raises(MeasureError):
        post.load_step(str(folder))


def write_logic(folder, time, prefix="xdut", upset_at=None):
    """A steady logic trace: 20 MHz clock, every synchronizer high, ov low, latch open while the clock is low."""
    period = 50e-9
    clock = np.where((time % period) < period / 2, 1.8, 0.0)
    high = np.full_like(time, 1.8)
    low = np.zeros_like(time)
    columns = {"time": time}
    for column in post.LOGIC_COLUMNS:
        columns[column.replace("xdut", prefix, 1)] = high.copy()
    logic = f"v({prefix}.xlogic.{{}})".format
    columns[logic("clk_in")] = clock
    for name in ("ov_sync_0", "ov_sync_1"):
        columns[logic(name)] = low.copy()
    columns[f"v({prefix}.ov)"] = low.copy()
    if upset_at is not None:
        # run_sync_1 drops between edges and comes back on the next rising edge
        recovery = math.ceil(upset_at / period) * period
        columns[logic("run_sync_1")][(time > upset_at) & (time < recovery)] = 0.0
    write_wave(folder / "logic.txt", columns)


def pump_wave(period, load, idd, ripple):
    time = np.arange(0, 100 * period, period / 100)
    phase = np.where((time % period) < period / 2, 1.8, 0.0)
    # settles from 2.95 V over the first half, so a window on the start would read low
    settle = np.where(time < 50 * period, -0.05 * (1 - time / (50 * period)), 0.0)
    columns = {
        "time": time,
        "v(vout)": 3.0 + settle + ripple / 2 * np.sign(np.sin(2 * math.pi * time / period)),
        "supply_v": np.full_like(time, 1.8),
        # top plate 1 rises above vout for a tenth of each period, while output switch 1 carries 0.1 mA backwards
        "top1": np.where((time % period) < period / 10, 2.9, 3.1),
        "top2": np.full_like(time, 3.1),
        "phase1": phase,
        "out1": np.where((time % period) < period / 10, -1e-4, np.where(phase > 0, 1e-4, 0.0)),
        "out2": np.full_like(time, 1e-4),
        "charge1": np.zeros_like(time), "charge2": np.zeros_like(time),
    }
    columns["top1"] = np.where(phase > 0, columns["top1"], 1.75)
    columns["top1"][(time % period) < period / 10] = 2.9
    for block in ["logic", "clock", "core", "bias", "ota", "divider", "ov"]:
        columns[f"idd_{block}"] = np.full_like(time, idd / 7)
    return columns


def test_pump_figures(folder):
    period = 50e-9
    columns = pump_wave(period, 200e-6, 560e-6, 0.004)
    write_wave(folder / "pump.txt", columns)
    write_logic(folder, columns["time"])
    figures = post.pump_figures(str(folder), period, 200e-6)
    assert figures["vout_mean_v"] == pytest.approx(3.0, abs=1e-4)
    assert figures["window_drift_mv"] == pytest.approx(0, abs=0.01)
    assert figures["ripple_mv"] == pytest.approx(4.0, abs=0.01)
    assert figures["efficiency_pct"] == pytest.approx(100 * 0.6e-3 / (1.8 * 560e-6), rel=1e-3)
    assert figures["idd_core_ua"] == pytest.approx(80, rel=1e-3)
    # 0.1 mA backwards for a tenth of each period, over two edges a period
    assert figures["backward_pc_edge"] == pytest.approx(1e-4 * period / 10 / 2 * 1e12, rel=0.05)
    assert figures["logic_upsets"] == 0


def test_pump_figures_window_drift(folder):
    period = 50e-9
    columns = pump_wave(period, 200e-6, 560e-6, 0.004)
    # a 10 mV rise across the last 40 periods: the halves differ by 5 mV
    columns["v(vout)"] = columns["v(vout)"] + np.where(columns["time"] > 60 * period,
                                                       0.01 * (columns["time"] - 60 * period) / (40 * period), 0.0)
    write_wave(folder / "pump.txt", columns)
    write_logic(folder, columns["time"])
    assert post.pump_figures(str(folder), period, 200e-6)["window_drift_mv"] == pytest.approx(5.0, abs=0.05)


def test_pump_figures_count_a_logic_upset(folder):
    period = 50e-9
    columns = pump_wave(period, 200e-6, 560e-6, 0.004)
    write_wave(folder / "pump.txt", columns)
    # a drop between edges and the recovery at the next one: one upset, since D stays high
    write_logic(folder, columns["time"], upset_at=30.2 * period)
    assert post.pump_figures(str(folder), period, 200e-6)["logic_upsets"] == 1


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
    vout = 3.0 - 0.04 * np.exp(-((time - 5e-6) / 1e-6) ** 2) + 0.02 * np.exp(-((time - 28e-6) / 0.5e-6) ** 2)
    vout = vout - np.where((time > 10e-6) & (time < 24e-6), 0.01, 0.0)
    write_wave(folder / "range.txt", {"time": time, "v(vout)": vout})
    write_logic(folder, time, prefix="xdut.xsplit")
    figures = post.range_change(str(folder))
    assert figures["vout_low_v"] == pytest.approx(2.99, abs=1e-4)
    assert figures["deviation_mv"] == pytest.approx(40, abs=0.1)
    assert figures["vout_high_v"] == pytest.approx(3.0, abs=1e-4)
