#!/usr/bin/env python3
"""Figures of the patina-pump testbenches from the files their decks write.

Run from the project root after a deck, with SIGNOFF_DIR naming its run
folder; prints one 'name = value' line a figure.
"""

import os
import sys

import numpy as np

import measure
import netlist
from measure import MeasureError

VREF = 1.2
VOUT_TEST = 3.0
# the bias benches place the block as xdut with these nodes on its ports
BIAS_PORTS = ["en", "ib_ota", "ib_ov", "bias_ok", "vdd_bias", "0"]


def supply_voltage():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"SIGNOFF_VDD is missing or not a number: {error}") from error


def read_columns(path, count):
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not rows:
        raise MeasureError(f"{path} is empty")
    try:
        values = [[float(value) for value in row] for row in rows]
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if any(len(row) != count for row in values):
        raise MeasureError(f"{path} has a line without {count} values")
    return values


def divider_dc(folder):
    rows = read_columns(os.path.join(folder, "codes.txt"), 3)
    codes = [int(row[0]) for row in rows]
    if codes != list(range(16)):
        raise MeasureError(f"codes {codes} are not 0 to 15 once each")
    vout = [VREF * VOUT_TEST / row[1] for row in rows]
    figures = measure.trim_figures(vout)
    ov_ratio = {row[2] / VOUT_TEST for row in rows}
    if max(ov_ratio) - min(ov_ratio) > 1e-6:
        raise MeasureError("the over-voltage tap moves with the trim code")
    figures["untrimmed_v"] = vout[8]
    figures["ov_tap_v"] = VREF / min(ov_ratio)
    return figures


def ov_trip(folder):
    data = measure.read_wrdata(os.path.join(folder, "trip.txt"), ["v(vout)", "v(ov)"])
    time, vout, ov = data["time"], data["v(vout)"], data["v(ov)"]
    supply = supply_voltage()
    rise = measure.crossing(time, ov, supply / 2, rising=True)
    fall = measure.crossing(time, ov, supply / 2, rising=False, after=rise)
    trip = float(np.interp(rise, time, vout))
    release = float(np.interp(fall, time, vout))
    return {"trip_v": trip, "release_v": release, "hysteresis_mv": (trip - release) * 1e3}


def ota_ac(folder):
    figures = {}
    for label in ("high", "low"):
        data = measure.read_wrdata(os.path.join(folder, f"loop_{label}.txt"), ["frequency", "gain_re", "gain_im"])
        result = measure.phase_margin(data["frequency"], data["gain_re"], data["gain_im"])
        figures[f"pm_{label}_deg"] = result["pm_deg"]
        figures[f"unity_{label}_mhz"] = result["unity_hz"] / 1e6
        figures[f"gain_{label}_db"] = result["dc_gain_db"]
    return figures


def bias_start(folder):
    """Settling of both bias currents after enable at 1 us, to 2% of final."""
    data = measure.read_wrdata(os.path.join(folder, "bias.txt"), ["ib_ota", "ib_ov", "ok"])
    time = data["time"]
    enable = 1e-6
    stop = time[-1]
    figures = {}
    settle = 0.0
    for name in ("ib_ota", "ib_ov"):
        current = data[name]
        final = measure.mean(time, current, stop - 0.5e-6, stop)
        if final <= 0:
            raise MeasureError(f"{name} flows the wrong way or not at all: {final}")
        settle = max(settle, measure.settle_time(time, current, enable, final, 0.02 * final))
        figures[f"{name}_ua"] = final * 1e6
    supply = supply_voltage()
    ready = measure.crossing(time, data["ok"], supply / 2, rising=True, after=enable) - enable
    figures["settle_us"] = settle * 1e6
    figures["bias_ok_us"] = ready * 1e6
    figures["bias_ok_margin_us"] = (ready - settle) * 1e6
    figures.update(bias_scan(folder))
    return figures


def block_scan(folder, schematic, cell, ports, skip=()):
    """Largest forward voltage on a bulk junction and largest terminal voltage
    against the rating, over every MOSFET of one block, from nodes.txt.

    skip holds (start, stop) windows that the scan leaves out.
    """
    try:
        subcircuits = netlist.read_subcircuits(netlist.read_with_includes(schematic))
        devices = netlist.flatten(subcircuits, cell, "xdut", ports)
    except netlist.NetlistError as error:
        raise MeasureError(str(error)) from error
    if not devices:
        raise MeasureError(f"no devices in {cell}")
    data = measure.read_wrdata(os.path.join(folder, "nodes.txt"))
    time = data["time"]
    kept = np.ones(time.shape, dtype=bool)
    for start, stop in skip:
        kept &= (time < start) | (time > stop)

    def wave(node):
        if node == "0":
            return np.zeros(int(kept.sum()))
        column = f"v({node})"
        if column not in data:
            raise MeasureError(f"nodes.txt has no column {column}")
        return data[column][kept]

    forward = {pair: float(np.max(wave(pair[0]) - wave(pair[1]))) for pair in netlist.junctions(devices)}
    stress = {}
    for path, nodes, rating in netlist.stress_list(devices):
        terminals = sorted(set(nodes))
        across = max(float(np.max(np.abs(wave(first) - wave(second))))
                     for index, first in enumerate(terminals) for second in terminals[index + 1:])
        stress[path] = across / rating
    junction = max(forward, key=forward.get)
    device = max(stress, key=stress.get)
    print(f"worst junction: {junction[0]} to {junction[1]}, worst stress: {device}")
    return {"junction_fwd_v": forward[junction], "stress_ratio": stress[device]}


def bias_scan(folder, skip=()):
    schematic = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "blocks", "bias.spice")
    return block_scan(folder, schematic, "bias", BIAS_PORTS, skip)


def first_time(time, condition, start, stop):
    """First sample time in [start, stop] at which condition holds."""
    inside = (time >= start) & (time <= stop) & condition
    if not np.any(inside):
        raise MeasureError(f"the condition never holds from {start:.4g} to {stop:.4g} s")
    return float(time[np.nonzero(inside)[0][0]])


def currents_settle(data, start, stop, final_window=0.5e-6):
    """Time from start until both bias currents stay within 2% of their mean over the last final_window."""
    time = data["time"]
    kept = time <= stop
    settle = 0.0
    finals = {}
    for name in ("ota", "ov"):
        final = measure.mean(time, data[name], stop - final_window, stop)
        if final <= 0:
            raise MeasureError(f"the {name} current flows the wrong way or not at all: {final}")
        settle = max(settle, measure.settle_time(time[kept], data[name][kept], start, final, 0.02 * final))
        finals[name] = final
    return settle, finals


def bias_zero(folder):
    """Start from zero current with EN high, the drop of bias_ok while the bench forces zero current
    again, and the recovery after the release.

    The forced window is read from the bench's force wave: it starts where the force leaves zero, the
    release where it falls from full, and it ends where it is back at zero.
    """
    data = measure.read_wrdata(os.path.join(folder, "bias.txt"), ["ota", "ov", "ok", "idd", "force"])
    time, ok, force = data["time"], data["ok"], data["force"]
    half = supply_voltage() / 2
    if not np.any(force > 0.999):
        raise MeasureError("the bench never forces the core to zero")
    forced = time[force > 0]
    full = time[force > 0.999]
    begin, release, end = float(forced[0]), float(full[-1]), float(forced[-1])

    start_settle, start = currents_settle(data, 0.0, float(time[time < begin][-1]))
    start_ok = first_time(time, ok > half, 0.0, begin)
    drop_current = first_time(time, data["ota"] < 0.5 * start["ota"], begin, release)
    drop_ok = first_time(time, ok < half, begin, release) - drop_current
    recover_settle, final = currents_settle(data, release, time[-1])
    recover_ok = first_time(time, ok > half, release, time[-1]) - release
    figures = {
        "start_settle_us": start_settle * 1e6,
        "start_ok_us": start_ok * 1e6,
        "drop_ok_ns": drop_ok * 1e9,
        "recover_settle_us": recover_settle * 1e6,
        "recover_ok_us": recover_ok * 1e6,
        "ib_ota_ua": final["ota"] * 1e6,
        "ib_ov_ua": final["ov"] * 1e6,
        "idd_ua": measure.mean(time, data["idd"], time[-1] - 0.5e-6, time[-1]) * 1e6,
    }
    figures.update(bias_scan(folder, skip=[(begin, end)]))
    return figures


def bias_dip(folder):
    """bias_ok through a supply dip: low during it, held low just after, and back once the bias is.

    The dip is read from the supply wave: it starts where the supply leaves its nominal value and ends
    where it starts to rise from its lowest; the supply has returned where it is back at nominal.
    """
    data = measure.read_wrdata(os.path.join(folder, "bias.txt"), ["ota", "ov", "ok", "idd", "supply"])
    time, ok, supply = data["time"], data["ok"], data["supply"]
    nominal = supply_voltage()
    lowest = float(supply.min())
    if lowest > nominal - 0.1:
        raise MeasureError(f"the supply does not dip (lowest {lowest:.3f} V)")
    begin = measure.crossing(time, supply, nominal - 1e-3, rising=False)
    bottom = measure.crossing(time, supply, lowest + 1e-3, rising=True, after=begin)
    returned = measure.crossing(time, supply, nominal - 1e-3, rising=True, after=bottom)

    fall = first_time(time, ok < lowest / 2, begin, bottom) - begin
    early = (time >= bottom) & (time <= bottom + 0.1e-6)
    settle, final = currents_settle(data, returned, time[-1])
    rise = first_time(time, ok > nominal / 2, returned, time[-1]) - returned
    figures = {
        "dip_fall_ns": fall * 1e9,
        "dip_end_ok_v": float(np.interp(bottom, time, ok)),
        "return_ok_max_v": float(ok[early].max()),
        "return_settle_us": settle * 1e6,
        "return_ok_us": rise * 1e6,
        "ib_ota_ua": final["ota"] * 1e6,
        "ib_ov_ua": final["ov"] * 1e6,
    }
    figures.update(bias_scan(folder))
    return figures


def disabled(folder):
    data = measure.read_wrdata(os.path.join(folder, "supply.txt"), ["idd"])
    time = data["time"]
    stop = time[-1]
    return {"idd_ua": measure.mean(time, data["idd"], stop - 2e-6, stop) * 1e6}


LOGIC_COLUMNS = ["v(xdut.xlogic.clk_in)", "v(en)", "v(xdut.bias_ok)", "v(xdut.xlogic.run_sync_0)",
                 "v(xdut.xlogic.run_sync_1)", "v(xdut.ov)", "v(xdut.xlogic.ov_sync_0)", "v(xdut.xlogic.ov_sync_1)",
                 "v(range)", "v(xdut.xlogic.range_sync_0)", "v(xdut.range_hi)", "v(xdut.xlogic.gate_en)",
                 "v(xdut.xlogic.gate_latch)"]


def logic_figures(folder, supply, prefix="xdut"):
    """Synchronizer and clock-gate upsets of a whole-pump run, from logic.txt."""
    columns = [column.replace("xdut", prefix, 1) for column in LOGIC_COLUMNS]
    data = measure.read_wrdata(os.path.join(folder, "logic.txt"), columns)
    wave = dict(zip(LOGIC_COLUMNS, (data[column] for column in columns)))
    logic = "v(xdut.xlogic.{})".format
    flops = [(wave["v(xdut.bias_ok)"], wave[logic("run_sync_0")]),
             (wave[logic("run_sync_0")], wave[logic("run_sync_1")]),
             (wave["v(xdut.ov)"], wave[logic("ov_sync_0")]),
             (wave[logic("ov_sync_0")], wave[logic("ov_sync_1")]),
             (wave["v(range)"], wave[logic("range_sync_0")]),
             (wave[logic("range_sync_0")], wave["v(xdut.range_hi)"])]
    latches = [(wave[logic("gate_en")], wave[logic("gate_latch")])]
    upsets = measure.logic_upsets(data["time"], wave[logic("clk_in")], wave["v(en)"], flops, latches, supply)
    return {"logic_upsets": upsets}


def pump_figures(folder, period, load):
    names = ["v(vout)", "supply_v", "top1", "top2", "phase1", "out1", "out2", "charge1", "charge2"]
    blocks = ["logic", "clock", "core", "bias", "ota", "divider", "ov"]
    data = measure.read_wrdata(os.path.join(folder, "pump.txt"), names + [f"idd_{block}" for block in blocks])
    time, vout = data["time"], data["v(vout)"]
    stop = time[-1]
    start = stop - round(0.4 * stop / period) * period
    figures = {
        "vout_mean_v": measure.mean(time, vout, start, stop),
        "window_drift_mv": abs(measure.window_drift(time, vout, start, stop)) * 1e3,
        "ripple_mv": measure.peak_to_peak(time, vout, start, stop) * 1e3,
    }
    idd = sum(data[f"idd_{block}"] for block in blocks)
    load_current = np.full_like(time, load)
    figures["efficiency_pct"] = 100 * measure.efficiency(time, vout, load_current, data["supply_v"], idd, start, stop)
    figures["idd_ua"] = measure.mean(time, idd, start, stop) * 1e6
    for block in blocks:
        figures[f"idd_{block}_ua"] = measure.mean(time, data[f"idd_{block}"], start, stop) * 1e6

    edges = 2 * round((stop - start) / period)
    switches = [("out1", "top1", "v(vout)"), ("out2", "top2", "v(vout)"),
                ("charge1", "supply_v", "top1"), ("charge2", "supply_v", "top2")]
    backward = sum(measure.backward_charge(time, data[name], data[source], data[destination], start, stop)
                   for name, source, destination in switches)
    figures["backward_pc_edge"] = backward / edges * 1e12

    # top plate 1 just before its bottom plate starts to rise
    supply = measure.mean(time, data["supply_v"], start, stop)
    samples = []
    edge = start
    while True:
        try:
            edge = measure.crossing(time, data["phase1"], supply / 2, rising=True, after=edge)
        except MeasureError:
            break
        if edge >= stop:
            break
        samples.append(float(np.interp(edge - 0.5e-9, time, data["top1"])))
        edge += period / 4
    if not samples:
        raise MeasureError("phase 1 never rose in the window")
    figures["top_plate_v"] = float(np.mean(samples))
    figures["top_plate_short_mv"] = (supply - figures["top_plate_v"]) * 1e3
    figures.update(logic_figures(folder, supply_voltage()))
    return figures


def func_high(folder):
    return pump_figures(folder, 50e-9, 200e-6)


def func_low(folder):
    return pump_figures(folder, 400e-9, 25e-6)


SETTLE_BAND = 0.030


def load_edges(time, load):
    """Times of the load step and its release, where the load current crosses its midpoint."""
    middle = (float(np.min(load)) + float(np.max(load))) / 2
    step_up = measure.crossing(time, load, middle, rising=True)
    return step_up, measure.crossing(time, load, middle, rising=False, after=step_up)


def load_step(folder):
    data = measure.read_wrdata(os.path.join(folder, "step.txt"), ["v(vout)", "v(xdut.ov)", "i(vload)"])
    time, vout = data["time"], data["v(vout)"]
    step_up, step_down = load_edges(time, data["i(vload)"])
    stop = time[-1]
    light = measure.mean(time, vout, step_up - 1e-6, step_up)
    heavy = measure.mean(time, vout, step_down - 1e-6, step_down)
    final = measure.mean(time, vout, stop - 1e-6, stop)
    deviation = measure.extreme_deviation(time, vout, step_up, step_down, light)
    before = time < step_down
    try:
        settle = measure.settle_time(time[before], vout[before], step_up, heavy, SETTLE_BAND)
        settled = 1
    except MeasureError:
        # not settled before the release: report the whole window as a lower bound
        settle, settled = step_down - step_up, 0
    release = measure.overshoot(time, vout, step_down, stop, heavy)
    supply = supply_voltage()
    trips = int(np.count_nonzero((data["v(xdut.ov)"][1:] >= supply / 2) & (data["v(xdut.ov)"][:-1] < supply / 2)))
    return {
        "deviation_mv": abs(deviation) * 1e3,
        "settle_us": settle * 1e6,
        "settled": settled,
        "release_overshoot_mv": release * 1e3,
        "release_peak_v": float(np.max(vout[time >= step_down])),
        "ov_trips": trips,
        "vout_light_v": light,
        "vout_heavy_v": heavy,
        "vout_final_v": final,
        **logic_figures(folder, supply),
    }


def range_change(folder):
    """Largest excursion from the high-range output while the range changes both ways."""
    data = measure.read_wrdata(os.path.join(folder, "range.txt"), ["v(vout)"])
    time, vout = data["time"], data["v(vout)"]
    before = measure.mean(time, vout, 1e-6, 2e-6)
    low = measure.mean(time, vout, 22e-6, 24e-6)
    return {
        "deviation_mv": abs(measure.extreme_deviation(time, vout, 2e-6, time[-1], before)) * 1e3,
        "vout_high_v": before,
        "vout_low_v": low,
        **logic_figures(folder, supply_voltage(), prefix="xdut.xsplit"),
    }


BENCHES = {
    "range_change": range_change,
    "load_step": load_step,
    "func_high": func_high,
    "func_low": func_low,
    "disabled": disabled,
    "bias_start": bias_start,
    "bias_zero": bias_zero,
    "bias_dip": bias_dip,
    "ota_ac": ota_ac,
    "ov_trip": ov_trip,
    "divider_dc": divider_dc,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: post.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](folder)
    except MeasureError as error:
        print(f"post.py {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
