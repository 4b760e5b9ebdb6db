#!/usr/bin/env python3
"""trim: trim each part at 27 C and 1.8 V, then run both ranges at the corner.

All three runs of a sample share its mismatch draw, shown by the same value of
one device's threshold shift printed in each; a difference fails the bench.
"""

import os
import sys

import measure
import whole

sys.path.insert(0, os.path.join(whole.ROOT, "model"))
import trim  # noqa: E402

# each run is made twice (whole.settle_lines): "first" finds the sample's regulation, "stop" is the run
# read, over its last 40%. The trimmed high-range run goes on from the first run's output; the untrimmed
# and low-range runs start again from the operating point's balance, which lies nearer their regulation
# than the end of their first run (doc/design_notes.rst, "Trim bench restarted away from regulation").
UNTRIMMED = {"frequency": 20e6, "range_high": True, "load": "iload vout 0 200u", "current": 200e-6, "step": 1e-9,
             "first": 1.5e-6, "stop": 2.5e-6, "carry": False}
HIGH = {"frequency": 20e6, "range_high": True, "load": "iload vout 0 200u", "current": 200e-6, "step": 1e-9,
        "first": 1.5e-6, "stop": 1.5e-6, "carry": True}
LOW = {"frequency": 2.5e6, "range_high": False, "load": "iload vout 0 25u", "current": 25e-6, "step": 4e-9,
       "first": 10e-6, "stop": 12e-6, "carry": False}


def deck(header, netlist, mode, code, vdd):
    return "\n".join([
        "* trim: whole pump at one trim code",
        header,
        f".include {netlist}",
        whole.harness(mode["frequency"], mode["range_high"], code, mode["load"]),
        whole.regulation_ic(vdd),
        whole.synchronizer_ic(mode["range_high"]),
        ".control",
        *whole.balance_lines(),
        *whole.settle_lines(mode["step"], mode["first"], mode["stop"], 1 / mode["frequency"],
                            ["save v(vout) i(vsupply) v(vdd)"], carry_output=mode["carry"]),
        f"print {whole.MISMATCH_MARKER}",
        "let idd = -i(vsupply)",
        "wrdata wave.txt v(vout) idd v(vdd)",
        ".endc",
        ".end",
        "",
    ])


def run(folder, name, text, mode, vdd):
    output = whole.run_deck(folder, name, text)
    whole.balance(output)
    whole.settled_presets(output)
    upsets = whole.logic_upsets(folder, vdd)
    marker = whole.printed_value(output, whole.MISMATCH_MARKER)
    data = measure.read_wrdata(os.path.join(folder, "wave.txt"), ["v(vout)", "idd", "v(vdd)"])
    os.replace(os.path.join(folder, "wave.txt"), os.path.join(folder, f"{name}.txt"))
    time = data["time"]
    period = 1 / mode["frequency"]
    stop = time[-1]
    start = stop - round(0.4 * stop / period) * period
    load = mode["current"] + 0 * time
    return marker, {
        "vout": measure.mean(time, data["v(vout)"], start, stop),
        "drift": abs(measure.window_drift(time, data["v(vout)"], start, stop)),
        "upsets": upsets,
        "ripple": measure.peak_to_peak(time, data["v(vout)"], start, stop),
        "efficiency": measure.efficiency(time, data["v(vout)"], load, data["v(vdd)"], data["idd"], start, stop),
        "idd": measure.mean(time, data["idd"], start, stop),
    }


# outside CI: reltol 1e-4, under which the operating point at slow once failed to converge
TIGHT = ".option reltol=1e-4"


def main(argv):
    if argv not in ([], ["tight"]):
        print("usage: trim_bench.py [tight]", file=sys.stderr)
        return 2
    try:
        header, netlist, folder, supply = whole.environment()
        if argv:
            header += "\n" + TIGHT + "\n"
        trim_header = whole.header_at(header, temp=27, vdd=1.8)
        markers = []

        marker, untrimmed = run(folder, "untrimmed", deck(trim_header, netlist, UNTRIMMED, trim.DEFAULT_CODE, 1.8),
                                UNTRIMMED, 1.8)
        markers.append(marker)
        code = trim.pick_code(untrimmed["vout"])

        marker, high = run(folder, "high", deck(header, netlist, HIGH, code, supply), HIGH, supply)
        markers.append(marker)
        marker, low = run(folder, "low", deck(header, netlist, LOW, code, supply), LOW, supply)
        markers.append(marker)
    except (whole.SimulationError, measure.MeasureError, ValueError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    if len(set(markers)) != 1:
        print(f"trim: the runs do not share one mismatch draw: {markers}", file=sys.stderr)
        return 1
    figures = {
        "vout_untrimmed_v": untrimmed["vout"],
        "code": code,
        "vout_high_v": high["vout"],
        "vout_low_v": low["vout"],
        "ripple_mv": high["ripple"] * 1e3,
        "efficiency_pct": high["efficiency"] * 100,
        "idd_low_ua": low["idd"] * 1e6,
        "mismatch_marker_mv": markers[0] * 1e3,
        "window_drift_mv": max(run["drift"] for run in (untrimmed, high, low)) * 1e3,
        "logic_upsets": sum(run["upsets"] for run in (untrimmed, high, low)),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
