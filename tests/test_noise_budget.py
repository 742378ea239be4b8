"""Noise budget tests"""

import math

import numpy as np
import pytest

from benches import loop_model, measure, noise_budget


def _sine_with_kicks(amplitude, omega, kicks, kick_volts, stop, step):
    """An ideal LC tank's voltage, A cos(theta), with charge kicks that add kick_volts at the given times.

    Returns the samples and the exact edge shift of each kick, from the phase change
    of the kicked state.
    """
    time = np.arange(0.0, stop, step)
    value = np.empty_like(time)
    theta0, amp, start = -math.pi / 2, amplitude, 0.0
    exact, thetas = [], []
    edges = list(kicks) + [math.inf]
    segment = 0
    for index, now in enumerate(time):
        while now >= edges[segment]:
            kick = edges[segment]
            theta = omega * (kick - start) + theta0
            voltage, slope = amp * math.cos(theta), -amp * omega * math.sin(theta)
            new_theta = math.atan2(-slope / omega, voltage + kick_volts)
            amp = math.hypot(voltage + kick_volts, slope / omega)
            change = (new_theta - theta + math.pi) % (2 * math.pi) - math.pi
            exact.append(-change / omega)
            thetas.append(theta)
            theta0, start = new_theta, kick
            segment += 1
        value[index] = amp * math.cos(omega * (now - start) + theta0)
    return time, value, np.array(exact), np.array(thetas)


def test_kick_shifts_match_an_ideal_tank():
    print("kicks into an ideal tank give its known sensitivity")
    period = 200e-12
    omega = 2 * math.pi / period
    kicks = np.array([2e-9 + (number * 12 + number / 10 + 0.05) * period for number in range(10)])
    time, value, exact, thetas = _sine_with_kicks(0.3, omega, kicks, 0.003, kicks[-1] + 14 * period, period / 400)
    rises = measure.crossings(time, value, 0.0, "rise")
    phases, shifts = noise_budget.kick_shifts(rises, kicks)
    assert np.allclose(phases, ((thetas + math.pi / 2) / (2 * math.pi)) % 1, atol=1e-3)
    assert np.allclose(shifts, exact, rtol=0.01, atol=1e-16)
    # positive charge at the rising crossing makes the later edges early, at the peak it does nothing
    small = 0.003 / (0.3 * omega)
    assert shifts[np.argmin(np.abs(phases))] == pytest.approx(-small * math.cos(0.1 * math.pi), rel=0.02)
    assert abs(shifts[np.argmin(np.abs(phases - 0.25))]) < 0.2 * small
    assert shifts[np.argmin(np.abs(phases - 0.5))] == pytest.approx(small * math.cos(0.1 * math.pi), rel=0.02)


def test_kick_shifts_of_shifted_edges():
    print("edges moved by known steps give those steps, early and late")
    period = 1.0
    rises = np.arange(200) * period
    kicks = np.array([10.3, 30.7, 50.5])
    steps = [0.02, -0.05, 0.01]
    for kick, step in zip(kicks, steps):
        rises[rises > kick] += step
    phases, shifts = noise_budget.kick_shifts(rises, kicks)
    assert np.allclose(shifts, steps, atol=1e-12)
    assert np.allclose(phases, [0.3, 0.7 - 0.02, 0.5 + 0.03], atol=1e-12)


def test_kick_shifts_refuse_bad_input():
    print("kicks too close, too late or out of order fail")
    rises = np.arange(100.0)
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.kick_shifts(rises, [10.5, 14.5])
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.kick_shifts(rises, [96.5])
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.kick_shifts(rises, [30.5, 10.5])
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.kick_shifts(rises, [1.5])


def test_periodic_interpolation_wraps():
    print("the sensitivity wraps at one period")
    phases = np.array([0.1, 0.4, 0.9])
    values = np.array([1.0, 4.0, -1.0])
    assert noise_budget.periodic_interpolate(phases, values, 0.0) == pytest.approx(0.0)
    assert noise_budget.periodic_interpolate(phases, values, 1.25) == pytest.approx(2.5)
    assert noise_budget.periodic_interpolate(phases, values, -0.05) == pytest.approx(-0.5)
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.periodic_interpolate([0.1, 0.1, 0.5], [1, 2, 3], 0.2)


def test_integrated_jitter_of_known_slopes():
    print("a 1/f^2 and a flat timing spectrum integrate to their closed forms")
    frequency = np.geomspace(1e4, 1e8, 21)
    slope = 1e-20 / frequency ** 2
    expected = math.sqrt(1e-20 * (1 / 1e4 - 1 / 1e8))
    assert noise_budget.integrated_jitter(frequency, slope, 1e4, 1e8) == pytest.approx(expected, rel=1e-4)
    flat = np.full_like(frequency, 1e-30)
    assert noise_budget.integrated_jitter(frequency, flat, 1e4, 1e8) == pytest.approx(math.sqrt(1e-30 * (1e8 - 1e4)), rel=1e-4)
    flicker = 1e-25 / frequency
    assert noise_budget.integrated_jitter(frequency, flicker, 1e4, 1e8) == pytest.approx(math.sqrt(1e-25 * math.log(1e4)), rel=1e-4)


def test_integrated_jitter_refuses_bad_spectra():
    print("a short, negative or unsorted spectrum fails")
    frequency = np.geomspace(1e4, 1e8, 5)
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.integrated_jitter(frequency[1:], np.ones(4), 1e4, 1e8)
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.integrated_jitter(frequency, -np.ones(5), 1e4, 1e8)
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.integrated_jitter(frequency[::-1], np.ones(5), 1e4, 1e8)
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.integrated_jitter(frequency, np.array([1, 1, np.nan, 1, 1]), 1e4, 1e8)


def test_phase_noise_of_a_timing_spectrum():
    print("timing noise converts to dBc/Hz at the carrier")
    carrier = 4.5e9
    timing = 2 * 1e-10 / (2 * math.pi * carrier) ** 2
    assert 10 * math.log10(noise_budget.phase_noise(timing, carrier)) == pytest.approx(-100.0)
    reference = noise_budget.reference_timing_psd(-150, 250e6)
    assert reference == pytest.approx(2e-15 / (2 * math.pi * 250e6) ** 2)


def test_pump_transfer_inside_the_loop():
    print("well inside the loop, pump noise current gives N/(Icp f0) seconds per ampere, less the ripple's mean")
    # with C2 negligible the pump's kicks leave a sawtooth of rho e whose mean is rho e/2 short of the
    # sampled error, and the integral path adds Icp Kvco T^2/(12 N C1)
    plain = loop_model.Loop(20e-6, 10e3, 20e-12, 1e-20, 2.5e9, 20)
    rho = 20e-6 * 2.5e9 * 10e3 / (20 * 250e6)
    ramp = 20e-6 * 2.5e9 * 4e-9 ** 2 / (12 * 20 * 20e-12)
    transfer = noise_budget.pump_timing_transfer(plain, [1e3], 5e9)[0]
    assert abs(transfer) == pytest.approx(20 / (20e-6 * 5e9) * (1 - rho / 2 - ramp), rel=1e-4)
    loop = loop_model.Loop(33e-6, 12.5e3, 5.48e-12, 0.193e-12, 3.3e9, 18)
    low = loop_model.bandwidth(loop) / 1000
    transfer = noise_budget.pump_timing_transfer(loop, [low], 4.5e9)[0]
    assert abs(transfer) == pytest.approx(18 / (33e-6 * 4.5e9), rel=0.06)
    # far outside the loop, the VCO's own noise passes and the reference's is cut
    reference, own = noise_budget.loop_transfers(loop, [1e9])
    assert abs(own[0]) == pytest.approx(1.0, abs=0.01)
    assert abs(reference[0]) < 0.01


def test_device_spectra_split_flicker_from_white():
    print("per-device noise vectors split into flicker and white")
    vectors = {"frequency": np.array([1e4, 1e5]), "onoise_spectrum": np.array([3.0, 2.0]),
               "onoise_n.x1.na": np.array([2.0, 1.0]), "onoise_n.x1.na_1overf": np.array([1.0, 0.5]),
               "onoise_n.x1.na_id": np.array([math.sqrt(3), math.sqrt(0.75)]),
               "onoise_r1": np.array([1.0, 1.0]), "onoise_r1_thermal": np.array([1.0, 1.0])}
    found = noise_budget.device_spectra(vectors)
    assert set(found) == {"n.x1.na", "r1"}
    assert np.allclose(found["n.x1.na"][0], [1.0, 0.25])
    assert np.allclose(found["n.x1.na"][1], [3.0, 0.75])
    assert np.allclose(found["r1"][0], 0.0) and np.allclose(found["r1"][1], 1.0)
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.device_spectra({"onoise_spectrum": np.ones(2)})
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.device_spectra({"onoise_a": np.ones(2), "onoise_a_1overf": 2 * np.ones(2)})


RAW = """Title: * test
Date: now
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 2
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_spectrum\tvoltage-density
Values:
 0\t1.000000e+04
\t2.500000e-09

 1\t1.000000e+05
\t1.500000e-09

"""


def test_read_raw(tmp_path):
    print("an ASCII rawfile reads back; a garbled or missing one fails")
    path = tmp_path / "good.raw"
    path.write_text(RAW)
    found = noise_budget.read_raw(path)
    assert np.allclose(found["frequency"], [1e4, 1e5])
    assert np.allclose(found["onoise_spectrum"], [2.5e-9, 1.5e-9])
    bad = tmp_path / "bad.raw"
    bad.write_text(RAW.replace("1.500000e-09", "nan?"))
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.read_raw(bad)
    short = tmp_path / "short.raw"
    short.write_text(RAW.replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.read_raw(short)
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.read_raw(tmp_path / "missing.raw")


def _crossings_with_steps(base, drift, sensitivity, steps, stop):
    """Rising crossings of a clock whose frequency drifts and falls by sensitivity * current, in relative terms."""
    grid = np.linspace(0, stop, 400001)
    current = np.zeros_like(grid)
    for start, end, value in steps:
        current[(grid >= start) & (grid < end)] = value
    frequency = base * (1 + drift * grid) * (1 - sensitivity * current)
    phase = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(grid))])
    return np.interp(np.arange(1, int(phase[-1])), phase, grid)


def test_step_sensitivity_with_drift():
    print("steady current steps give the known sensitivity, of either sign, through a drift")
    windows = [(2e-9 + 4e-9 * number, 4.5e-9 + 4e-9 * number) for number in range(5)]
    pattern = [0.0, 5e-6, -5e-6, 5e-6, -5e-6]
    steps = [(start - 1.5e-9, end, value) for (start, end), value in zip(windows, pattern)]
    for sensitivity in (66.0, -30.0):
        rises = _crossings_with_steps(4.5e9, -2e5, sensitivity, steps, 2.3e-8)
        found, residual = noise_budget.step_sensitivity(rises, windows, pattern)
        assert found == pytest.approx(sensitivity, rel=0.03)
        assert residual < 1e-5


def test_step_sensitivity_refuses_bad_input():
    print("too few windows, equal currents or empty windows fail")
    rises = np.arange(0, 30e-9, 1 / 4.5e9)
    windows = [(2e-9 + 4e-9 * number, 4.5e-9 + 4e-9 * number) for number in range(5)]
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.step_sensitivity(rises, windows[:3], [0, 1e-6, -1e-6])
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.step_sensitivity(rises, windows, [1e-6] * 5)
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.step_sensitivity(rises, windows[:4] + [(40e-9, 41e-9)], [0, 1e-6, -1e-6, 1e-6, -1e-6])
