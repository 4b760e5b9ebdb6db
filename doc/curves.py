#!/usr/bin/env python3
"""Datasheet curves of patina-pump, drawn from the run folders of signoff sim."""

import argparse
import csv
import json
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
import post  # noqa: E402
from measure import MeasureError  # noqa: E402

CONFIG = ROOT / "signoff" / "patina_pump.toml"
PERIODS = {"func_high": 50e-9, "func_low": 400e-9}
RANGES = {"func_high": "high", "func_low": "low"}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
COLUMNS = ["range", "load_ua", "efficiency_pct", "vout_mean_v", "ripple_mv", "window_drift_mv", "logic_upsets",
           "settled", "run", "netlists"]
RIPPLE_PERIODS = 5
LOOP_BAND = (100.0, 20e6)
PHASE_SPAN = (-270, 30)


class CurveError(Exception):
    pass


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", word.strip().lower())
    if not match:
        raise CurveError(f"'{word}' is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def deck_parameter(folder, name):
    """Value of a .param in the deck that a run simulated; the last assignment wins, as in ngspice."""
    path = Path(folder) / "run.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error}") from error
    values = []
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            values += re.findall(rf"(?i)(?<![\w.]){re.escape(name)}\s*=\s*([^\s{{}}]+)(?=\s|$)", line[6:])
    if not values:
        raise CurveError(f"{path} sets no parameter {name}")
    return spice_number(values[-1])


def printed_figures(folder, log="post.log"):
    """The 'name = value' lines that the bench's post script or command printed for this run."""
    path = Path(folder) / log
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error}") from error
    figures = {}
    for line in lines:
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError as error:
                raise CurveError(f"{path}: {line.strip()}") from error
    return figures


def drift_limit(bench):
    with open(CONFIG, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    for row in rows:
        if row.get("figure") == f"{bench}.window_drift_mv":
            return float(row["max"])
    raise CurveError(f"{CONFIG} has no window drift row for {bench}")


def run_folders(out, bench, filename):
    folders = sorted(path.parent for path in (Path(out) / "spec" / bench).glob(f"*/{filename}"))
    if not folders:
        raise CurveError(f"no run of {bench} under {out} holds {filename}")
    return folders


def one_run(out, bench, filename, log="post.log", figure="logic_upsets"):
    """The single run of a bench under --out, which must have printed its figures, with no logic upset."""
    folders = run_folders(out, bench, filename)
    if len(folders) > 1:
        raise CurveError(f"{len(folders)} runs of {bench} under {out}, where one is expected")
    printed = printed_figures(folders[0], log)
    if figure not in printed:
        raise CurveError(f"{folders[0]}/{log} does not print {figure}")
    if figure != "logic_upsets":
        return folders[0]
    upsets = printed["logic_upsets"]
    if upsets != 0:
        raise CurveError(f"{folders[0]} counts {upsets:g} logic upsets, so its waveform is not a curve")
    return folders[0]


def netlists(folder):
    path = Path(folder) / "cells.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error}") from error
    extracted = re.findall(r"(?m)^\* (\w+), extracted", text)
    return "schematic blocks, " + (" and ".join(extracted) + " extracted" if extracted else "nothing extracted")


def run_label(folder):
    folder = Path(folder)
    return f"run {folder.parent.name} at {folder.name.replace('_', ' ')}, {netlists(folder)}"


def sweep_point(folder, limit):
    """One load point: the window drift and upsets as the run printed them, and the efficiency at the run's own load.

    post.py takes the bench's full load for efficiency_pct, so the efficiency is taken again here with the load
    that the run's deck set.
    """
    folder = Path(folder)
    bench = folder.parent.name
    if bench not in PERIODS:
        raise CurveError(f"{folder} is not a run of func_high or func_low")
    printed = printed_figures(folder)
    missing = [name for name in ("window_drift_mv", "logic_upsets") if name not in printed]
    if missing:
        raise CurveError(f"{folder}/post.log does not print {', '.join(missing)}")
    load = deck_parameter(folder, "load")
    # post.py reads the supply from the environment that signoff gives a post script
    given = os.environ.get("SIGNOFF_VDD")
    os.environ["SIGNOFF_VDD"] = repr(deck_parameter(folder, "vdd"))
    try:
        figures = post.pump_figures(str(folder), PERIODS[bench], load)
    finally:
        if given is None:
            del os.environ["SIGNOFF_VDD"]
        else:
            os.environ["SIGNOFF_VDD"] = given
    drift = printed["window_drift_mv"]
    return {
        "range": RANGES[bench],
        "load_ua": load * 1e6,
        "efficiency_pct": figures["efficiency_pct"],
        "vout_mean_v": figures["vout_mean_v"],
        "ripple_mv": figures["ripple_mv"],
        "window_drift_mv": drift,
        "logic_upsets": int(printed["logic_upsets"]),
        "settled": int(drift <= limit),
        "run": os.path.relpath(folder, ROOT),
        "netlists": netlists(folder),
    }


def sweep(runs):
    """runs holds (out folder, bench, loads); every load must have exactly one run."""
    points = []
    for out, bench, loads in runs:
        limit = drift_limit(bench)
        found = {}
        for folder in run_folders(out, bench, "run.sp"):
            point = sweep_point(folder, limit)
            key = round(point["load_ua"], 6)
            if key in found:
                raise CurveError(f"two runs of {bench} at {point['load_ua']:g} uA")
            found[key] = point
        wanted = {round(spice_number(load) * 1e6, 6) for load in loads}
        if set(found) != wanted:
            raise CurveError(f"{bench} runs at {sorted(found)} uA, the sweep asks for {sorted(wanted)}")
        points += [found[key] for key in sorted(found)]
    return points


def write_csv(points, path):
    with open(path, "w", newline="") as handle:
        handle.write("# generated by doc/curves.py sweep (make efficiency) from signoff sim runs of func_high and"
                     " func_low at tt with --at load\n")
        writer = csv.DictWriter(handle, COLUMNS, lineterminator="\n")
        writer.writeheader()
        for point in points:
            writer.writerow({name: f"{value:.6g}" if isinstance(value, float) else value
                             for name, value in point.items()})


def read_csv(path):
    try:
        with open(path) as handle:
            rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error}") from error
    if not rows or set(rows[0]) != set(COLUMNS):
        raise CurveError(f"{path} does not hold the columns {', '.join(COLUMNS)}")
    try:
        for row in rows:
            for name in ("load_ua", "efficiency_pct", "window_drift_mv"):
                row[name] = float(row[name])
            for name in ("settled", "logic_upsets"):
                row[name] = int(row[name])
    except ValueError as error:
        raise CurveError(f"{path}: {error}") from error
    return rows


def figure(title, label, heights=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if heights:
        plot, axes = plt.subplots(len(heights), 1, sharex=True, figsize=(6.4, 4.0), dpi=100,
                                  gridspec_kw={"height_ratios": heights})
    else:
        plot, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
        axes = [axis]
    axes[0].set_title(f"{title}\n{label}", fontsize=9)
    for axis in axes:
        axis.grid(True, linewidth=0.4, alpha=0.5)
    return plot, axes if heights else axes[0]


def save(plot, path):
    plot.tight_layout()
    plot.savefig(path)
    import matplotlib.pyplot as plt
    plt.close(plot)


def plot_ripple(out, path):
    folder = one_run(out, "func_high", "pump.txt")
    data = measure.read_wrdata(folder / "pump.txt", ["v(vout)"])
    time, vout = data["time"], data["v(vout)"]
    period = PERIODS["func_high"]
    stop = time[-1]
    start = stop - RIPPLE_PERIODS * period
    mean = measure.mean(time, vout, start, stop)
    shown = time >= start
    load = deck_parameter(folder, "load")
    ripple = printed_figures(folder).get("ripple_mv")
    if ripple is None:
        raise CurveError(f"{folder}/post.log does not print ripple_mv")
    plot, axis = figure(f"Output ripple, high range, {load * 1e6:g} uA, {ripple:.2f} mV p-p over the window,"
                        f" mean {mean:.4f} V", run_label(folder))
    axis.plot((time[shown] - start) * 1e9, (vout[shown] - mean) * 1e3, linewidth=1)
    axis.set_xlabel("time in the steady window (ns)")
    axis.set_ylabel("VOUT - mean (mV)")
    save(plot, path)


def plot_load_step(out, path):
    folder = one_run(out, "load_step", "step.txt")
    data = measure.read_wrdata(folder / "step.txt", ["v(vout)", "i(vload)"])
    time = data["time"] * 1e6
    light, heavy = np.min(data["i(vload)"]) * 1e6, np.max(data["i(vload)"]) * 1e6
    printed = printed_figures(folder)
    missing = [name for name in ("deviation_mv", "release_overshoot_mv") if name not in printed]
    if missing:
        raise CurveError(f"{folder}/post.log does not print {', '.join(missing)}")
    title = (f"Load step {light:.3g} to {heavy:.3g} uA and release, high range, dip {printed['deviation_mv']:.1f} mV,"
             f" release {printed['release_overshoot_mv']:.1f} mV")
    plot, (axis, load) = figure(title, run_label(folder), heights=[3, 1])
    axis.plot(time, data["v(vout)"], linewidth=1)
    axis.set_ylabel("VOUT (V)")
    load.plot(time, data["i(vload)"] * 1e6, linewidth=1, color="tab:gray")
    load.set_ylabel("load (uA)")
    load.set_xlabel("time (us)")
    save(plot, path)


def plot_startup(out, path):
    folder = one_run(out, "startup", "vout.txt", "command.log")
    data = measure.read_wrdata(folder / "vout.txt", ["v(vout)"])
    logic = measure.read_wrdata(folder / "logic.txt", ["v(en)"])
    settle = printed_figures(folder, "command.log").get("settle_us")
    if settle is None:
        raise CurveError(f"{folder}/command.log does not print settle_us")
    plot, (axis, enable) = figure(f"Start-up from enable, 15 kohm load, settles {settle:.1f} us after EN",
                                  run_label(folder), heights=[3, 1])
    axis.plot(data["time"] * 1e6, data["v(vout)"], linewidth=1)
    axis.set_ylabel("VOUT (V)")
    enable.plot(logic["time"] * 1e6, logic["v(en)"], linewidth=1, color="tab:gray")
    enable.set_ylabel("EN (V)")
    enable.set_xlabel("time (us)")
    save(plot, path)


def model_parameters(folder):
    path = Path(folder) / "model_params.json"
    try:
        with open(path) as handle:
            params = json.load(handle)
    except (OSError, ValueError) as error:
        raise CurveError(f"cannot read {path}: {error}") from error
    if not isinstance(params, dict) or not params:
        raise CurveError(f"{path} holds no parameters")
    return params


def loop_curves(params):
    """Frequency, gain in dB, phase in degrees, margin and unity frequency of each range at its full load."""
    import pump_model

    loops = {}
    for name in pump_model.RANGES:
        load = pump_model.load_points(name)[-1]
        try:
            frequency, gain, phase = pump_model.loop_gain(params, name, load)
            margin, unity = pump_model.phase_margin(frequency, gain, phase)
        except pump_model.ParameterError as error:
            raise CurveError(f"model, {name} range: {error}") from error
        loops[name] = {"load": load, "frequency": frequency, "gain_db": gain, "phase_deg": phase,
                       "margin_deg": margin, "unity_hz": unity}
    return loops


def plot_loop(out, path):
    folder = one_run(out, "model", "model_params.json", "command.log", "loop_pm_high_deg")
    loops = loop_curves(model_parameters(folder))
    plot, (gain, phase) = figure("Loop gain from the model at full load, both ranges", run_label(folder),
                                 heights=[1, 1])
    for (name, curve), color in zip(loops.items(), ("tab:blue", "tab:orange")):
        shown = (curve["frequency"] >= LOOP_BAND[0]) & (curve["frequency"] <= LOOP_BAND[1])
        label = (f"{name} range, {curve['load'] * 1e6:g} uA: {curve['margin_deg']:.1f} deg"
                 f" at {curve['unity_hz'] / 1e3:.0f} kHz")
        gain.plot(curve["frequency"][shown], curve["gain_db"][shown], color=color, linewidth=1, label=label)
        phase.plot(curve["frequency"][shown], curve["phase_deg"][shown], color=color, linewidth=1)
    gain.axhline(0, color="black", linewidth=0.6)
    phase.axhline(-180, color="black", linewidth=0.6)
    # the clock's delay winds the phase down by turns past the crossover, so the axis is cut there
    phase.set_ylim(*PHASE_SPAN)
    phase.set_yticks(range(-270, 1, 90))
    gain.set_xscale("log")
    gain.set_ylabel("gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize=7)
    save(plot, path)


def plot_efficiency(table, path):
    rows = read_csv(table)
    kinds = sorted({row["netlists"] for row in rows})
    plot, axis = figure(f"Efficiency against load, tt, code 8, {'; '.join(kinds)}",
                        f"runs func_high and func_low with --at load, from {os.path.relpath(table, ROOT)}")
    for name, color in (("high", "tab:blue"), ("low", "tab:orange")):
        chosen = sorted((row for row in rows if row["range"] == name), key=lambda row: row["load_ua"])
        if not chosen:
            raise CurveError(f"{table} has no {name}-range point")
        load = [row["load_ua"] for row in chosen]
        axis.plot(load, [row["efficiency_pct"] for row in chosen], color=color, linewidth=1, label=f"{name} range")
        for row in chosen:
            notes = [f"unsettled, {row['window_drift_mv']:.2g} mV"] * (row["settled"] == 0)
            notes += [f"{row['logic_upsets']} logic upsets"] * (row["logic_upsets"] != 0)
            axis.plot(row["load_ua"], row["efficiency_pct"], "o", color=color,
                      markerfacecolor="none" if notes else color)
            if notes:
                axis.annotate(", ".join(notes), (row["load_ua"], row["efficiency_pct"]),
                              textcoords="offset points", xytext=(4, -10), fontsize=7)
    axis.set_xscale("log")
    loads = sorted({row["load_ua"] for row in rows})
    axis.set_xticks(loads, [f"{load:g}" for load in loads])
    axis.minorticks_off()
    axis.set_xlabel("load (uA)")
    axis.set_ylabel("efficiency (%)")
    axis.legend(fontsize=8, title="open marker: window drift over its limit or a logic upset", title_fontsize=7)
    save(plot, path)


def parse_runs(values, bench):
    runs = []
    for value in values or []:
        out, _, loads = value.partition("=")
        if not loads:
            raise CurveError(f"'{value}' is not FOLDER=LOAD,LOAD,...")
        runs.append((out, bench, loads.split(",")))
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("sweep")
    table.add_argument("--high", action="append", metavar="OUT=LOADS", help="func_high runs and their loads")
    table.add_argument("--low", action="append", metavar="OUT=LOADS", help="func_low runs and their loads")
    table.add_argument("-o", "--output", required=True)
    curves = commands.add_parser("plot")
    curves.add_argument("--ripple", required=True, help="--out of a func_high run")
    curves.add_argument("--step", required=True, help="--out of a load_step run")
    curves.add_argument("--startup", required=True, help="--out of a startup run")
    curves.add_argument("--efficiency", required=True, help="the sweep's CSV")
    curves.add_argument("--model", required=True, help="--out of a model run")
    curves.add_argument("-o", "--output", default="doc")
    args = parser.parse_args(argv)

    try:
        if args.command == "sweep":
            runs = parse_runs(args.high, "func_high") + parse_runs(args.low, "func_low")
            if not runs:
                raise CurveError("no runs given")
            points = sweep(runs)
            write_csv(points, args.output)
            for point in points:
                state = "settled" if point["settled"] else "unsettled"
                print(f"{point['range']} {point['load_ua']:g} uA: efficiency {point['efficiency_pct']:.2f}%,"
                      f" drift {point['window_drift_mv']:.3g} mV ({state}), {point['logic_upsets']} logic upsets")
        else:
            output = Path(args.output)
            plot_ripple(args.ripple, output / "ripple.png")
            plot_load_step(args.step, output / "load_step.png")
            plot_startup(args.startup, output / "startup.png")
            plot_efficiency(args.efficiency, output / "efficiency.png")
            plot_loop(args.model, output / "loop.png")
    except (CurveError, MeasureError) as error:
        print(f"curves.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
