"""Loop model"""

import dataclasses
import math

import numpy as np
from scipy import optimize, signal


class ModelError(ValueError):
    """The loop parameters or traces cannot give the figure asked for."""


@dataclasses.dataclass(frozen=True)
class Loop:
    """Small-signal loop at one lock point, in SI units (kvco in Hz/V)."""

    icp: float
    resistance: float
    c_zero: float
    c_pole: float
    kvco: float
    ratio: float
    reference: float = 250e6

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ModelError(f"{field.name} must be a positive number, not {value!r}")

    @property
    def period(self):
        return 1.0 / self.reference


def filter_impedance(loop):
    """Z(s) of R in series with C1, all in parallel with C2."""
    r, c1, c2 = loop.resistance, loop.c_zero, loop.c_pole
    return signal.lti([r * c1, 1], [r * c1 * c2, c1 + c2, 0])


def open_loop(loop):
    """Icp/(2 pi) * Z(s) * 2 pi Kvco/(s N): the loop with the pump's charge spread evenly over each period."""
    impedance = filter_impedance(loop)
    pfd_pump = loop.icp / (2 * math.pi)
    vco_divider = 2 * math.pi * loop.kvco / loop.ratio
    numerator = np.polymul(impedance.num, [pfd_pump * vco_divider])
    denominator = np.polymul(impedance.den, [1, 0])
    return signal.lti(numerator, denominator)


def sampled_open_loop(loop):
    """L(z), the feedback edges' shift per second of phase error at one reference edge, as poles and zeros.

    The error e at an edge puts the charge Icp e into the filter in a pulse far
    shorter than the period. C2 takes it at once and shares it with C1 through
    R, so vctrl starts at Icp e/C2 and falls to Icp e/(C1 + C2) with the time
    constant R C1 C2/(C1 + C2). The feedback edge m periods later has moved by
    Kvco/(N fref) times the integral of vctrl up to it. Summed over m >= 1:

        L(z) = Icp Kvco/(N fref) [T/(C1 + C2) z/(z - 1)^2 + R (C1/(C1 + C2))^2 (1 - a) z/((z - 1)(z - a))]

    with a = exp(-T (C1 + C2)/(R C1 C2)).
    """
    r, c1, c2 = loop.resistance, loop.c_zero, loop.c_pole
    total = c1 + c2
    period = loop.period
    time_constant = r * c1 * c2 / total
    decay = math.exp(-period / time_constant)
    gain = loop.icp * loop.kvco / (loop.ratio * loop.reference)
    integral = period / total
    proportional = r * (c1 / total) ** 2 * -math.expm1(-period / time_constant)

    # numerator (integral + proportional) z^2 - (a integral + proportional) z
    zero = (decay * integral + proportional) / (integral + proportional)
    return signal.ZerosPolesGain([0.0, zero], [1.0, 1.0, decay], gain * (integral + proportional), dt=period)


def open_loop_response(loop, frequency):
    """Complex sampled loop gain L(exp(j 2 pi f T)) at each frequency in Hz."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    _, response = signal.dfreqresp(sampled_open_loop(loop), 2 * math.pi * frequency * loop.period)
    return response


def continuous_response(loop, frequency):
    """Complex gain of open_loop at each frequency in Hz."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    _, response = signal.freqresp(open_loop(loop), 2 * math.pi * frequency)
    return response


def bandwidth(loop):
    """Unity-gain frequency of the sampled loop gain in Hz, below half the reference frequency."""
    def excess(log_frequency):
        return math.log(abs(open_loop_response(loop, math.exp(log_frequency))[0]))

    low, high = math.log(1e3), math.log(0.5 * loop.reference)
    if excess(low) < 0 or excess(high) > 0:
        raise ModelError("the sampled loop gain does not cross unity between 1 kHz and half the reference frequency")
    return math.exp(optimize.brentq(excess, low, high, xtol=1e-9))


def phase_margin(loop):
    """180 degrees plus the sampled loop's phase at the unity-gain frequency."""
    crossing = bandwidth(loop)
    grid = np.geomspace(crossing / 1e3, crossing, 2001)
    phase = np.unwrap(np.angle(open_loop_response(loop, grid)))
    return 180.0 + math.degrees(phase[-1])


def pump_current_for(loop, target):
    """Pump current that gives the target bandwidth with the rest of the loop unchanged."""
    def width(current):
        return bandwidth(dataclasses.replace(loop, icp=current))

    # double from a current far too small until the bandwidth passes the target
    current = 1e-7
    while width(current) < target:
        current *= 2
        if current > 1e-2:
            raise ModelError(f"no pump current up to 10 mA gives {target / 1e6:.3g} MHz")
    low = math.log(current / 2)
    return math.exp(optimize.brentq(lambda log_current: math.log(width(math.exp(log_current)) / target), low, math.log(current),
                                    xtol=1e-12))


def phase_step(loop, step, cycles):
    """Phase error (reference less feedback, in seconds) at each reference edge after a reference phase step.

    The reference moves by step just before edge 0, so edge 0 sees the whole
    step, and each later edge sees what 1/(1 + L(z)) leaves of it.
    """
    if not (math.isfinite(step) and step != 0) or cycles < 2:
        raise ModelError("the step must be a non-zero time and cycles at least 2")
    gain = sampled_open_loop(loop)
    numerator = np.real(gain.gain * np.poly(gain.zeros))
    denominator = np.real(np.poly(gain.poles))
    error = signal.dlti(denominator, np.polyadd(denominator, numerator), dt=loop.period)
    _, response = signal.dlsim(error, np.full(cycles, step))
    return np.asarray(response, dtype=float).ravel()


def worst_of(values, low=None, high=None):
    """The value nearest to breaking its limits, on a log scale for a two-sided window."""
    values = [float(value) for value in values]
    if not values or any(not math.isfinite(value) for value in values):
        raise ModelError("worst_of needs finite values")
    if low is None and high is None:
        raise ModelError("worst_of needs a limit")
    if low is not None and high is not None:
        return min(values, key=lambda value: min(math.log(value / low), math.log(high / value)))
    return min(values) if low is not None else max(values)


def step_agreement(transistor, model, step, cycles=30):
    """Largest difference of two phase-error traces over the first cycles edges, in percent of the step."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if not (math.isfinite(step) and step != 0):
        raise ModelError("the step must be a non-zero time")
    for name, trace in (("transistor", transistor), ("model", model)):
        if trace.ndim != 1 or trace.size < cycles:
            raise ModelError(f"the {name} trace has {trace.size} edges, {cycles} needed")
        if not np.all(np.isfinite(trace[:cycles])):
            raise ModelError(f"the {name} trace holds a value that is not a finite number")
    difference = np.abs(transistor[:cycles] - model[:cycles])
    return 100.0 * float(difference.max()) / abs(step)


def lock_time(time, flag, start=0.0, level=0.5):
    """Time from start to the last rise of flag, which must then stay high to the end of the trace."""
    time = np.asarray(time, dtype=float)
    flag = np.asarray(flag, dtype=float)
    if time.ndim != 1 or flag.shape != time.shape or time.size < 2:
        raise ModelError("time and flag must be 1-D and of equal length, two samples at least")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(flag))) or np.any(np.diff(time) < 0):
        raise ModelError("the trace must be finite with time never falling")
    high = flag >= level
    if not high[-1]:
        raise ModelError("the flag is low at the end of the trace: no lock")
    low = np.nonzero(~high & (time >= start))[0]
    if low.size == 0:
        raise ModelError("the flag never was low after the start: the trace does not show the lock")
    return float(time[low[-1] + 1] - start)
