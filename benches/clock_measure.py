"""Pulse, duty and trim measurements on the output clock."""

import numpy as np

from benches.measure import MeasureError, _series, crossings

LOW = 0.2                # share of the supply that a low level must reach
HIGH = 0.8               # share of the supply that a high level must reach
RUNT_FRACTION = 0.8      # a pulse narrower than this share of the clock's narrower half-period is a runt


def swings(time, value, vdd):
    """Complete edges and partial swings of a logic waveform.

    A rising edge is complete when the waveform goes from below LOW*vdd to
    above HIGH*vdd, and its time is where it last crosses half the supply on
    the way; falling edges likewise. A swing that leaves one level and returns
    to it without reaching the other is partial, and its time is where it
    left. Returns (rises, falls, partial) as arrays of times.
    """
    time, value = _series(time, value)
    if not vdd > 0:
        raise MeasureError(f"the supply must be positive, not {vdd!r}")
    zone = np.where(value < LOW * vdd, 0, np.where(value > HIGH * vdd, 2, 1))
    middle = vdd / 2
    rises, falls, partial = [], [], []
    state = None if zone[0] == 1 else zone[0]
    leave = None
    for index in np.nonzero(np.diff(zone))[0] + 1:
        before, after = zone[index - 1], zone[index]
        if state is None:
            if after != 1:
                state = after
            continue
        if before == state and after == 1:
            leave = index - 1
            continue
        if after == 1:
            continue
        if after == state:
            if leave is not None:
                partial.append(time[leave])
            leave = None
            continue
        start = index - 1 if leave is None else leave
        edges = crossings(time[start:index + 1], value[start:index + 1], middle, "rise" if after == 2 else "fall")
        if edges.size == 0:
            raise MeasureError(f"an edge near {time[index]:.4g} s does not cross half the supply")
        (rises if after == 2 else falls).append(edges[-1])
        state, leave = after, None
    return np.array(rises), np.array(falls), np.array(partial)


def pulse_widths(rises, falls):
    """Widths of the high and low pulses bounded by complete edges, with their start times.

    Returns (high_starts, high_widths, low_starts, low_widths).
    """
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    events = sorted([(edge, 1) for edge in rises] + [(edge, 0) for edge in falls])
    for (_, first), (_, second) in zip(events[:-1], events[1:]):
        if first == second:
            raise MeasureError("rising and falling edges must alternate")
    high = [(start, stop - start) for (start, kind), (stop, _) in zip(events[:-1], events[1:]) if kind == 1]
    low = [(start, stop - start) for (start, kind), (stop, _) in zip(events[:-1], events[1:]) if kind == 0]
    high = np.array(high).reshape(-1, 2)
    low = np.array(low).reshape(-1, 2)
    return high[:, 0], high[:, 1], low[:, 0], low[:, 1]


def narrower_half_period(time, value, vdd):
    """The narrower of the median high and median low time of a free-running clock."""
    rises, falls, partial = swings(time, value, vdd)
    if partial.size:
        raise MeasureError(f"the reference clock has {partial.size} partial swings")
    _, high, _, low = pulse_widths(rises, falls)
    if high.size < 2 or low.size < 2:
        raise MeasureError("the reference clock needs at least two high and two low pulses")
    return float(min(np.median(high), np.median(low)))


def runt_pulses(time, value, vdd, half_period, start, stop):
    """Number of runt pulses that lie within start to stop.

    A runt is a partial swing, or a high or low pulse between complete edges
    that is narrower than RUNT_FRACTION of half_period, the narrower half-period
    of the free-running clock.
    """
    if not half_period > 0 or not start < stop:
        raise MeasureError("the half-period must be positive and the window must have start before stop")
    rises, falls, partial = swings(time, value, vdd)
    count = int(np.count_nonzero((partial >= start) & (partial <= stop)))
    high_starts, high, low_starts, low = pulse_widths(rises, falls)
    for starts, widths in ((high_starts, high), (low_starts, low)):
        inside = (starts >= start) & (starts + widths <= stop)
        count += int(np.count_nonzero(widths[inside] < RUNT_FRACTION * half_period))
    return count


def closed_swings(time, value, vdd, since, running):
    """Swings of a gated clock above LOW*vdd from since on, while its gate should be closed.

    Each rise through LOW*vdd after since counts once. A level that is above LOW*vdd from since until
    running, the time the clock starts to run again, counts once more: it is a pulse held while the clock
    stands. A level above LOW*vdd at since that falls before running is not counted, because it is the
    end of a pulse already there when the gate was told to close, or of a state set up at time zero.
    """
    time, value = _series(time, value)
    if not vdd > 0:
        raise MeasureError(f"the supply must be positive, not {vdd!r}")
    if not time[0] <= since < running <= time[-1]:
        raise MeasureError(f"the span {since:.4g} to {running:.4g} s lies outside the waveform or is empty")
    level = LOW * vdd
    after = time >= since
    count = crossings(time[after], value[after], level, "rise").size
    standing = (time >= since) & (time <= running)
    if np.all(value[standing] > level) and np.interp(since, time, value) > level:
        count += 1
    return int(count)


def early_pulses(clock_rises, out_rises, held_edges=2):
    """Output pulses that start before the clock's rising edge after the first held_edges of them.

    An opening gate must let held_edges rising edges go by, one for each synchroniser stage, so an output
    rise nearer to one of those edges than to the next is early.
    """
    clock_rises = np.sort(np.asarray(clock_rises, dtype=float))
    out_rises = np.asarray(out_rises, dtype=float)
    if held_edges < 1 or clock_rises.size <= held_edges:
        raise MeasureError(f"the clock has {clock_rises.size} rising edges, not more than {held_edges}")
    if not (np.all(np.isfinite(clock_rises)) and np.all(np.isfinite(out_rises))):
        raise MeasureError("an edge time is not a finite number")
    limit = (clock_rises[held_edges - 1] + clock_rises[held_edges]) / 2
    return int(np.count_nonzero(out_rises < limit))


def window_duty(rises, falls, start, stop):
    """Duty cycle in percent over the whole periods that start and end within the window."""
    rises = np.asarray(rises, dtype=float)
    inside = rises[(rises >= start) & (rises <= stop)]
    if inside.size < 2:
        raise MeasureError(f"fewer than two rising edges between {start:.4g} and {stop:.4g} s")
    falls = np.asarray(falls, dtype=float)
    high = []
    for first, second in zip(inside[:-1], inside[1:]):
        between = falls[(falls > first) & (falls < second)]
        if between.size != 1:
            raise MeasureError("each period must hold exactly one falling edge")
        high.append((between[0] - first) / (second - first))
    return 100.0 * float(np.mean(high))


def period_mean(time, value, first, last):
    """Time average of a waveform from first to last, trapezoidal with the end points interpolated."""
    time, value = _series(time, value)
    if not (time[0] <= first < last <= time[-1]):
        raise MeasureError(f"the span {first:.4g} to {last:.4g} s lies outside the waveform")
    inside = (time > first) & (time < last)
    grid = np.concatenate(([first], time[inside], [last]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid)) / (last - first)


def seen_duty(time, clock, complement, vdd, rises, start, stop):
    """Duty in percent that an averaging detector sees on a clock and its complement.

    The two averages are taken over the whole periods within the window, and
    the duty is 50% plus their difference over twice the supply, so a rail to
    rail clock and its exact complement give the clock's own duty.
    """
    rises = np.asarray(rises, dtype=float)
    inside = rises[(rises >= start) & (rises <= stop)]
    if inside.size < 2:
        raise MeasureError(f"fewer than two rising edges between {start:.4g} and {stop:.4g} s")
    high = period_mean(time, clock, inside[0], inside[-1])
    low = period_mean(time, complement, inside[0], inside[-1])
    return 50.0 + 100.0 * (high - low) / (2 * vdd)


def trim_search(duty_high, bits=4):
    """Code that the logic's successive approximation ends on.

    Each bit is tried from the top and kept while duty_high(code) is false,
    that is while the detector reads the duty below its threshold. Returns the
    code and the trial codes in the order tried.
    """
    code = 0
    tried = []
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        tried.append(trial)
        if not duty_high(trial):
            code = trial
    return code, tried


def trim_code(seen, threshold, bits=4):
    """The search's code from the duty that the detector sees at some of the codes.

    seen maps codes to seen duty. A code that was not measured reads high
    when a lower measured code already does, and low when a higher one still
    does, because the duty rises with the code. Returns the code, the codes
    tried and the codes still to be measured: the first trial that the
    readings cannot settle (the code is then None), or else the final code
    when it was not measured itself.
    """
    for code, duty in seen.items():
        if not 0 <= code < 1 << bits or not np.isfinite(duty):
            raise MeasureError(f"code {code} with duty {duty!r} is not a measured trim code")
    measured = sorted(seen)
    code = 0
    tried = []
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        tried.append(trial)
        below = [other for other in measured if other <= trial]
        above = [other for other in measured if other >= trial]
        if below and seen[below[-1]] > threshold:
            continue
        if above and seen[above[0]] <= threshold:
            code = trial
            continue
        return None, tried, [trial]
    return code, tried, [] if code in seen else [code]


def worst_duty(duties):
    """The entry whose duty lies farthest from 50%, as (key, duty)."""
    if not duties:
        raise MeasureError("no duty cycles to choose from")
    for key, duty in duties.items():
        if not np.isfinite(duty):
            raise MeasureError(f"the duty of {key} is not a finite number")
    return max(duties.items(), key=lambda item: abs(item[1] - 50.0))


def ramp_threshold(time, decision, vdd, ramp_times, ramp_values, up, down):
    """Threshold of a comparator read from one slow ramp up and one down.

    decision must rise once within the up window and fall once within the
    down window; the threshold is the mean of the ramp's values at the two
    crossings, which removes the lag of any filter ahead of the comparator.
    Returns (threshold, lag), the lag being half the difference.
    """
    rises = crossings(time, decision, vdd / 2, "rise")
    falls = crossings(time, decision, vdd / 2, "fall")
    rises = rises[(rises >= up[0]) & (rises <= up[1])]
    falls = falls[(falls >= down[0]) & (falls <= down[1])]
    if rises.size != 1 or falls.size != 1:
        raise MeasureError(f"the decision crossed {rises.size} times on the way up and {falls.size} on the way down, "
                           "not once each")
    value_up = float(np.interp(rises[0], ramp_times, ramp_values))
    value_down = float(np.interp(falls[0], ramp_times, ramp_values))
    return (value_up + value_down) / 2, (value_up - value_down) / 2
