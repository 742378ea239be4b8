"""Pump, spur and divider measurements."""

import math

import numpy as np

from benches.measure import MeasureError, crossings, nearest_offsets


def _times(name, values, least):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise MeasureError(f"{name} must be a 1-D list of times")
    if values.size < least:
        raise MeasureError(f"{name} needs at least {least} values, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a value that is not a finite number")
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name} must rise strictly")
    return values


def _waveform(time, value):
    time = _times("time", time, 2)
    value = np.asarray(value, dtype=float)
    if value.shape != time.shape:
        raise MeasureError(f"time and value must be of equal length, got {time.shape} and {value.shape}")
    if not np.all(np.isfinite(value)):
        raise MeasureError("the waveform holds a value that is not a finite number")
    return time, value


def largest_magnitude(values):
    """The value farthest from zero, sign kept."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("a worst case needs at least one finite value")
    return float(values[np.argmax(np.abs(values))])


def farthest_from(values, target):
    """The value farthest from target, the first one on a tie."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("a worst case needs at least one finite value")
    return float(values[np.argmax(np.abs(values - target))])


def seed_spread(values, seeds):
    """Mean, standard deviation (n - 1), mean - 3 sigma and mean + 3 sigma of one value a seed.

    values maps each seed to its value. A seed missing from it, a value that
    is not a finite number, a seed that was not asked for or fewer than two
    seeds raise.
    """
    seeds = list(seeds)
    if len(seeds) < 2 or len(set(seeds)) != len(seeds):
        raise MeasureError(f"a spread needs two different seeds at least, got {seeds}")
    missing = [seed for seed in seeds if seed not in values]
    strays = [seed for seed in values if seed not in seeds]
    if missing or strays:
        raise MeasureError(f"seeds without a result: {missing}; results of no listed seed: {strays}")
    try:
        numbers = np.array([float(values[seed]) for seed in seeds])
    except (TypeError, ValueError):
        raise MeasureError("a seed's result is not a number") from None
    if not np.all(np.isfinite(numbers)):
        raise MeasureError("a seed's result is not a finite number")
    mean = float(numbers.mean())
    sigma = float(numbers.std(ddof=1))
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def cycle_charges(time, charge, samples):
    """Charge gained between successive sample times, from the filter's total charge."""
    time, charge = _waveform(time, charge)
    samples = _times("samples", samples, 2)
    if samples[0] < time[0] or samples[-1] > time[-1]:
        raise MeasureError(f"the samples {samples[0]:.4g} to {samples[-1]:.4g} s lie outside the run")
    return np.diff(np.interp(samples, time, charge))


def edge_offsets(reference, feedback, period):
    """Feedback edge less reference edge for each reference edge, the nearest feedback edge taken.

    A single reference edge is enough, since the period is given. A reference
    edge with no feedback edge within half a period is an error.
    """
    reference = _times("reference edges", reference, 1)
    feedback = _times("feedback edges", feedback, 1)
    if not (period > 0 and math.isfinite(period)):
        raise MeasureError("the period must be a positive number")
    return nearest_offsets(reference, feedback, period)


def _offsets_and_charges(offsets, charges):
    """Offsets and net charges as float arrays, checked to be 1-D, of equal length and finite."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape:
        raise MeasureError("offsets and charges must be 1-D and of equal length")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasureError("offsets and charges must be finite")
    return offsets, charges


def static_phase(offsets, charges):
    """Feedback edge less reference edge at which the net charge per cycle is zero.

    A straight line is fitted to the net charge per cycle against the offset. A
    later feedback edge must give more UP charge, so a slope that is not positive
    means swapped inputs or swapped UP and DN, and raises.
    """
    offsets, charges = _offsets_and_charges(offsets, charges)
    if np.unique(offsets).size < 2:
        raise MeasureError("the static phase needs charges at two different offsets at least")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope <= 0:
        raise MeasureError(f"the net charge falls as the feedback edge comes later (slope {slope:.3g} C/s)")
    return float(-intercept / slope)


def lock_gain(offsets, charges, span):
    """Offset of zero net charge, and the net charge per second of offset around it.

    The zero is interpolated between the two offsets whose charges bracket it,
    and a straight line is fitted to the charges of every offset within span
    of it, three at least. The charge must cross zero once, from below as the
    feedback edge comes later, so swapped inputs or swapped UP and DN raise.
    """
    offsets, charges = _offsets_and_charges(offsets, charges)
    if not (span > 0 and math.isfinite(span)):
        raise MeasureError("the span must be a positive time")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("each offset must appear once")
    above = charges > 0
    flips = np.nonzero(above[1:] != above[:-1])[0]
    if flips.size != 1 or above[0] or not above[-1]:
        raise MeasureError("the net charge must cross zero once, rising as the feedback edge comes later")
    index = flips[0]
    zero = float(np.interp(0.0, charges[index:index + 2], offsets[index:index + 2]))
    near = np.abs(offsets - zero) <= span
    if near.sum() < 3:
        raise MeasureError(f"only {near.sum()} offsets lie within {span * 1e12:.1f} ps of the zero at {zero * 1e12:.2f} ps")
    slope = float(np.polyfit(offsets[near], charges[near], 1)[0])
    if slope <= 0:
        raise MeasureError(f"the net charge falls as the feedback edge comes later (slope {slope:.3g} C/s)")
    return zero, slope


def fundamental(time, value, frequency, start, cycles, points=256):
    """Complex amplitude (peak) at frequency over whole cycles from start.

    The straight line through the window's two ends is removed first, which takes
    out a steady drift and leaves a periodic part untouched.
    """
    time, value = _waveform(time, value)
    if not (frequency > 0 and cycles >= 1 and int(cycles) == cycles):
        raise MeasureError("the frequency must be positive and the window a whole number of cycles")
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the run {time[0]:.4g} to {time[-1]:.4g} s")
    count = int(cycles) * points
    grid = start + np.arange(count) / (points * frequency)
    samples = np.interp(grid, time, value)
    first, last = np.interp([start, stop], time, value)
    samples = samples - first - (last - first) * (grid - start) / (stop - start)
    return complex(2 * np.mean(samples * np.exp(-2j * np.pi * frequency * (grid - start))))


def spur_dbc(amplitude, gain, reference):
    """Oscillator sideband at the reference offset for a vctrl ripple of the given peak amplitude.

    Narrowband FM: the modulation index is gain*amplitude/reference and each
    sideband carries half of it.
    """
    size = abs(amplitude)
    if not (gain > 0 and reference > 0 and math.isfinite(gain) and math.isfinite(reference)):
        raise MeasureError("the gain and the reference frequency must be positive")
    if not (math.isfinite(size) and size > 0):
        raise MeasureError("the ripple amplitude must be a positive number")
    return 20 * math.log10(gain * size / (2 * reference))


def reference_spur(time, vctrl, gain, reference, start, cycles):
    """Reference spur in dBc from a vctrl waveform in lock and the VCO gain in Hz/V."""
    return spur_dbc(fundamental(time, vctrl, reference, start, cycles), gain, reference)


def spur_from_edges(edges, reference):
    """Reference spur in dBc of a clock, from its rising edges over whole reference periods.

    The edges' departure from a straight line is the phase modulation, and its
    component at the reference frequency gives the sideband.
    """
    edges = _times("edges", edges, 3)
    reference_period = 1 / reference
    span = int((edges[-1] - edges[0]) / reference_period * (1 + 1e-9))
    if span < 1:
        raise MeasureError("the edges must span one reference period at least")
    edges = edges[edges < edges[0] + span * reference_period - 1e-3 * np.median(np.diff(edges))]
    per_period = edges.size / span
    if per_period < 3:
        raise MeasureError(f"the clock gives {per_period:.2f} edges a reference period; three at least are needed")
    index = np.arange(edges.size)
    line = np.polyfit(index, edges, 1)
    error = edges - np.polyval(line, index)
    phase = 2 * np.pi * error / line[0]
    component = 2 * np.mean(phase * np.exp(-2j * np.pi * (edges - edges[0]) / reference_period))
    size = abs(component)
    if size == 0:
        raise MeasureError("the edges carry no modulation at the reference frequency")
    return 20 * math.log10(size / 2)


def pulse_overlaps(up_rises, up_falls, dn_rises, dn_falls):
    """Time that UP and DN are both high, for each UP pulse that meets a DN pulse."""

    def pulses(name, rises, falls):
        rises = _times(f"{name} rises", rises, 1)
        falls = _times(f"{name} falls", falls, 1)
        found = []
        for rise in rises:
            later = falls[falls > rise]
            if later.size:
                found.append((rise, later[0]))
        if not found:
            raise MeasureError(f"{name} has no rise followed by a fall")
        return found

    up = pulses("UP", up_rises, up_falls)
    down = pulses("DN", dn_rises, dn_falls)
    overlaps = []
    for up_rise, up_fall in up:
        shared = [min(up_fall, dn_fall) - max(up_rise, dn_rise) for dn_rise, dn_fall in down]
        best = max(shared)
        if best > 0:
            overlaps.append(best)
    if not overlaps:
        raise MeasureError("no UP pulse overlaps a DN pulse")
    return np.array(overlaps)


def smallest_swing(time, value, boundaries, low, high):
    """Smallest excursion away from the resting rail in any window, as a share of low to high.

    The resting rail of each window is the one nearer its first value, so the
    same function serves a switch signal and its complement.
    """
    time, value = _waveform(time, value)
    boundaries = _times("boundaries", boundaries, 2)
    if not low < high:
        raise MeasureError("the low level must lie below the high level")
    if boundaries[0] < time[0] or boundaries[-1] > time[-1]:
        raise MeasureError("the windows lie outside the run")
    swings = []
    for begin, end in zip(boundaries[:-1], boundaries[1:]):
        inside = (time >= begin) & (time <= end)
        if not inside.any():
            raise MeasureError(f"no sample between {begin:.4g} and {end:.4g} s")
        part = value[inside]
        if abs(part[0] - low) <= abs(part[0] - high):
            swings.append((part.max() - low) / (high - low))
        else:
            swings.append((high - part.min()) / (high - low))
    return float(min(swings))


def slopes(controls, frequencies, levels):
    """Tuning gain in Hz/V at each level, from a scan of frequency against vctrl."""
    controls = _times("controls", controls, 2)
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.shape != controls.shape or not np.all(np.isfinite(frequencies)):
        raise MeasureError("each control voltage needs a finite frequency")
    levels = np.asarray(levels, dtype=float)
    if np.any(levels < controls[0]) or np.any(levels > controls[-1]):
        raise MeasureError("a level lies outside the scan")
    gradient = np.gradient(frequencies, controls, edge_order=1)
    found = np.interp(levels, controls, gradient)
    if np.any(found <= 0):
        raise MeasureError("the frequency does not rise with vctrl at every level")
    return found


def division_ratios(clock_rises, output_rises):
    """Clock rising edges in each output period, from one output rising edge to the next."""
    clock_rises = _times("clock rises", clock_rises, 2)
    output_rises = _times("output rises", output_rises, 2)
    if output_rises[0] < clock_rises[0] or output_rises[-1] > clock_rises[-1]:
        raise MeasureError("the clock edges must cover every output period")
    counts = np.diff(np.searchsorted(clock_rises, output_rises))
    return counts.astype(int)


def extra_crossings(time, value, level, boundaries, expected):
    """Crossings of level, either way, beyond the expected number in each window between boundaries.

    A window with fewer crossings than expected counts its shortfall too.
    """
    time, value = _waveform(time, value)
    boundaries = _times("boundaries", boundaries, 2)
    if boundaries[0] < time[0] or boundaries[-1] > time[-1]:
        raise MeasureError("the windows lie outside the run")
    above = value >= level
    flips = time[1:][above[1:] != above[:-1]]
    counts = np.diff(np.searchsorted(flips, boundaries))
    return int(np.sum(np.abs(counts - expected)))


def lowest_while_high(time, value, threshold, settled):
    """Lowest value inside each high phase, once it has settled above settled and before it leaves.

    A high phase runs from a rising crossing of threshold to the next falling one.
    Returns nan when no high phase reaches settled.
    """
    time, value = _waveform(time, value)
    if not threshold < settled:
        raise MeasureError("the settled level must lie above the threshold")
    rises = crossings(time, value, threshold, "rise")
    falls = crossings(time, value, threshold, "fall")
    lowest = math.inf
    for rise in rises:
        fall = falls[falls > rise]
        if not fall.size:
            continue
        inside = (time > rise) & (time < fall[0])
        high = np.nonzero(inside & (value >= settled))[0]
        if high.size:
            lowest = min(lowest, float(value[high[0]:high[-1] + 1].min()))
    return lowest if math.isfinite(lowest) else math.nan
