#!/usr/bin/env python3
"""model: fit the pump model to block runs of one corner and print its figures.

Every figure printed here comes from the model (model/pump_model.py) fitted to
the block runs of the same corner, except vout_transistor_v, which is the
transistor run that vout_error_mv compares the model with.
"""

import json
import math
import os
import sys

import numpy as np

import measure
import netlist
import whole

sys.path.insert(0, os.path.join(whole.ROOT, "model"))
import pump_model  # noqa: E402

DRIVE_DECK = os.path.join(whole.ROOT, "benches", "pump_core_drive.sp")
OTA_DECK = os.path.join(whole.ROOT, "benches", "ota_ac.sp")
DIVIDER_DECK = os.path.join(whole.ROOT, "benches", "divider_dc.sp")
TOP_LEVEL = os.path.join(whole.ROOT, "blocks", "patina_pump.spice")

FULL_LOAD = 200e-6
FIT_LOAD = 100e-6
# mean over the last ten periods of the 1.2 us drive runs, as pump_core_drive reads them
DRIVE_STOP = 1.2e-6
DRIVE_WINDOW = 0.5e-6

CLOCK = {"high": 20e6, "low": 2.5e6}
PLANT_HOLD = 3.0
PLANT_STEP = 0.03
# vctrl offsets from the corner's full-load vctrl, from above full load to below 20 uA
PLANT_OFFSETS = [-0.06, -0.02, 0.02, 0.06, 0.10, 0.15, 0.20, 0.26]
PLANT_PERIODS = 6
PLANT_AVERAGED = 3

# a balance further than this from VREF is an operating point that did not converge
OFFSET_BOUND = 0.03

PARAMETERS = "model_params.json"

NOISE_START = 1e3
NOISE_STOP = 10e6


class BenchError(Exception):
    pass


def circuit(path, drop=(), replace=None):
    """Circuit lines of an existing bench deck, without its title and control block.

    Elements are keyed by name (and .param lines by the parameter), and every name to drop or
    replace must be present, so a renamed element in the deck fails here rather than in ngspice.
    """
    with open(path) as handle:
        text = handle.read()
    body = text.split("\n", 1)[1]
    lower = body.lower()
    if ".control" in lower:
        body = body[:lower.index(".control")]
    lines = netlist.logical_lines(body)
    replace = dict(replace or {})
    wanted = set(drop) | set(replace)
    found = set()
    kept = []
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".param" and len(words) > 1:
            key = "param:" + words[1].split("=")[0].lower()
        if key in wanted:
            found.add(key)
            if key in replace:
                kept.append(replace.pop(key))
            continue
        if key == ".end":
            continue
        kept.append(line)
    missing = wanted - found
    if missing:
        raise BenchError(f"{os.path.basename(path)} has no {', '.join(sorted(missing))}")
    return kept


def deck(title, header, netlist_path, lines, control):
    return "\n".join([title, header, f".include {netlist_path}", *lines, ".control", "set wr_singlescale",
                      "set wr_vecnames", *control, ".endc", ".end", ""])


# switch stage with the drivers fully on

DRIVE_SAVES = ["v(vout)", "v(vdd)", "v(ctop1)", "v(cbot1)", "v(ctop2)", "v(cbot2)",
               "i(vcharge1)", "i(vcharge2)", "i(vswitch1)", "i(vswitch2)"]


def drive_deck(header, netlist_path):
    lines = circuit(DRIVE_DECK, replace={
        "param:load": f".param load = {{mode == 0 ? {FULL_LOAD:g} : {FIT_LOAD:g}}}",
    })
    control = []
    for mode, name in ((1, "fit"), (0, "full")):
        control += [f"alterparam mode = {mode}", "reset", "save " + " ".join(DRIVE_SAVES),
                    f"tran 0.1n {DRIVE_STOP:g}", f"wrdata {name}.txt " + " ".join(DRIVE_SAVES)]
    return deck("* model: switch stage with the drivers fully on, 100 and 200 uA", header, netlist_path,
                lines, control)


def path_resistance(time, voltage, current, start, stop, share=0.2):
    """Least-squares resistance of a path over the stretches where it carries forward current.

    Only samples above share of the peak forward current count, so the plate edges and the
    other phase, where the path is off, are left out.
    """
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise measure.MeasureError(f"no samples between {start} and {stop}")
    t = time[inside]
    v = np.asarray(voltage, dtype=float)[inside]
    i = np.asarray(current, dtype=float)[inside]
    peak = i.max()
    if not peak > 0:
        raise measure.MeasureError("the path carries no forward current")
    weight = np.gradient(t) * (i > share * peak)
    power = np.sum(weight * v * i)
    square = np.sum(weight * i * i)
    if not square > 0 or not power > 0:
        raise measure.MeasureError("the path shows no resistive drop")
    return float(power / square)


def conduction_time(time, current, start, stop, period, share=0.05):
    """Mean time per period during which a path carries more than share of its peak forward current."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    periods = (stop - start) / period
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise measure.MeasureError(f"window {start} to {stop} is not a whole number of periods")
    grid = np.linspace(start, stop, int(round(periods)) * 2000 + 1)
    sampled = np.interp(grid, time, current)
    peak = sampled.max()
    if not peak > 0:
        raise measure.MeasureError("the path carries no forward current")
    conducting = np.count_nonzero(sampled[:-1] > share * peak) * (grid[1] - grid[0])
    return float(conducting / round(periods))


def drive_figures(path, period):
    """Charge and delivery path resistances and conduction times, and the mean output of one drive run."""
    data = measure.read_wrdata(path, DRIVE_SAVES)
    time = data["time"]
    stop = DRIVE_STOP
    start = stop - DRIVE_WINDOW
    if time[-1] < stop - 1e-12:
        raise measure.MeasureError(f"{path} ends at {time[-1]:g} s, before {stop:g} s")
    figures = {"charge_r": [], "delivery_r": [], "charge_on": [], "delivery_on": []}
    for side in ("1", "2"):
        top, bottom = data[f"v(ctop{side})"], data[f"v(cbot{side})"]
        charge = data[f"i(vcharge{side})"]
        delivery = data[f"i(vswitch{side})"]
        # charge: vdd through the charge switch to the top plate, bottom plate to ground
        charge_drop = data["v(vdd)"] - top + bottom
        # delivery: vdd through the pull-up to the bottom plate, top plate to vout
        delivery_drop = data["v(vdd)"] - bottom + top - data["v(vout)"]
        figures["charge_r"].append(path_resistance(time, charge_drop, charge, start, stop))
        figures["delivery_r"].append(path_resistance(time, delivery_drop, delivery, start, stop))
        figures["charge_on"].append(conduction_time(time, charge, start, stop, period))
        figures["delivery_on"].append(conduction_time(time, delivery, start, stop, period))
    result = {name: float(np.mean(values)) for name, values in figures.items()}
    result["vout"] = measure.mean(time, data["v(vout)"], start, stop)
    return result


# drivers regulated by vctrl, output held

PLANT_SAVES = ["i(vhold)", "v(cbot1)", "v(cbot2)", "v(vctrl)"]


def plant_levels(vdd):
    anchor = whole.full_load_vctrl(vdd)
    return [round(anchor + offset, 4) for offset in PLANT_OFFSETS]


def plant_deck(header, netlist_path, vdd):
    """Output current against vctrl in both ranges, at the held output and a little above it."""
    levels = plant_levels(vdd)
    points = []
    for index, level in enumerate(levels):
        points.append(f"{{{index}*dwell}} {level:g} {{{index + 1}*dwell - 0.1n}} {level:g}")
    lines = circuit(DRIVE_DECK, drop=["xcout", "iload", ".ic"], replace={
        "vphi1": "vphi1 phi1_s 0 pulse(0 {vdd} 0.2n 0.2n 0.2n {period/2 - 0.5n} {period})",
        "vphi2": "vphi2 phi2_s 0 pulse(0 {vdd} {period/2 + 0.2n} 0.2n 0.2n {period/2 - 0.5n} {period})",
        "vseg": "vseg seg_hi 0 {segment*vdd}",
        "vvctrl": "vvctrl vctrl 0 pwl(" + " ".join(points) + ")",
    })
    plates = " ".join(f"v({node})={value:g}" for node, value in whole.PLATES.items())
    lines += [f".param period = {1 / CLOCK['high']:g} segment = 1 hold = {PLANT_HOLD:g}",
              f".param dwell = {{{PLANT_PERIODS}*period}}",
              "vhold vout 0 {hold}",
              f".ic {plates}"]
    control = []
    for name in ("high", "low"):
        period = 1 / CLOCK[name]
        stop = PLANT_PERIODS * period * len(levels)
        for hold, label in ((PLANT_HOLD, "hold"), (PLANT_HOLD + PLANT_STEP, "step")):
            control += [f"alterparam period = {period:g}", f"alterparam segment = {int(name == 'high')}",
                        f"alterparam hold = {hold:g}", "reset", "save " + " ".join(PLANT_SAVES),
                        f"tran {period / 50:g} {stop:g}", f"wrdata plant_{name}_{label}.txt " + " ".join(PLANT_SAVES)]
    return deck("* model: output current of the switch stage against vctrl, both ranges", header, netlist_path,
                lines, control)


# OTA with its PI network and the driver load, at the full-load vctrl of ota_ac

OTA_SIGNALS = ["vctrl", "vfb", "xdut.inn"]


def ota_deck(header, netlist_path):
    """Gain of the amplifier, the PI network's ratio and the input-referred noise, both ranges.

    The loop is broken at vctrl: DC passes the inductor, so the operating point holds vctrl at the
    full-load value of ota_ac, and the test signal drives vfb alone. The noise analysis needs
    ngspice's own sparse solver, since KLU breaks it.
    """
    lines = circuit(OTA_DECK, drop=["xdut", "vin", "rin", "lbreak", "cinject", "vinject", "eshift", "vreference"])
    lines += [".option sparse",
              "xdut vref vfb en bias_ok range_hi ib_ota vctrl vdd 0 ota",
              "vreference vref_s 0 1.2",
              "rreference vref_s vref 10k",
              "lbreak vctrl feedback 1g",
              "cinject feedback inject 1",
              "vinject inject 0 dc 0 ac 1",
              # bounded, so that no balance exists with vfb below the input pair's range and vctrl held high
              "bfeedback vfb 0 v=1.2 - 0.1*tanh((v(feedback) - v(regulation))/0.1)"]
    control = []
    for name in ("high", "low"):
        control += ["op",
                    f"let offset_{name}_v = v(vfb) - v(vref)",
                    f"print offset_{name}_v",
                    "ac dec 40 1 1g"]
        columns = []
        for node in OTA_SIGNALS:
            vector = node.replace("xdut.", "")
            control += [f"let {vector}_re = real(v({node}))", f"let {vector}_im = imag(v({node}))"]
            columns += [f"{vector}_re", f"{vector}_im"]
        control += [f"wrdata ota_{name}.txt " + " ".join(columns),
                    f"noise v(vctrl) vinject dec 20 {NOISE_START:g} {NOISE_STOP:g}",
                    "setplot previous",
                    f"wrdata noise_ota_{name}.txt inoise_spectrum",
                    "alter vrange dc = 0"]
    return deck("* model: OTA gain, PI network and input noise at the full-load vctrl, both ranges", header,
                netlist_path, lines, control)


# divider at the default code, and the flying and output capacitors

def probe_line(path, name, nodes):
    """An element of a netlist with its nodes replaced, so a probe keeps the drawn size."""
    with open(path) as handle:
        lines = netlist.logical_lines(handle.read())
    found = [line.split() for line in lines if line.split()[0].lower() == name]
    if len(found) != 1:
        raise BenchError(f"{os.path.basename(path)} has {len(found)} elements named {name}")
    return " ".join([f"{name}_probe", *nodes, *found[0][1 + len(nodes):]])


def divider_deck(header, netlist_path):
    """Feedback factor and tap impedance at code 8, tap noise, and the capacitance of the MIM arrays."""
    lines = circuit(DIVIDER_DECK, replace={"vout": "vout vout 0 dc 3.0 ac 1", "vtrim3": "vtrim3 t3 0 {vdd}"})
    lines += [".option sparse",
              "itest 0 vfb dc 0 ac 0",
              probe_line(TOP_LEVEL, "xcfly1", ["fly", "0"]),
              probe_line(TOP_LEVEL, "xcout", ["out", "0"]),
              "vfly fly 0 dc 0 ac 1",
              "vout_probe out 0 dc 0 ac 1"]
    control = ["op",
               "ac dec 20 10 100meg",
               "let feedback_re = real(v(vfb))",
               "let feedback_im = imag(v(vfb))",
               "wrdata divider_beta.txt feedback_re feedback_im",
               "ac lin 1 1meg 1meg",
               "let fly_f = -imag(i(vfly)) / (2 * pi * 1e6)",
               "let out_f = -imag(i(vout_probe)) / (2 * pi * 1e6)",
               "print fly_f out_f",
               "alter @vout[acmag] = 0",
               "alter @itest[acmag] = 1",
               "ac dec 20 10 100meg",
               "let impedance_re = real(v(vfb))",
               "let impedance_im = imag(v(vfb))",
               "wrdata divider_impedance.txt impedance_re impedance_im",
               f"noise v(vfb) vout dec 20 {NOISE_START:g} {NOISE_STOP:g}",
               "setplot previous",
               "wrdata noise_divider.txt onoise_spectrum"]
    return deck("* model: divider feedback factor, tap impedance and noise at code 8, MIM capacitance", header,
                netlist_path, lines, control)


def plant_figures(path, period, levels):
    """Mean output current and plate crossing time at each vctrl level of one plant run.

    Each level is held for PLANT_PERIODS periods, and the last PLANT_AVERAGED of them are read.
    The crossing time runs from the start of the period (the phase edge) to the point where the
    two bottom plates cross.
    """
    data = measure.read_wrdata(path, PLANT_SAVES)
    time = data["time"]
    dwell = PLANT_PERIODS * period
    if time[-1] < dwell * len(levels) - 1e-12:
        raise measure.MeasureError(f"{path} ends at {time[-1]:g} s, before the last level")
    currents, crossings = [], []
    for index in range(len(levels)):
        stop = (index + 1) * dwell
        start = stop - PLANT_AVERAGED * period
        currents.append(measure.mean(time, data["i(vhold)"], start, stop))
        difference = data["v(cbot1)"] - data["v(cbot2)"]
        times = []
        for edge in range(2 * PLANT_AVERAGED):
            edge_start = start + edge * period / 2
            rising = edge % 2 == 0
            times.append(measure.crossing(time, difference if rising else -difference, 0.0, rising=True,
                                          after=edge_start) - edge_start)
        crossings.append(float(np.mean(times)))
    return currents, crossings


# fits of the block runs

def complex_columns(path, names):
    data = measure.read_wrdata(path, [f"{name}_{part}" for name in names for part in ("re", "im")])
    return data["frequency"], {name: data[f"{name}_re"] + 1j * data[f"{name}_im"] for name in names}


def amplifier_fit(frequency, gain):
    """DC gain, dominant pole and a second pole that gives the measured phase at unity gain."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(gain)
    if magnitude.size < 3 or np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("too few or unordered frequencies")
    if not magnitude[0] > 1 or abs(np.angle(gain[0])) > math.radians(5):
        raise measure.MeasureError(f"the amplifier's gain at {frequency[0]:g} Hz is {gain[0]:.4g}")
    dc_gain = float(magnitude[0])
    log_f = np.log10(frequency)
    pole1 = falling_crossing(log_f, np.log10(magnitude), math.log10(dc_gain / math.sqrt(2)))
    unity = falling_crossing(log_f, np.log10(magnitude), 0.0)
    phase = np.unwrap(np.angle(gain))
    lag = -float(np.interp(math.log10(unity), log_f, phase)) - math.atan(unity / pole1)
    if not 0 < lag < math.pi / 2:
        raise measure.MeasureError(f"the phase at unity gain leaves {math.degrees(lag):.1f} degrees for a second pole")
    return dc_gain, pole1, unity / math.tan(lag), unity


def falling_crossing(log_f, values, level):
    """Frequency of the first fall of values through level, interpolated in log frequency."""
    below = np.nonzero(values <= level)[0]
    if below.size == 0 or below[0] == 0:
        raise measure.MeasureError(f"no fall through {level:g}")
    index = int(below[0])
    fraction = (values[index - 1] - level) / (values[index - 1] - values[index])
    return float(10 ** (log_f[index - 1] + fraction * (log_f[index] - log_f[index - 1])))


def pi_fit(frequency, ratio):
    """Kp and zero of the PI ratio Kp (1 + fz/(j f)), read below the zero, where the network dominates.

    Only the run of points from the lowest frequency up to the zero counts, because far above it
    the input pair's capacitance turns the ratio again.
    """
    frequency = np.asarray(frequency, dtype=float)
    below = np.cumprod(-ratio.imag > ratio.real).astype(bool)
    if np.count_nonzero(below) < 3 or np.any(ratio.real[below] <= 0):
        raise measure.MeasureError("the PI ratio shows no integrating part")
    kp = float(np.median(ratio.real[below]))
    zero = float(np.median(-frequency[below] * ratio.imag[below])) / kp
    return kp, zero


def divider_fit(frequency, beta, impedance, top=3e6):
    """DC feedback factor, tap resistance, Cff and the string's capacitance of the code-8 tap.

    beta(1 + s tp) = beta0 (1 + s tz) is solved for tz and tp by least squares below top, where
    the tap tree's own pole plays no part. The tap resistance is the impedance at DC less that at
    10 MHz, where Cff and the string capacitance short the string and only the tree is left.
    """
    frequency = np.asarray(frequency, dtype=float)
    beta_dc = float(beta[0].real)
    if not 0 < beta_dc < 1 or abs(beta[0].imag) > 1e-3 * beta_dc:
        raise measure.MeasureError(f"feedback factor {beta[0]:.4g} at {frequency[0]:g} Hz")
    used = frequency <= top
    omega = 2 * math.pi * frequency[used]
    part = beta[used]
    rows = np.concatenate([np.column_stack([-omega * part.imag, 0 * omega]),
                           np.column_stack([omega * part.real, -omega * beta_dc])])
    target = np.concatenate([beta_dc - part.real, -part.imag])
    (tau_pole, tau_zero), *_ = np.linalg.lstsq(rows, target, rcond=None)
    tree = float(np.interp(7.0, np.log10(frequency), impedance.real))
    r_parallel = float(impedance[0].real) - tree
    if not tau_zero > 0 or not tau_pole > 0 or not r_parallel > 0:
        raise measure.MeasureError(f"divider fit failed: zero {tau_zero:g} s, pole {tau_pole:g} s, "
                                   f"tap {r_parallel:g} ohm")
    cff = float(tau_zero) * beta_dc / r_parallel
    return {"beta_dc": beta_dc, "divider_r_parallel": r_parallel, "cff": cff,
            "cstring": float(tau_pole) / r_parallel - cff}


def noise_column(path, column):
    data = measure.read_wrdata(path, [column])
    return data["frequency"], data[column]


def simulate(header, netlist_path, folder, vdd):
    """Run the four block decks and collect the model's parameters."""
    params = {"frequency_high": CLOCK["high"], "frequency_low": CLOCK["low"], "plant_step": PLANT_STEP}

    whole.run_deck(folder, "drive", drive_deck(header, netlist_path))
    fit = drive_figures(os.path.join(folder, "fit.txt"), 1 / CLOCK["high"])
    full = drive_figures(os.path.join(folder, "full.txt"), 1 / CLOCK["high"])
    params.update({name: fit[name] for name in ("charge_r", "delivery_r", "charge_on", "delivery_on")})
    params.update({"fit_vout": fit["vout"], "fit_load": FIT_LOAD})

    levels = plant_levels(vdd)
    whole.run_deck(folder, "plant", plant_deck(header, netlist_path, vdd))
    for name in ("high", "low"):
        period = 1 / CLOCK[name]
        currents, crossings = plant_figures(os.path.join(folder, f"plant_{name}_hold.txt"), period, levels)
        stepped, _ = plant_figures(os.path.join(folder, f"plant_{name}_step.txt"), period, levels)
        params.update({f"plant_{name}_vctrl": levels, f"plant_{name}_current": currents,
                       f"plant_{name}_current_step": stepped, f"plant_{name}_crossing": crossings})

    output = whole.run_deck(folder, "ota", ota_deck(header, netlist_path))
    for name in ("high", "low"):
        frequency, signals = complex_columns(os.path.join(folder, f"ota_{name}.txt"), ["vctrl", "vfb", "inn"])
        gain, pole1, pole2, unity = amplifier_fit(frequency, signals["vctrl"] / (signals["vfb"] - signals["inn"]))
        kp, zero = pi_fit(frequency, signals["vctrl"] / signals["inn"])
        params.update({f"ota_gain_{name}": gain, f"ota_pole1_{name}": pole1, f"ota_pole2_{name}": pole2,
                       f"ota_unity_{name}": unity, f"pi_kp_{name}": kp, f"pi_zero_{name}": zero,
                       f"ota_offset_{name}": whole.printed_value(output, f"offset_{name}_v")})
        if abs(params[f"ota_offset_{name}"]) > OFFSET_BOUND:
            raise BenchError(f"false balance of the amplifier, {name} range: vfb sits "
                             f"{params[f'ota_offset_{name}'] * 1e3:.1f} mV from VREF")
        noise_frequency, density = noise_column(os.path.join(folder, f"noise_ota_{name}.txt"), "inoise_spectrum")
        params[f"noise_ota_{name}"] = list(density)
    params["noise_frequency"] = list(noise_frequency)

    output = whole.run_deck(folder, "divider", divider_deck(header, netlist_path))
    frequency, beta = complex_columns(os.path.join(folder, "divider_beta.txt"), ["feedback"])
    impedance_frequency, impedance = complex_columns(os.path.join(folder, "divider_impedance.txt"), ["impedance"])
    if not np.array_equal(frequency, impedance_frequency):
        raise measure.MeasureError("the divider's two sweeps differ in frequency")
    params.update(divider_fit(frequency, beta["feedback"], impedance["impedance"]))
    params["cfly"] = whole.printed_value(output, "fly_f")
    params["cout"] = whole.printed_value(output, "out_f")
    divider_frequency, density = noise_column(os.path.join(folder, "noise_divider.txt"), "onoise_spectrum")
    if not np.allclose(divider_frequency, params["noise_frequency"], rtol=1e-9):
        raise measure.MeasureError("the divider's noise frequencies differ from the amplifier's")
    params["noise_divider"] = list(density)
    return params, full["vout"]


def figures(params, transistor_v):
    """The model's figures at this corner."""
    result = {}
    for name in ("high", "low"):
        load, margin, unity = pump_model.worst_margin(params, name)
        result[f"loop_pm_{name}_deg"] = margin
        result[f"loop_pm_{name}_load_ua"] = load * 1e6
        result[f"loop_unity_{name}_khz"] = unity / 1e3

    model_v = pump_model.full_drive_output(params, FULL_LOAD)
    result["vout_model_v"] = model_v
    result["vout_transistor_v"] = transistor_v
    result["vout_error_mv"] = abs(model_v - transistor_v) * 1e3
    result["rout_model_ohm"] = pump_model.drive_resistance(params)

    result["noise_uvrms"] = pump_model.output_noise(params, "high", FULL_LOAD, NOISE_START, NOISE_STOP) * 1e6
    point = pump_model.operating_point(params, "high", FULL_LOAD)
    result["ripple_model_mv"] = pump_model.ripple(FULL_LOAD, 1 / CLOCK["high"],
                                                  pump_model.parameter(params, "cout"), point["crossing"]) * 1e3
    untrimmed = pump_model.untrimmed_output(params)
    code, trimmed = pump_model.trimmed_output(untrimmed)
    result["vout_untrimmed_model_v"] = untrimmed
    result["trim_code_model"] = code
    result["vout_trimmed_model_v"] = trimmed
    return result


def write_parameters(folder, params):
    """The fitted parameters as JSON in the run folder, for the datasheet's loop plot."""
    with open(os.path.join(folder, PARAMETERS), "w") as handle:
        json.dump(params, handle, indent=1, default=lambda value: value.tolist())


NOTE = ("note: every figure of this bench comes from the pump model fitted to this corner's block runs, except "
        "vout_transistor_v, the transistor run that vout_error_mv compares it with. noise_uvrms is an estimate "
        "from .noise of the amplifier and the divider, since ngspice has no periodic noise analysis and its "
        "devices are silent in transient")


def main(argv):
    if argv:
        print("usage: model.py", file=sys.stderr)
        return 2
    try:
        header, netlist_path, folder, vdd = whole.environment()
        params, transistor_v = simulate(header, netlist_path, folder, vdd)
        write_parameters(folder, params)
        result = figures(params, transistor_v)
    except (whole.SimulationError, measure.MeasureError, pump_model.ParameterError, BenchError, ValueError,
            OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(NOTE)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
