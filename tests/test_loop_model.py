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


# the pole and the half-period delay both take phase
def test_margin_with_pole_and_delay():
    loop = Loop(icp=65e-6, resistance=25e3, c_zero=2.74e-12, c_pole=0.098e-12, kvco=875e6, ratio=17.5)
    crossing = loop_model.bandwidth(loop)
    omega = 2 * math.pi * crossing
    series = 2.74e-12 * 0.098e-12 / (2.74e-12 + 0.098e-12)
    margin = math.degrees(math.atan(omega * 25e3 * 2.74e-12) - math.atan(omega * 25e3 * series) - omega * 2e-9)
    print(f"plan loop {crossing / 1e6:.2f} MHz, {loop_model.phase_margin(loop):.2f} deg")
    assert crossing == pytest.approx(12.5e6, rel=0.01)
    assert loop_model.phase_margin(loop) == pytest.approx(margin, abs=0.01)
    assert loop_model.phase_margin(loop) == pytest.approx(60.0, abs=0.2)


# type-2 loop, slow enough that the delay does not count
def test_phase_step_against_second_order_answer():
    icp, resistance, c_zero, kvco, ratio = 10e-6, 10e3, 100e-12, 100e6, 20
    loop = Loop(icp, resistance, c_zero, 1e-20, kvco, ratio)
    natural = math.sqrt(icp * kvco / (ratio * c_zero))
    damping = icp * kvco * resistance / ratio / (2 * natural)
    assert damping < 1
    errors = loop_model.phase_step(loop, 200e-12, 2000)
    time = np.arange(2000) / 250e6
    damped = natural * math.sqrt(1 - damping ** 2)
    expected = 200e-12 * np.exp(-damping * natural * time) * (
        np.cos(damped * time) - damping / math.sqrt(1 - damping ** 2) * np.sin(damped * time))
    print(f"largest difference {np.max(np.abs(errors - expected)) * 1e12:.3f} ps")
    assert errors[0] == pytest.approx(200e-12)
    assert np.max(np.abs(errors - expected)) < 2e-12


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
