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


def backward_charge(time, current, forward_from, forward_to, start, stop):
    """Charge a switch carried backwards, from its terminal current read positive forwards.

    Over each stretch of the window in which the forward destination sits above
    the forward source, the net charge is taken, and counted where it flowed
    backwards. Charge that only couples through the device's capacitances flows
    in and out within one stretch and nets out.
    """
    window_t, window_i = _window(time, current, start, stop)
    reversed_bias = np.interp(window_t, time, np.asarray(forward_to, dtype=float)) > \
        np.interp(window_t, time, np.asarray(forward_from, dtype=float))
    charge = np.concatenate(([0.0], np.cumsum(np.diff(window_t) * (window_i[1:] + window_i[:-1]) / 2)))
    total = 0.0
    index = 0
    while index < window_t.size:
        if not reversed_bias[index]:
            index += 1
            continue
        end = index
        while end + 1 < window_t.size and reversed_bias[end + 1]:
            end += 1
        net = charge[end] - charge[index]
        total += max(-net, 0.0)
        index = end + 1
    return float(total)


def levels(time, values, vdd):
    """Logic transitions of a waveform as (time, new level), with 30 and 70 percent thresholds.

    A waveform that starts between the thresholds takes the level it first reaches.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    low, high = 0.3 * vdd, 0.7 * vdd
    state = None
    transitions = []
    for index in range(time.size):
        value = values[index]
        if value >= high and state != 1:
            if state is not None:
                transitions.append((float(time[index]), 1))
            state = 1
        elif value <= low and state != 0:
            if state is not None:
                transitions.append((float(time[index]), 0))
            state = 0
    if state is None:
        raise MeasureError("the waveform never reaches a logic level")
    return transitions


def level_at(time, values, instant, vdd):
    value = float(np.interp(instant, time, values))
    if 0.3 * vdd < value < 0.7 * vdd:
        return None
    return int(value >= 0.7 * vdd)


CLOCK_TO_Q = 2e-9


def logic_upsets(time, clock, reset_b, flops, latches, vdd):
    """Output changes of flops and latches that their inputs do not explain.

    flops: (d, q) waveforms of rising-edge flops on clock, cleared while reset_b
    is low. latches: (d, q) waveforms of latches open while clock is low. A flop
    may change within CLOCK_TO_Q of a rising clock edge, to the level its D had
    at that edge, or fall while reset_b is low. A latch may change while open,
    or within CLOCK_TO_Q of closing, to the level of its D.
    """
    time = np.asarray(time, dtype=float)
    edges = [instant for instant, level in levels(time, clock, vdd) if level == 1]
    upsets = 0
    for d, q in flops:
        for instant, level in levels(time, q, vdd):
            if level == 0 and level_at(time, reset_b, instant, vdd) == 0:
                continue
            before = [edge for edge in edges if edge <= instant]
            if not before or instant - before[-1] > CLOCK_TO_Q:
                upsets += 1
                continue
            if level_at(time, d, before[-1], vdd) != level:
                upsets += 1
    for d, q in latches:
        for instant, level in levels(time, q, vdd):
            window = (time >= instant - CLOCK_TO_Q) & (time <= instant)
            open_latch = np.any(np.asarray(clock)[window] < 0.5 * vdd) or level_at(time, clock, instant, vdd) == 0
            if not open_latch or level_at(time, d, instant, vdd) not in (level, None):
                upsets += 1
    return upsets


def window_drift(time, values, start, stop):
    """Change of the mean between the second and the first half of a window."""
    middle = (start + stop) / 2
    return mean(time, values, middle, stop) - mean(time, values, start, middle)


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
