"""Loop model tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loop_model  # noqa: E402
from benches.loop_model import Loop, ModelError  # noqa: E402


def hand_crossover(icp, resistance, c_zero, kvco, ratio):
    # |G| = Icp Kvco sqrt(1 + (w R C1)^2) / (w^2 N C1) = 1, a quadratic in w^2
    a = icp * kvco / (ratio * c_zero)
    b = (a * resistance * c_zero) ** 2
    return math.sqrt((b + math.sqrt(b * b + 4 * a * a)) / 2) / (2 * math.pi)


# plain R-C1 loop, no delay to speak of
def test_bandwidth_and_margin_of_a_hand_loop():
    loop = Loop(icp=100e-6, resistance=20e3, c_zero=5e-12, c_pole=1e-20, kvco=1e9, ratio=20, reference=1e15)
    crossing = hand_crossover(100e-6, 20e3, 5e-12, 1e9, 20)
    print(f"hand crossover {crossing / 1e6:.3f} MHz, model {loop_model.bandwidth(loop) / 1e6:.3f} MHz")
    assert loop_model.bandwidth(loop) == pytest.approx(crossing, rel=1e-6)
    margin = math.degrees(math.atan(2 * math.pi * crossing * 20e3 * 5e-12))
    assert loop_model.phase_margin(loop) == pytest.approx(margin, abs=0.01)


# doubled pump current must not pass for the same loop
def test_bandwidth_follows_pump_current():
    single = Loop(100e-6, 20e3, 5e-12, 1e-20, 1e9, 20, 1e15)
    double = Loop(200e-6, 20e3, 5e-12, 1e-20, 1e9, 20, 1e15)
    assert loop_model.bandwidth(double) == pytest.approx(hand_crossover(200e-6, 20e3, 5e-12, 1e9, 20), rel=1e-6)
    assert loop_model.bandwidth(double) > 1.9 * loop_model.bandwidth(single)


# sampled R-C1 loop with C1 out of the way: each edge keeps 1 - rho of the error
def test_first_order_sampled_loop():
    icp, resistance, kvco, ratio = 10e-6, 10e3, 4.75e9, 19
    rho = icp * kvco * resistance / (ratio * 250e6)
    loop = Loop(icp, resistance, 1e-3, 1e-20, kvco, ratio)
    errors = loop_model.phase_step(loop, 200e-12, 40)
    expected = 200e-12 * (1 - rho) ** np.arange(40)
    print(f"rho {rho:.3f}, largest difference {np.max(np.abs(errors - expected)) * 1e15:.4f} fs")
    assert rho == pytest.approx(0.1)
    assert np.max(np.abs(errors - expected)) < 1e-15
    # |rho/(exp(j theta) - 1)| = 1 at theta = 2 asin(rho/2), with the phase -90 deg - theta/2
    theta = 2 * math.asin(rho / 2)
    assert loop_model.bandwidth(loop) == pytest.approx(theta * 250e6 / (2 * math.pi), rel=1e-6)
    assert loop_model.phase_margin(loop) == pytest.approx(90 - math.degrees(theta) / 2, abs=0.01)


# the closed form against the filter's own charge response, edge by edge
def test_phase_step_against_charge_response():
    icp, resistance, c_zero, c_pole, kvco, ratio = 38.43e-6, 12.43e3, 5.484e-12, 0.1965e-12, 3.149e9, 19
    loop = Loop(icp, resistance, c_zero, c_pole, kvco, ratio)
    period = 4e-9
    total = c_zero + c_pole
    relax = resistance * c_zero * c_pole / total

    def integral(time):
        return time / total + resistance * (c_zero / total) ** 2 * (1 - math.exp(-time / relax))

    expected = [200e-12]
    for edge in range(1, 30):
        moved = sum(error * integral((edge - earlier) * period) for earlier, error in enumerate(expected))
        expected.append(200e-12 - icp * kvco / (ratio * 250e6) * moved)
    errors = loop_model.phase_step(loop, 200e-12, 30)
    print("edges 0 to 5 (ps): " + " ".join(f"{error * 1e12:.2f}" for error in errors[:6]))
    assert np.max(np.abs(errors - np.array(expected))) < 1e-15
    assert errors[1] == pytest.approx(148.2e-12, abs=0.1e-12)


# the sampled gain is the continuous one summed over the reference's images
def test_sampled_gain_against_images():
    loop = Loop(icp=65e-6, resistance=25e3, c_zero=2.74e-12, c_pole=0.098e-12, kvco=875e6, ratio=17.5)
    frequency = np.array([1e6, 12.5e6, 60e6])
    images = sum(loop_model.continuous_response(loop, frequency + index * 250e6) for index in range(-4000, 4001))
    sampled = loop_model.open_loop_response(loop, frequency)
    print(f"plan loop {loop_model.bandwidth(loop) / 1e6:.2f} MHz, {loop_model.phase_margin(loop):.2f} deg")
    assert np.max(np.abs(sampled / images - 1)) < 1e-4
    assert loop_model.bandwidth(loop) == pytest.approx(12.67e6, rel=0.002)
    assert loop_model.phase_margin(loop) == pytest.approx(66.65, abs=0.02)


def test_sampled_loop_refuses_what_it_cannot_give():
    loop = Loop(icp=65e-6, resistance=25e3, c_zero=2.74e-12, c_pole=0.098e-12, kvco=875e6, ratio=17.5)
    with pytest.raises(ModelError):
        loop_model.phase_step(loop, float("nan"), 30)
    with pytest.raises(ModelError):
        loop_model.phase_step(loop, 200e-12, 1)
    # so much gain that the loop still exceeds unity at half the reference frequency
    with pytest.raises(ModelError):
        loop_model.bandwidth(Loop(10e-3, 25e3, 2.74e-12, 0.098e-12, 875e6, 17.5))


def test_step_agreement_in_both_orders():
    model = np.full(30, 10e-12)
    transistor = model.copy()
    transistor[7] = 50e-12
    assert loop_model.step_agreement(transistor, model, 200e-12) == pytest.approx(20.0)
    assert loop_model.step_agreement(model, transistor, 200e-12) == pytest.approx(20.0)
    transistor[7] = -30e-12
    assert loop_model.step_agreement(model, transistor, 200e-12) == pytest.approx(20.0)


def test_step_agreement_reads_only_the_first_cycles():
    model = np.zeros(40)
    transistor = np.zeros(40)
    transistor[35] = 1e-9
    assert loop_model.step_agreement(transistor, model, 200e-12, cycles=30) == 0.0


@pytest.mark.parametrize("transistor", [np.zeros(29), np.array([0.0] * 29 + [np.nan])])
def test_step_agreement_rejects_short_or_garbled_trace(transistor):
    with pytest.raises(ModelError):
        loop_model.step_agreement(transistor, np.zeros(30), 200e-12)


def test_worst_of_two_sided_window_in_both_orders():
    assert loop_model.worst_of([9.0, 15.5], low=8, high=16) == 15.5
    assert loop_model.worst_of([15.5, 9.0], low=8, high=16) == 15.5
    assert loop_model.worst_of([8.5, 15.0], low=8, high=16) == 8.5
    assert loop_model.worst_of([15.0, 8.5], low=8, high=16) == 8.5
    assert loop_model.worst_of([62.0, 55.0], low=50) == 55.0
    assert loop_model.worst_of([55.0, 62.0], low=50) == 55.0


def test_lock_time_from_a_trace():
    time = np.linspace(0, 4e-6, 4001)
    flag = np.where(time >= 2.5e-6, 1.0, 0.0)
    flag[(time > 1.0e-6) & (time < 1.2e-6)] = 1.0
    assert loop_model.lock_time(time, flag, start=0.5e-6) == pytest.approx(2.0e-6, abs=2e-9)


def test_lock_time_fails_without_lock():
    time = np.linspace(0, 4e-6, 11)
    with pytest.raises(ModelError, match="no lock"):
        loop_model.lock_time(time, np.where(time < 3e-6, 1.0, 0.0))
    with pytest.raises(ModelError):
        loop_model.lock_time(time, np.ones(11))
    with pytest.raises(ModelError):
        loop_model.lock_time(time, np.ones(10))


def test_loop_rejects_garbled_parameters():
    with pytest.raises(ModelError):
        Loop(icp=float("nan"), resistance=25e3, c_zero=2.74e-12, c_pole=0.098e-12, kvco=875e6, ratio=17.5)
    with pytest.raises(ModelError):
        Loop(icp=65e-6, resistance=-25e3, c_zero=2.74e-12, c_pole=0.098e-12, kvco=875e6, ratio=17.5)


def test_pump_current_for_a_bandwidth():
    loop = Loop(icp=65e-6, resistance=25e3, c_zero=2.74e-12, c_pole=0.098e-12, kvco=875e6, ratio=17.5)
    assert loop_model.pump_current_for(loop, loop_model.bandwidth(loop)) == pytest.approx(65e-6, rel=1e-6)
    # the plain R-C1 loop, where the crossover follows Icp almost linearly
    plain = Loop(100e-6, 20e3, 5e-12, 1e-20, 1e9, 20, 1e15)
    assert loop_model.pump_current_for(plain, hand_crossover(50e-6, 20e3, 5e-12, 1e9, 20)) == pytest.approx(50e-6, rel=1e-6)
