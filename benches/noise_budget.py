"""Noise budget"""

import math
import re
from pathlib import Path

import numpy as np

from benches import loop_model, measure


class BudgetError(measure.MeasureError):
    """The inputs cannot give the noise figure asked for."""


def kick_shifts(crossings, kicks, fit=4, settle=6):
    """Phase within the cycle and edge shift of each kick, from the rising crossings of one run.

    Lines through the fit crossings before each kick and the fit crossings from
    settle cycles after it give the shift of the later edges at the kick's own
    time; a positive shift is a later edge. The crossings before a kick must lie
    settle cycles after the kick before it. The phase is the kick's time after the
    last crossing before it, in periods.
    """
    crossings = np.asarray(crossings, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if crossings.ndim != 1 or crossings.size < 2 or np.any(np.diff(crossings) <= 0):
        raise BudgetError("the crossings must be a rising list of two times at least")
    if kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise BudgetError("the kicks must be a rising list of one time at least")
    phases, shifts = [], []
    for number, kick in enumerate(kicks):
        before = np.nonzero(crossings < kick)[0]
        if before.size < fit:
            raise BudgetError(f"kick {number} at {kick:.4g} s has {before.size} crossings before it, {fit} needed")
        last = before[-1]
        after = np.arange(last + 1 + settle, last + 1 + settle + fit)
        following = kicks[number + 1] if number + 1 < kicks.size else math.inf
        if after[-1] >= crossings.size or crossings[after[-1]] >= following:
            raise BudgetError(f"kick {number} at {kick:.4g} s has too few settled crossings before the next kick or the end")
        if number > 0 and last - fit + 1 < np.count_nonzero(crossings < kicks[number - 1]) + settle:
            raise BudgetError(f"kick {number} at {kick:.4g} s: the crossings fitted before it are not settled from the previous kick")
        early = np.arange(last - fit + 1, last + 1)
        period = (crossings[last] - crossings[last - fit + 1]) / (fit - 1)
        # the kick's place on the crossing count, fractional
        index = last + (kick - crossings[last]) / period
        line_before = np.polyfit(early, crossings[early], 1)
        line_after = np.polyfit(after, crossings[after], 1)
        shifts.append(np.polyval(line_after, index) - np.polyval(line_before, index))
        phases.append((kick - crossings[last]) / period)
    return np.array(phases), np.array(shifts)


def periodic_interpolate(phases, values, at):
    """Values at the phases at, linear between the samples, wrapping at one period."""
    phases = np.asarray(phases, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 3:
        raise BudgetError("a periodic function needs three samples at least, a value for each phase")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise BudgetError("two samples share a phase")
    wrapped = np.concatenate([phases[-1:] - 1.0, phases, phases[:1] + 1.0])
    extended = np.concatenate([values[-1:], values, values[:1]])
    return np.interp(np.asarray(at, dtype=float) % 1.0, wrapped, extended)


_NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


def read_raw(path):
    """Vectors of an ngspice ASCII rawfile with one plot, by name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error}") from None
    try:
        variables = int(next(line.split(":", 1)[1] for line in lines if line.startswith("No. Variables:")))
        points = int(next(line.split(":", 1)[1] for line in lines if line.startswith("No. Points:")))
        start = lines.index("Variables:") + 1
        stop = lines.index("Values:")
    except (StopIteration, ValueError):
        raise BudgetError(f"{path} is not an ngspice ASCII rawfile") from None
    names = [line.split()[1] for line in lines[start:stop]]
    if len(names) != variables or points < 1:
        raise BudgetError(f"{path}: {len(names)} variables listed, {variables} declared, {points} points")
    numbers = []
    for line in lines[stop + 1:]:
        fields = line.split()
        if not fields:
            continue
        # the first value of each point follows the point's index
        text = fields[-1]
        if not _NUMBER.match(text):
            raise BudgetError(f"{path}: cannot read {line.strip()!r}")
        numbers.append(float(text))
    if len(numbers) != variables * points:
        raise BudgetError(f"{path}: {len(numbers)} values for {variables} variables and {points} points")
    table = np.array(numbers).reshape(points, variables)
    return {name: table[:, index] for index, name in enumerate(names)}


def device_spectra(vectors):
    """Output noise density of each device, split into flicker and white, from ngspice's per-device noise vectors.

    ngspice names a device's total onoise_DEVICE and each of its generators
    onoise_DEVICE_GENERATOR, the 1/f one GENERATOR = 1overf. Returns
    {device: (flicker, white)} power densities, white being the total less flicker.
    """
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = [name for name in names if any(other.startswith(name + "_") for other in names)]
    if not totals:
        raise BudgetError("the noise plot holds no per-device vectors")
    found = {}
    for name in totals:
        total = np.asarray(vectors[name], dtype=float) ** 2
        flicker = np.asarray(vectors.get(name + "_1overf", np.zeros_like(total)), dtype=float) ** 2
        if flicker.shape != total.shape or np.any(flicker > total * (1 + 1e-6) + 1e-300):
            raise BudgetError(f"{name}: the 1/f part exceeds the device's total")
        found[name[len("onoise_"):]] = (flicker, np.maximum(total - flicker, 0.0))
    return found


def phase_noise(timing_psd, carrier):
    """Single-sideband phase noise L(f) from the one-sided PSD of the timing error."""
    return 0.5 * (2 * math.pi * carrier) ** 2 * np.asarray(timing_psd, dtype=float)


def integrated_jitter(frequency, timing_psd, low, high):
    """RMS timing jitter in seconds over low to high, the PSD taken as a power law between points."""
    frequency = np.asarray(frequency, dtype=float)
    timing_psd = np.asarray(timing_psd, dtype=float)
    if frequency.ndim != 1 or frequency.shape != timing_psd.shape or frequency.size < 2:
        raise BudgetError("the spectrum needs two points at least, a density for each frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(timing_psd))) or np.any(timing_psd <= 0):
        raise BudgetError("the spectrum holds a value that is not a finite, positive number")
    if np.any(np.diff(frequency) <= 0) or frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise BudgetError(f"the spectrum must rise in frequency and span {low:g} to {high:g} Hz")
    grid = np.geomspace(low, high, 2001)
    density = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(timing_psd)))
    # exact integral of a power law over each step
    f1, f2, s1, s2 = grid[:-1], grid[1:], density[:-1], density[1:]
    slope = np.log(s2 / s1) / np.log(f2 / f1)
    steep = np.abs(slope + 1) < 1e-9
    area = np.where(steep, s1 * f1 * np.log(f2 / f1),
                    s1 * f1 / np.where(steep, 1, slope + 1) * ((f2 / f1) ** (slope + 1) - 1))
    return math.sqrt(float(np.sum(area)))


def loop_transfers(loop, frequency):
    """Closed-loop transfer from a reference time error to the output, and from the VCO's own time error.

    Returns (G/(1+L), 1 - G/(1+L)) at each frequency. The pump acts on the
    error's samples, so the sampled gain L(z) closes the loop, while the
    correction reaches the output through the continuous G(s). Noise that
    aliases from around the reference's harmonics is left out.
    """
    gain = loop_model.continuous_response(loop, frequency)
    sampled = loop_model.open_loop_response(loop, frequency)
    reference = gain / (1 + sampled)
    return reference, 1 - reference


def pump_timing_transfer(loop, frequency, carrier):
    """Output time error per ampere of noise current into vctrl: Z(f) 2 pi Kvco/(j 2 pi f) / (1 + G), over 2 pi carrier."""
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * math.pi * frequency
    _, impedance = loop_model.signal.freqresp(loop_model.filter_impedance(loop), omega)
    _, error = loop_transfers(loop, frequency)
    return impedance * (2 * math.pi * loop.kvco / (1j * omega)) * error / (2 * math.pi * carrier)


def reference_timing_psd(level_dbc, reference):
    """One-sided timing-error PSD of a reference with a flat phase noise of level_dbc dBc/Hz."""
    return 2 * 10 ** (level_dbc / 10) / (2 * math.pi * reference) ** 2


def step_sensitivity(crossings, windows, currents):
    """Edge shift rate per ampere of steady current, from the frequency in windows of held current.

    A straight drift of the frequency over the run is fitted along with it. A
    positive value means that current into the node lowers the frequency, as a
    late edge does. Returns the sensitivity in seconds per coulomb and the largest
    fit residual, relative to the frequency.
    """
    crossings = np.asarray(crossings, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if len(windows) != currents.size or currents.size < 4 or np.ptp(currents) == 0:
        raise BudgetError("the steps need four windows at least, a current for each, not all equal")
    middles, frequencies = [], []
    for start, stop in windows:
        inside = crossings[(crossings >= start) & (crossings <= stop)]
        if inside.size < 3:
            raise BudgetError(f"the window {start:.4g} to {stop:.4g} s holds {inside.size} crossings, 3 needed")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
        middles.append((inside[0] + inside[-1]) / 2)
    middles, frequencies = np.array(middles), np.array(frequencies)
    design = np.column_stack([np.ones_like(middles), middles - middles.mean(), currents])
    solution, *_ = np.linalg.lstsq(design, frequencies, rcond=None)
    residual = float(np.max(np.abs(design @ solution - frequencies)) / solution[0])
    return float(-solution[2] / solution[0]), residual
