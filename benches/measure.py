"""Waveform measurements of the patina-pump testbenches.

Every function raises MeasureError when its input cannot give an answer, so a
bench with a broken simulation fails rather than printing a default.
"""

import math

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, names=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path} has no data")
    header = lines[0]
    try:
        rows = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers: {error}") from error
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path} has {rows.shape} values under {len(header)} names")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path} holds nan or inf")
    data = {name.lower(): rows[:, column] for column, name in enumerate(header)}
    for name in names or []:
        if name.lower() not in data:
            raise MeasureError(f"{path} has no column {name}")
    return data


def _window(time, values, start, stop):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise MeasureError("time and values differ in length or are too short")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    if not stop > start:
        raise MeasureError(f"empty window {start} to {stop}")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"window {start} to {stop} lies outside the data {time[0]} to {time[-1]}")
    inside = (time > start) & (time < stop)
    edges_t = np.array([start, stop])
    edges_v = np.interp(edges_t, time, values)
    window_t = np.concatenate(([start], time[inside], [stop]))
    window_v = np.concatenate(([edges_v[0]], values[inside], [edges_v[1]]))
    return window_t, window_v


def mean(time, values, start, stop):
    """Time average over [start, stop], trapezoidal on a non-uniform step."""
    window_t, window_v = _window(time, values, start, stop)
    return float(np.trapezoid(window_v, window_t) / (stop - start))


def peak_to_peak(time, values, start, stop):
    _, window_v = _window(time, values, start, stop)
    return float(window_v.max() - window_v.min())


def extreme_deviation(time, values, start, stop, reference):
    """Largest excursion from reference in the window, with its sign."""
    _, window_v = _window(time, values, start, stop)
    offsets = window_v - reference
    index = int(np.argmax(np.abs(offsets)))
    return float(offsets[index])


def overshoot(time, values, start, stop, reference):
    """Highest point above reference in the window, never below zero.

    A rise from below (a start-up, a recovery after a dip) must not hide an
    overshoot, so this looks only upwards.
    """
    _, window_v = _window(time, values, start, stop)
    return max(float(window_v.max() - reference), 0.0)


def settle_time(time, values, start, final, band):
    """Time from start until values stay within band of final to the end."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    after = time >= start
    if not np.any(after):
        raise MeasureError("no data after the start time")
    outside = after & (np.abs(values - final) > band)
    if outside[-1]:
        raise MeasureError("the waveform is still outside the band at the end")
    if not np.any(outside):
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    # interpolate the re-entry into the band
    t0, t1 = time[last], time[last + 1]
    e0, e1 = abs(values[last] - final) - band, abs(values[last + 1] - final) - band
    entry = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
    return float(entry - start)


def crossing(time, values, level, rising=True, after=None):
    """First time the waveform crosses level in the given direction."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    start = 0 if after is None else int(np.searchsorted(time, after))
    for index in range(max(start, 1), time.size):
        before, now = values[index - 1], values[index]
        if rising and before < level <= now or not rising and before > level >= now:
            fraction = (level - before) / (now - before)
            return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level}")


def efficiency(time, vout, iload, vdd, idd, start, stop):
    """Output power over supply power, both time-averaged."""
    power_out = mean(time, np.asarray(vout) * np.asarray(iload), start, stop)
    power_in = mean(time, np.asarray(vdd) * np.asarray(idd), start, stop)
    if power_in <= 0:
        raise MeasureError(f"supply power {power_in} is not positive")
    return power_out / power_in


def reverse_charge(time, current, forward_from, forward_to, start, stop):
    """Charge through a switch against its forward direction.

    The kit's drain current reads the same in both directions, so the channel
    current is taken to flow backwards while the forward destination sits
    above the forward source.
    """
    backward = np.where(np.asarray(forward_to) > np.asarray(forward_from), np.abs(np.asarray(current)), 0.0)
    return mean(time, backward, start, stop) * (stop - start)


def phase_margin(frequency, gain_real, gain_imag):
    """Phase margin in degrees, unity-gain frequency and DC gain of a loop gain.

    The loop gain is taken as T = -return/injected, which is positive at low
    frequency in a negative-feedback loop, so the margin is 180 + phase(T) at
    |T| = 1 with the phase unwrapped from the lowest frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain_real, dtype=float) + 1j * np.asarray(gain_imag, dtype=float)
    if frequency.size < 3 or frequency.shape != gain.shape or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency points are too few, mismatched or not increasing")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} is below one at the lowest frequency")
    phase = np.unwrap(np.angle(gain))
    if abs(phase[0]) >= math.pi / 2:
        raise MeasureError("loop gain is not positive at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls below one")
    index = int(below[0])
    log_f = np.log10(frequency)
    log_m = np.log10(magnitude)
    fraction = -log_m[index - 1] / (log_m[index] - log_m[index - 1])
    crossing_phase = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    unity = 10 ** (log_f[index - 1] + fraction * (log_f[index] - log_f[index - 1]))
    return {
        "pm_deg": 180.0 + math.degrees(crossing_phase),
        "unity_hz": float(unity),
        "dc_gain_db": 20 * math.log10(magnitude[0]),
    }


def trim_figures(vout_by_code, nominal=3.0):
    """Largest step between adjacent codes and the smaller excursion from nominal, in mV."""
    values = [float(value) for value in vout_by_code]
    if len(values) != 16:
        raise MeasureError(f"{len(values)} codes, expected 16")
    steps = np.diff(values)
    if np.any(steps <= 0):
        raise MeasureError("output does not rise with every code")
    upward = values[-1] - nominal
    downward = nominal - values[0]
    return {"step_mv": float(steps.max() * 1e3), "range_mv": float(min(upward, downward) * 1e3)}


def worst_forward(junctions, voltages):
    """Largest forward voltage over junctions given as (anode, cathode) node pairs."""
    worst = None
    for anode, cathode in junctions:
        if anode not in voltages or cathode not in voltages:
            raise MeasureError(f"junction {anode}-{cathode} has a node that was not saved")
        forward = float(np.max(np.asarray(voltages[anode]) - np.asarray(voltages[cathode])))
        if worst is None or forward > worst[0]:
            worst = (forward, anode, cathode)
    if worst is None:
        raise MeasureError("no junctions to check")
    return worst


def worst_stress(devices, voltages):
    """Largest terminal-to-terminal voltage as a share of the rating.

    devices: (name, [terminal nodes], rating in volts). Node '0' is ground.
    """
    worst = None
    for name, nodes, rating in devices:
        waves = []
        for node in nodes:
            if node == "0":
                waves.append(0.0)
            elif node in voltages:
                waves.append(np.asarray(voltages[node]))
            else:
                raise MeasureError(f"device {name} node {node} was not saved")
        for first in range(len(waves)):
            for second in range(first + 1, len(waves)):
                across = float(np.max(np.abs(np.asarray(waves[first]) - np.asarray(waves[second]))))
                ratio = across / rating
                if worst is None or ratio > worst[0]:
                    worst = (ratio, name)
    if worst is None:
        raise MeasureError("no devices to check")
    return worst
