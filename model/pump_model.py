"""Small-signal and averaged model of the regulated doubler.

Every parameter comes from block simulations of one corner, collected by
benches/model.py in a flat dict. Values are floats or lists of floats, in
SI units; frequencies are in Hz.
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trim  # noqa: E402

RANGES = ("high", "low")
VREF = 1.2


class ParameterError(ValueError):
    pass


def parameter(params, name):
    """One parameter as a finite float."""
    if name not in params:
        raise ParameterError(f"parameter {name} is missing")
    value = params[name]
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ParameterError(f"parameter {name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"parameter {name} is not finite: {value}")
    return value


def curve(params, name, length=None):
    """One parameter that is a list of finite floats."""
    if name not in params:
        raise ParameterError(f"parameter {name} is missing")
    value = params[name]
    if isinstance(value, (str, bytes)) or not hasattr(value, "__len__"):
        raise ParameterError(f"parameter {name} is not a list: {value!r}")
    try:
        values = np.array([parameter({name: item}, name) for item in value], dtype=float)
    except ParameterError as error:
        raise ParameterError(f"parameter {name} holds a value that is not a number") from error
    if values.size < 2 or length is not None and values.size != length:
        raise ParameterError(f"parameter {name} has {values.size} values")
    return values


# output resistance

def output_resistance(period, cfly, charge_r, delivery_r, charge_on, delivery_on=None):
    """Exact two-phase output resistance of the doubler.

    Rout = T (1 - ab) / (2 Cfly (1 - a)(1 - b)), a = exp(-ton/(Rc Cfly)), b = exp(-ton/(Rd Cfly)),
    with each path's own conduction time where the two differ.
    """
    delivery_on = charge_on if delivery_on is None else delivery_on
    for name, value in (("period", period), ("cfly", cfly), ("charge_r", charge_r), ("delivery_r", delivery_r),
                        ("charge_on", charge_on), ("delivery_on", delivery_on)):
        if not value > 0:
            raise ParameterError(f"{name} must be positive, not {value}")
    a = math.exp(-charge_on / (charge_r * cfly))
    b = math.exp(-delivery_on / (delivery_r * cfly))
    return period * (1 - a * b) / (2 * cfly * (1 - a) * (1 - b))


def output_resistance_simple(period, cfly, charge_r, delivery_r):
    """The first-order form 1/(2 f Cfly) + Rc + Rd."""
    return period / (2 * cfly) + charge_r + delivery_r


def output_voltage(open_v, load, rout):
    return open_v - load * rout


def open_voltage(measured_v, load, rout):
    """Open-circuit output that puts a measured output at a load on the line of slope rout."""
    return measured_v + load * rout


def drive_resistance(params):
    """Output resistance of the switch stage with the drivers fully on, high range."""
    return output_resistance(1 / parameter(params, "frequency_high"), parameter(params, "cfly"),
                             parameter(params, "charge_r"), parameter(params, "delivery_r"),
                             parameter(params, "charge_on"), parameter(params, "delivery_on"))


def full_drive_output(params, load):
    """Output at a load with the drivers fully on, from the fit run's output at its own load."""
    rout = drive_resistance(params)
    open_v = open_voltage(parameter(params, "fit_vout"), parameter(params, "fit_load"), rout)
    return output_voltage(open_v, load, rout)


# ripple

def ripple(load, period, cout, crossing, lump_share=0.0):
    """Peak-to-peak output ripple.

    The half period's charge I T/2 lands on Cout. The share that arrives as a lump at the plate
    edge steps the output by its own size, and while the plates cross no charge arrives and the
    load takes I t_cross from Cout.
    """
    if not 0 <= lump_share <= 1:
        raise ParameterError(f"lump share {lump_share} is not between 0 and 1")
    return (lump_share * load * period / 2 + load * crossing) / cout


# regulation loop

def ota_gain(frequency, dc_gain, pole1, pole2):
    s = 1j * np.asarray(frequency, dtype=float)
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def pi_ratio(frequency, kp, zero):
    """vctrl over the amplifier's inverting input: 1 + Zf/Rin = Kp (1 + fz/(j f))."""
    return kp * (1 + zero / (1j * np.asarray(frequency, dtype=float)))


def controller(frequency, dc_gain, pole1, pole2, kp, zero):
    """vctrl over vfb: the amplifier in its non-inverting PI configuration."""
    gain = ota_gain(frequency, dc_gain, pole1, pole2)
    return gain / (1 + gain / pi_ratio(frequency, kp, zero))


def feedback_factor(frequency, beta_dc, r_parallel, cff, cstring):
    """vfb over VOUT: the string with Cff across its upper leg and its own capacitance at the tap."""
    upper = r_parallel / beta_dc
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return beta_dc * (1 + s * upper * cff) / (1 + s * r_parallel * (cff + cstring))


def plant(frequency, gm, g_out, cout):
    """VOUT over a fall of vctrl: the drivers' transconductance into Cout and the pump's own conductance.

    This one expression is both branches. With a starved pull-up in saturation g_out is small and the
    plant is nearly the integrator gm/(s Cout). Where the pull-up regulates in triode (slow corner) it
    acts as a resistance in the delivery path, g_out rises towards the inverse of the exact output
    resistance, and the plant gets a pole at g_out/(2 pi Cout) that lowers the crossover. g_out is
    read at the operating point, because the ports do not show the region of the pull-up.
    """
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return gm / (g_out + s * cout)


def loop_delay(period, crossing):
    """A quarter period for the half period's charge, plus the plate crossing."""
    return period / 4 + crossing


def operating_point(params, range_name, load):
    """vctrl, gm, output conductance and plate crossing at a load, from the plant sweep.

    The sweep holds the output at plant_hold and at plant_hold + plant_step. Loads outside the swept
    currents raise, since the curve is not extrapolated.
    """
    levels = curve(params, f"plant_{range_name}_vctrl")
    currents = curve(params, f"plant_{range_name}_current", levels.size)
    stepped = curve(params, f"plant_{range_name}_current_step", levels.size)
    crossings = curve(params, f"plant_{range_name}_crossing", levels.size)
    step = parameter(params, "plant_step")
    if np.any(np.diff(levels) <= 0):
        raise ParameterError(f"plant_{range_name}_vctrl does not rise")

    # monotonic part from the highest current down to the first current below the load range
    falling = np.diff(currents) < 0
    end = int(np.argmin(falling)) if not falling.all() else falling.size
    levels, currents, stepped, crossings = (array[:end + 1] for array in (levels, currents, stepped, crossings))
    if not currents[-1] <= load <= currents[0]:
        raise ParameterError(f"load {load * 1e6:.3g} uA lies outside the swept {currents[-1] * 1e6:.3g} to "
                             f"{currents[0] * 1e6:.3g} uA of the {range_name} range")

    # the current falls with vctrl, so interpolate on the reversed arrays
    vctrl = float(np.interp(load, currents[::-1], levels[::-1]))
    middle = (levels[1:] + levels[:-1]) / 2
    slopes = -np.diff(currents) / np.diff(levels)
    gm = float(np.interp(vctrl, middle, slopes))
    g_out = float(np.interp(vctrl, levels, (currents - stepped) / step))
    crossing = float(np.interp(vctrl, levels, crossings))
    if not gm > 0:
        raise ParameterError(f"gm {gm} S at {load} A is not positive")
    if g_out < 0:
        raise ParameterError(f"output conductance {g_out} S at {load} A is negative")
    return {"vctrl": vctrl, "gm": gm, "g_out": g_out, "crossing": crossing}


def frequencies(start=1.0, stop=1e9, per_decade=100):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def loop_terms(params, range_name, load, frequency):
    """Complex loop gain without its delay, the delay in seconds, and the operating point."""
    if range_name not in RANGES:
        raise ParameterError(f"range {range_name!r} is neither high nor low")
    point = operating_point(params, range_name, load)
    period = 1 / parameter(params, f"frequency_{range_name}")
    control = controller(frequency, parameter(params, f"ota_gain_{range_name}"),
                         parameter(params, f"ota_pole1_{range_name}"), parameter(params, f"ota_pole2_{range_name}"),
                         parameter(params, f"pi_kp_{range_name}"), parameter(params, f"pi_zero_{range_name}"))
    beta = feedback_factor(frequency, parameter(params, "beta_dc"), parameter(params, "divider_r_parallel"),
                           parameter(params, "cff"), parameter(params, "cstring"))
    gain = control * beta * plant(frequency, point["gm"], point["g_out"], parameter(params, "cout"))
    return gain, loop_delay(period, point["crossing"]), point


def loop_gain(params, range_name, load, frequency=None):
    """Frequency, magnitude in dB and phase in degrees of the loop gain at a load.

    The phase is continuous from 0 degrees at the lowest frequency, so a margin is 180 plus the
    phase at the unity crossing.
    """
    frequency = frequencies() if frequency is None else np.asarray(frequency, dtype=float)
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ParameterError("frequencies must be positive and rising")
    gain, delay, _ = loop_terms(params, range_name, load, frequency)
    phase = np.unwrap(np.angle(gain)) - 2 * math.pi * frequency * delay
    return frequency, 20 * np.log10(np.abs(gain)), np.degrees(phase)


def phase_margin(frequency, magnitude_db, phase_deg):
    """Phase margin in degrees and unity-gain frequency at the first fall of the gain through 0 dB."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude_db = np.asarray(magnitude_db, dtype=float)
    phase_deg = np.asarray(phase_deg, dtype=float)
    if not frequency.shape == magnitude_db.shape == phase_deg.shape or frequency.size < 2:
        raise ParameterError("frequency, magnitude and phase differ in length")
    if magnitude_db[0] <= 0:
        raise ParameterError(f"the loop gain is {magnitude_db[0]:.3g} dB at the lowest frequency")
    below = np.nonzero(magnitude_db <= 0)[0]
    if below.size == 0:
        raise ParameterError("the loop gain never falls to 0 dB")
    index = int(below[0])
    fraction = magnitude_db[index - 1] / (magnitude_db[index - 1] - magnitude_db[index])
    log_f = np.log10(frequency)
    unity = 10 ** (log_f[index - 1] + fraction * (log_f[index] - log_f[index - 1]))
    phase = phase_deg[index - 1] + fraction * (phase_deg[index] - phase_deg[index - 1])
    return 180.0 + float(phase), float(unity)


def load_points(range_name, count=9):
    """Loads from the lightest to full load of a range, evenly spaced in log."""
    full = {"high": 200e-6, "low": 25e-6}[range_name]
    return list(np.geomspace(full / 10, full, count))


def worst_over_load(loads, figure):
    """The load at which figure(load) is least, and that value."""
    loads = list(loads)
    if not loads:
        raise ParameterError("no loads")
    values = [(figure(load), load) for load in loads]
    value, load = min(values, key=lambda item: item[0])
    return load, value


def loop_margin(params, range_name, load):
    return phase_margin(*loop_gain(params, range_name, load))


def worst_margin(params, range_name, loads=None):
    """Load, phase margin and unity-gain frequency of the worst point over the range's loads."""
    loads = load_points(range_name) if loads is None else loads
    load, margin = worst_over_load(loads, lambda current: loop_margin(params, range_name, current)[0])
    return load, margin, loop_margin(params, range_name, load)[1]


# noise

def output_noise(params, range_name, load, start=1e3, stop=10e6):
    """RMS output noise over a band, from the amplifier's input noise and the divider's tap noise.

    Both densities are referred to vfb, so the output density is their sum over |beta| times the
    closed-loop share |L/(1 + L)|.
    """
    frequency = curve(params, "noise_frequency")
    amplifier = curve(params, f"noise_ota_{range_name}", frequency.size)
    divider = curve(params, "noise_divider", frequency.size)
    if np.any(np.diff(frequency) <= 0) or frequency[0] > start or frequency[-1] < stop:
        raise ParameterError(f"noise frequencies do not cover {start:g} to {stop:g} Hz")
    if np.any(amplifier < 0) or np.any(divider < 0):
        raise ParameterError("a noise density is negative")
    gain, delay, _ = loop_terms(params, range_name, load, frequency)
    gain = gain * np.exp(-2j * math.pi * frequency * delay)
    beta = feedback_factor(frequency, parameter(params, "beta_dc"), parameter(params, "divider_r_parallel"),
                           parameter(params, "cff"), parameter(params, "cstring"))
    density = np.sqrt(amplifier ** 2 + divider ** 2) * np.abs(gain / (1 + gain)) / np.abs(beta)
    inside = (frequency >= start) & (frequency <= stop)
    power = np.trapezoid(density[inside] ** 2, frequency[inside])
    return float(math.sqrt(power))


# offset, mismatch and trim

def output_offset(offset_v, beta_dc):
    """Output shift from an input-referred offset of the amplifier (and the reference follower)."""
    return offset_v / beta_dc


def untrimmed_output(params, vref=VREF):
    """Output at the default code: the reference and the amplifier's offset over the feedback factor."""
    return (vref + parameter(params, "ota_offset_high")) / parameter(params, "beta_dc")


def divider_error(beta_dc, beta_nominal=VREF / trim.TARGET_V, vout=trim.TARGET_V):
    """Output error of a tap ratio away from its design value, at the design output."""
    return vout * (beta_nominal / beta_dc - 1)


def trimmed_output(untrimmed_v):
    """Code that the trim procedure picks from the untrimmed output, and the output it predicts."""
    code = trim.pick_code(float(untrimmed_v))
    table = trim.nominal_outputs()
    return code, untrimmed_v * table[code] / table[trim.DEFAULT_CODE]


def trim_step(untrimmed_v):
    """Output step between adjacent codes around the default, scaled to the untrimmed output."""
    table = trim.nominal_outputs()
    return untrimmed_v * (table[trim.DEFAULT_CODE + 1] - table[trim.DEFAULT_CODE]) / table[trim.DEFAULT_CODE]
