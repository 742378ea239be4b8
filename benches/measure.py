"""Measurements on simulated waveforms and tuning tables."""

import math
import re

import numpy as np


class MeasureError(ValueError):
    """The input cannot give the figure asked for."""


def _series(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape:
        raise MeasureError(f"time and value must be 1-D and of equal length, got {time.shape} and {value.shape}")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the waveform holds a value that is not a finite number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times where the waveform crosses level, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time, value = _series(time, value)
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges):
    """Mean frequency from successive edge times of one kind."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("a frequency needs at least two edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycle(rises, falls):
    """Share of each period spent high, in percent, averaged over whole periods."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.size < 2 or falls.size < 1:
        raise MeasureError("a duty cycle needs two rising edges and a falling edge between them")
    high = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasureError("each period must hold exactly one falling edge")
        high.append((inside[0] - start) / (stop - start))
    return 100.0 * float(np.mean(high))


def phase_errors(reference, feedback):
    """Feedback edge time less reference edge time, for each reference edge.

    Each reference edge is paired with the nearest feedback edge, so the error
    is positive when the feedback clock lags. A reference edge with no
    feedback edge within half a reference period is an error.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size < 2:
        raise MeasureError("phase errors need at least two reference edges")
    if feedback.size < 1:
        raise MeasureError("there are no feedback edges")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(feedback) <= 0):
        raise MeasureError("edge times must rise strictly")
    return nearest_offsets(reference, feedback, float(np.median(np.diff(reference))))


def nearest_offsets(reference, feedback, period):
    """Nearest feedback edge less each reference edge, none further than half a period."""
    errors = []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) > period / 2:
            raise MeasureError(f"no feedback edge within half a period of the reference edge at {edge:.4g} s")
        errors.append(nearest - edge)
    return np.array(errors)


def lock_error(reference, feedback, cycles=20):
    """Largest phase error magnitude over the last cycles reference edges."""
    reference = np.asarray(reference, dtype=float)
    if reference.size < cycles:
        raise MeasureError(f"lock error needs {cycles} reference edges, got {reference.size}")
    errors = phase_errors(reference[-cycles:], feedback)
    return float(np.max(np.abs(errors)))


def band_overlap(bands):
    """Smallest overlap of adjacent bands, in percent of the narrower band.

    bands is a list of (lowest, highest) frequency of each band code in code
    order, or None for a band that did not oscillate. Two adjacent bands that
    leave a gap give a negative overlap; a band that did not oscillate leaves a
    whole band's gap on each side, -100 %.
    """
    if len(bands) < 2:
        raise MeasureError("overlap needs at least two bands")
    worst = math.inf
    for first, second in zip(bands[:-1], bands[1:]):
        if first is None or second is None:
            worst = min(worst, -100.0)
            continue
        (low_a, high_a), (low_b, high_b) = first, second
        for number in (low_a, high_a, low_b, high_b):
            if not math.isfinite(number) or number <= 0:
                raise MeasureError(f"a band edge is not a positive frequency: {number!r}")
        if high_a <= low_a or high_b <= low_b:
            raise MeasureError("a band's highest frequency must lie above its lowest")
        shared = min(high_a, high_b) - max(low_a, low_b)
        narrower = min(high_a - low_a, high_b - low_b)
        worst = min(worst, 100.0 * shared / narrower)
    return worst


def search_reach(middle, low_target, high_target):
    """How far the end bands reach past the range ends at vmid, in percent.

    middle holds each band's frequency at vmid in code order. The search can
    land up to half a band step from its target, so an end band counts as
    reaching when it comes within half of its own step of the range end.
    Returns (bottom, top); a negative value is a shortfall.
    """
    middle = [float(value) for value in middle]
    if len(middle) < 2:
        raise MeasureError("the reach needs at least two bands")
    if any(not math.isfinite(value) or value <= 0 for value in middle):
        raise MeasureError("a band frequency is not a positive number")
    if middle[1] <= middle[0] or middle[-1] <= middle[-2]:
        raise MeasureError("the end bands must rise with the code")
    bottom = math.log(low_target / middle[0]) + math.log(middle[1] / middle[0]) / 2
    top = math.log(middle[-1] / high_target) + math.log(middle[-1] / middle[-2]) / 2
    return 100 * bottom, 100 * top


def tank_from_susceptance(frequency, susceptance, resonance, spread=1.25):
    """Parallel C and L whose susceptance wC - 1/(wL) matches the simulated one.

    The match is made at resonance/spread and resonance*spread, so both values
    describe the cell near its oscillation point. Returns (capacitance, inductance).
    """
    frequency = np.asarray(frequency, dtype=float)
    susceptance = np.asarray(susceptance, dtype=float)
    if frequency.ndim != 1 or frequency.shape != susceptance.shape or frequency.size < 2:
        raise MeasureError("frequency and susceptance must be 1-D and of equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(susceptance))) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise and every value must be finite")
    low, high = resonance / spread, resonance * spread
    if not (spread > 1 and frequency[0] <= low and high <= frequency[-1]):
        raise MeasureError(f"the sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not hold {low:.3g} to {high:.3g} Hz")
    omega_low, omega_high = 2 * np.pi * low, 2 * np.pi * high
    b_low, b_high = np.interp(low, frequency, susceptance), np.interp(high, frequency, susceptance)
    capacitance = (b_high * omega_high - b_low * omega_low) / (omega_high ** 2 - omega_low ** 2)
    inverse = omega_low ** 2 * capacitance - b_low * omega_low
    if capacitance <= 0 or inverse <= 0:
        raise MeasureError("the susceptance does not look like a parallel tank near this frequency")
    return float(capacitance), float(1 / inverse)


def oscillating(frequency, first_swing, second_swing, minimum):
    """True when a window holds a clean clock from a swing of at least minimum that is not decaying.

    first_swing and second_swing are the peak-to-peak swings over the two halves of the
    window; a fall of more than 10% between them is taken as a dying oscillation.
    """
    values = (first_swing, second_swing, minimum)
    if any(not math.isfinite(value) or value < 0 for value in values):
        raise MeasureError(f"swings and minimum must be finite and not negative: {values!r}")
    return bool(math.isfinite(frequency) and frequency > 0 and min(first_swing, second_swing) >= minimum
                and second_swing >= 0.9 * first_swing)


def settled(first_swing, second_swing, tolerance=0.1):
    """True when the swing of a window's second half lies within tolerance of its first half's, growing or falling."""
    values = (first_swing, second_swing, tolerance)
    if any(not math.isfinite(value) or value < 0 for value in values):
        raise MeasureError(f"swings and tolerance must be finite and not negative: {values!r}")
    return bool(first_swing > 0 and abs(second_swing - first_swing) <= tolerance * first_swing)


def resonance_conductance(frequency, impedance):
    """Parallel resonance of a port and its conductance there, from the port's complex impedance.

    The resonance is the first frequency where the susceptance rises through zero. Returns
    (nan, nan) when the sweep holds none.
    """
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or impedance.shape != frequency.shape or frequency.size < 2:
        raise MeasureError("frequency and impedance must be 1-D and of equal length, two points at least")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))) or np.any(impedance == 0):
        raise MeasureError("every frequency and impedance must be finite and the impedance not zero")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    admittance = 1 / impedance
    found = crossings(frequency, admittance.imag, 0.0, "rise")
    if found.size == 0:
        return math.nan, math.nan
    return float(found[0]), float(np.interp(found[0], frequency, admittance.real))


def dead_bands(conductances):
    """Bands that lack a negative conductance at resonance with one seed or more.

    conductances holds a row a band and a column a seed; nan, a band without resonance, counts as dead.
    """
    values = np.asarray(conductances, dtype=float)
    if values.ndim != 2 or values.size == 0:
        raise MeasureError(f"conductances must hold a row a band and a column a seed, got shape {values.shape}")
    if np.any(np.isinf(values)):
        raise MeasureError("a conductance is infinite")
    return [int(band) for band in np.nonzero(~np.all(values < 0, axis=1))[0]]


def slope_ratio(controls, frequencies):
    """Largest over smallest slope of one band's tuning curve between successive control steps."""
    controls = np.asarray(controls, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if controls.ndim != 1 or controls.shape != frequencies.shape or controls.size < 3:
        raise MeasureError("a slope ratio needs three or more control steps with a frequency each")
    if not (np.all(np.isfinite(controls)) and np.all(np.isfinite(frequencies))):
        raise MeasureError("a control step has no finite frequency")
    if np.any(np.diff(controls) <= 0):
        raise MeasureError("control voltages must rise")
    slopes = np.diff(frequencies) / np.diff(controls)
    if np.any(slopes <= 0):
        raise MeasureError("the frequency does not rise with the control voltage")
    return float(slopes.max() / slopes.min())


def gain_over_frequency(controls, frequencies, middle):
    """Geometric mean of a band's slopes over its frequency at vmid, in 1/V.

    middle is the control voltage of vmid, which must be one of the steps.
    """
    controls = np.asarray(controls, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    slope_ratio(controls, frequencies)
    index = np.nonzero(np.isclose(controls, middle, rtol=0, atol=1e-9))[0]
    if index.size != 1:
        raise MeasureError(f"vmid {middle} V is not one of the control steps")
    slopes = np.diff(frequencies) / np.diff(controls)
    return float(np.exp(np.mean(np.log(slopes))) / frequencies[index[0]])


def order_errors(frequencies):
    """Adjacent code pairs whose frequency does not rise with the code; a missing value spoils its pairs."""
    values = np.asarray(frequencies, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasureError("the order needs two codes or more")
    if np.any(np.isfinite(values) & (values <= 0)):
        raise MeasureError("a frequency is not positive")
    first, second = values[:-1], values[1:]
    good = np.isfinite(first) & np.isfinite(second) & (second > first)
    return int(np.count_nonzero(~good))


def _band_set(middle):
    middle = np.asarray(middle, dtype=float)
    if middle.ndim != 1 or middle.size < 2 or not np.all(np.isfinite(middle)) or np.any(middle <= 0):
        raise MeasureError("every band needs a positive vmid frequency")
    return middle


def pick(middle, target):
    """Band code whose vmid frequency lies nearest the target, on a log scale."""
    middle = _band_set(middle)
    if not math.isfinite(target) or target <= 0:
        raise MeasureError(f"the target must be a positive frequency, not {target!r}")
    return int(np.argmin(np.abs(np.log(middle / target))))


def pick_interval(middle, band, targets=()):
    """Targets for which the search keeps band: half the local step either side of its vmid frequency.

    At an end code the one neighbouring step serves both sides, and the interval grows to hold
    any target in targets that picks the band from beyond the end of the set.
    """
    middle = _band_set(middle)
    if not 0 <= band < middle.size:
        raise MeasureError(f"band {band} is outside the set")
    steps = np.diff(np.log(middle))
    if np.any(steps <= 0):
        raise MeasureError("vmid frequencies must rise with the code")
    down = steps[band - 1] if band > 0 else steps[band]
    up = steps[band] if band < middle.size - 1 else steps[band - 1]
    low, high = middle[band] * math.exp(-down / 2), middle[band] * math.exp(up / 2)
    for target in targets:
        if pick(middle, target) == band:
            low, high = min(low, target), max(high, target)
    return low, high


def hold_margin(middle, low, high, targets):
    """Worst control range left when a band picked at one extreme runs at another, in percent.

    middle, low and high map each extreme (any key) to the 16 frequencies of the band set at
    vmid, at the bottom and at the top of the control range; low and high may hold nan for
    bands that no target picks. Every band that a target picks at any extreme is held against
    the target interval of pick_interval at each extreme where it is picked, at every extreme.
    Returns the margin and the list of (band, picked at, runs at, margin) behind it.
    """
    extremes = list(middle)
    if not extremes or set(extremes) != set(low) or set(extremes) != set(high):
        raise MeasureError("middle, low and high must cover the same extremes")
    if not targets:
        raise MeasureError("hold margin needs at least one target")
    picked = sorted({(pick(middle[extreme], target), extreme) for extreme in extremes for target in targets},
                    key=lambda item: (item[0], extremes.index(item[1])))
    found = []
    for band, chosen in picked:
        lowest, highest = pick_interval(middle[chosen], band, targets)
        for running in extremes:
            bottom, top = float(low[running][band]), float(high[running][band])
            if not (math.isfinite(bottom) and math.isfinite(top) and 0 < bottom < top):
                raise MeasureError(f"band {band} has no control range at extreme {running!r}")
            margin = 100 * min(math.log(top / highest), math.log(lowest / bottom))
            found.append((band, chosen, running, margin))
    return min(item[3] for item in found), found


def average_power(time, current, volts, start, stop):
    """Mean supply power over [start, stop]; current is drawn from the supply."""
    time, current = _series(time, current)
    if not start < stop:
        raise MeasureError("the window must have start before stop")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the run {time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, current)
    return volts * float(np.trapezoid(samples, grid)) / (stop - start)


def read_table(path, columns):
    """Columns of an ngspice wrdata file as arrays, with the time in the first."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if rows.shape[0] < 2 or rows.shape[1] != 2 * len(columns):
        raise MeasureError(f"{path} has shape {rows.shape}, expected {2 * len(columns)} columns and two rows at least")
    time = rows[:, 0]
    for index, name in enumerate(columns):
        if not np.array_equal(rows[:, 2 * index], time):
            raise MeasureError(f"{path}: column {name} does not share the time axis")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    # ngspice writes a breakpoint twice; keep the later sample of each time
    keep = np.append(np.diff(time) > 0, True)
    table = {"time": time[keep]}
    for index, name in enumerate(columns):
        table[name] = rows[keep, 2 * index + 1]
    return table


def subckt_devices(text, name):
    """Device lines of a subcircuit, continuations joined and comments cut, each split into its words."""
    joined = re.sub(r"\n\+", " ", text)
    body = re.search(rf"^\.subckt\s+{re.escape(name)}\s+.*?$(.*?)^\.ends", joined, re.M | re.S | re.I)
    if not body:
        raise MeasureError(f"the netlist has no {name} subcircuit")
    return [line.split(";")[0].split() for line in body.group(1).splitlines() if line.split(";")[0].split()]
