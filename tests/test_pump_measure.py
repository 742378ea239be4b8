"""Known-answer tests of the pump, spur and divider measurements."""

import math

import numpy as np
import pytest

from benches import pump_measure
from benches.measure import MeasureError

REFERENCE = 250e6
PERIOD = 1 / REFERENCE


def frequency_modulated_edges(carrier, deviation, reference, periods, phase=0.3):
    """Rising edges of a clock whose frequency swings by deviation (peak) at the reference rate."""
    time = np.linspace(0, periods / reference, int(periods * carrier / reference) * 400 + 1)
    cycles = carrier * time - deviation / (2 * np.pi * reference) * np.cos(2 * np.pi * reference * time + phase)
    whole = np.arange(math.ceil(cycles[0]), math.floor(cycles[-1]) + 1)
    return np.interp(whole, cycles, time)


# worst cases

def test_largest_magnitude_keeps_the_sign_in_both_orders():
    assert pump_measure.largest_magnitude([3.0, -7.5, 5.0]) == -7.5
    assert pump_measure.largest_magnitude([5.0, -7.5, 3.0][::-1]) == -7.5
    assert pump_measure.largest_magnitude([-2.0, 9.0]) == 9.0
    assert pump_measure.largest_magnitude([9.0, -2.0]) == 9.0


@pytest.mark.parametrize("values", [[], [1.0, math.nan]])
def test_largest_magnitude_refuses_empty_or_garbled_input(values):
    with pytest.raises(MeasureError):
        pump_measure.largest_magnitude(values)


# spread over the seeds

SEEDS = (11, 23, 37, 41, 53, 67, 79, 97)


def test_seed_spread_of_known_values_in_both_orders():
    # 1 to 8 ps: mean 4.5, sample variance 42/7 = 6; the population's would be 5.25
    values = dict(zip(SEEDS, [1e-12 * value for value in range(1, 9)]))
    for seeds in (SEEDS, SEEDS[::-1]):
        mean, sigma, low, high = pump_measure.seed_spread(values, seeds)
        assert mean == pytest.approx(4.5e-12, rel=1e-12)
        assert sigma == pytest.approx(math.sqrt(6) * 1e-12, rel=1e-12)
        assert low == pytest.approx((4.5 - 3 * math.sqrt(6)) * 1e-12, rel=1e-12)
        assert high == pytest.approx((4.5 + 3 * math.sqrt(6)) * 1e-12, rel=1e-12)


def test_seed_spread_keeps_the_sign():
    values = dict(zip(SEEDS, [-9e-12, -7e-12, -8e-12, -6e-12, -9e-12, -7e-12, -8e-12, -10e-12]))
    mean, sigma, low, high = pump_measure.seed_spread(values, SEEDS)
    print(f"mean {mean * 1e12:.3f} ps, sigma {sigma * 1e12:.3f} ps")
    assert mean == pytest.approx(-8e-12, rel=1e-12)
    assert sigma == pytest.approx(math.sqrt(12 / 7) * 1e-12, rel=1e-12)
    assert low < mean < high < 0


@pytest.mark.parametrize("values", [dict(zip(SEEDS[:-1], [1e-12] * 7)),
                                    dict(zip(SEEDS, [1e-12] * 7 + [math.nan])),
                                    dict(zip(SEEDS, [1e-12] * 7 + ["garbled"])),
                                    dict(zip(SEEDS + (5,), [1e-12] * 9))])
def test_seed_spread_refuses_a_missing_or_garbled_seed(values):
    with pytest.raises(MeasureError):
        pump_measure.seed_spread(values, SEEDS)


def test_seed_spread_needs_two_seeds():
    with pytest.raises(MeasureError):
        pump_measure.seed_spread({11: 1e-12}, [11])


# charge per cycle and static phase

def test_cycle_charges_of_a_staircase():
    time = np.linspace(0, 5 * PERIOD, 5001)
    charge = 1e-15 * np.floor(time / PERIOD) + 0.2e-15
    samples = PERIOD / 2 + PERIOD * np.arange(4)
    assert pump_measure.cycle_charges(time, charge, samples) == pytest.approx([1e-15] * 3, rel=1e-9)


def test_cycle_charges_refuse_samples_outside_the_run():
    time = np.linspace(0, PERIOD, 11)
    with pytest.raises(MeasureError):
        pump_measure.cycle_charges(time, np.zeros(11), [0.5 * PERIOD, 2 * PERIOD])


def test_edge_offsets_of_one_and_of_several_edges():
    print("a single reference edge gives its offset, a late feedback edge a positive one")
    feedback = np.array([1e-9 - 10e-12, 1e-9 + PERIOD + 7e-12, 1e-9 + 2 * PERIOD + 3e-12])
    assert pump_measure.edge_offsets([1e-9], feedback, PERIOD) == pytest.approx([-10e-12], rel=1e-9)
    assert pump_measure.edge_offsets([1e-9 + PERIOD], feedback, PERIOD) == pytest.approx([7e-12], rel=1e-9)
    found = pump_measure.edge_offsets(1e-9 + PERIOD * np.arange(3), feedback, PERIOD)
    assert found == pytest.approx([-10e-12, 7e-12, 3e-12], rel=1e-9)


@pytest.mark.parametrize("reference, feedback, period", [
    ([], [1e-9], PERIOD),
    ([1e-9], [], PERIOD),
    ([1e-9], [1e-9 + 0.6 * PERIOD], PERIOD),
    ([1e-9, 0.5e-9], [1e-9], PERIOD),
    ([float("nan")], [1e-9], PERIOD),
    ([1e-9], [1e-9], 0.0),
])
def test_edge_offsets_refuse_a_missing_or_garbled_edge(reference, feedback, period):
    print("a missing, far or garbled edge and a zero period fail")
    with pytest.raises(MeasureError):
        pump_measure.edge_offsets(reference, feedback, period)


def test_static_phase_of_a_pump_with_weak_dn():
    # 65 uA pump; DN 10 % weak over a 30 ps reset pulse leaves 0.195 fC of UP a cycle,
    # which the loop cancels with the feedback edge 3 ps early
    icp = 65e-6
    offsets = np.array([-10e-12, 10e-12])
    charges = icp * offsets + 0.1 * icp * 30e-12
    assert pump_measure.static_phase(offsets, charges) == pytest.approx(-3e-12, rel=1e-9)
    assert pump_measure.static_phase(offsets[::-1], charges[::-1]) == pytest.approx(-3e-12, rel=1e-9)


def test_static_phase_refuses_a_falling_charge():
    # UP and DN swapped: a later feedback edge gives less charge
    with pytest.raises(MeasureError):
        pump_measure.static_phase([-10e-12, 10e-12], [1e-15, -1e-15])


@pytest.mark.parametrize("offsets, charges", [
    ([10e-12, 10e-12], [1e-15, 2e-15]),
    ([10e-12], [1e-15]),
    ([-10e-12, 10e-12], [1e-15]),
    ([-10e-12, 10e-12], [math.nan, 1e-15]),
])
def test_static_phase_refuses_garbled_input(offsets, charges):
    with pytest.raises(MeasureError):
        pump_measure.static_phase(offsets, charges)


def _expanding_pump(offsets, zero=-2e-12, icp=38e-6, excess=0.6, reach=8e-12):
    """A pump whose gain is icp far from the zero and (1 + excess) icp at it, fading over reach."""
    shifted = np.asarray(offsets) - zero
    return icp * shifted + excess * icp * reach * np.tanh(shifted / reach)


def test_lock_gain_of_a_straight_pump_in_both_orders():
    offsets = np.array([-10, -5, -2, 2, 5, 10]) * 1e-12
    charges = 38e-6 * (offsets - 1.5e-12)
    for order in (slice(None), slice(None, None, -1)):
        zero, slope = pump_measure.lock_gain(offsets[order], charges[order], 8e-12)
        assert zero == pytest.approx(1.5e-12, rel=1e-9)
        assert slope == pytest.approx(38e-6, rel=1e-9)


def test_lock_gain_reads_the_gain_at_the_zero_and_not_far_from_it():
    print("a pump 1.6 times steeper at its zero than far out gives about 1.5 times the far gain near the zero")
    offsets = np.array([-40, -10, -6, -3, 0, 3, 6, 10, 40, 100]) * 1e-12
    charges = _expanding_pump(offsets)
    zero, slope = pump_measure.lock_gain(offsets, charges, 6e-12)
    assert zero == pytest.approx(-2e-12, abs=0.05e-12)
    assert 1.4 < slope / 38e-6 < 1.6
    far = (charges[-1] - charges[-2]) / (offsets[-1] - offsets[-2])
    assert far == pytest.approx(38e-6, rel=0.02)


def test_lock_gain_refuses_swapped_inputs():
    offsets = np.array([-10, -5, 0, 5, 10]) * 1e-12
    with pytest.raises(MeasureError):
        pump_measure.lock_gain(offsets, -38e-6 * offsets, 8e-12)


@pytest.mark.parametrize("offsets, charges, span", [
    ([-10e-12, 0.0, 10e-12], [1e-15, 2e-15, 3e-15], 8e-12),
    ([-10e-12, 0.0, 10e-12], [-3e-15, -2e-15, -1e-15], 8e-12),
    ([-10e-12, -5e-12, 5e-12, 10e-12], [-1e-15, 1e-15, -1e-15, 1e-15], 8e-12),
    ([-10e-12, 0.0, 10e-12], [-1e-15, 0.1e-15, 1e-15], 5e-12),
    ([-10e-12, 0.0, 0.0, 10e-12], [-1e-15, 0.0, 0.1e-15, 1e-15], 20e-12),
    ([-10e-12, 0.0, 10e-12], [-1e-15, math.nan, 1e-15], 20e-12),
    ([-10e-12, 0.0, 10e-12], [-1e-15, 1e-15], 20e-12),
    ([-10e-12, 0.0, 10e-12], [-1e-15, 0.1e-15, 1e-15], 0.0),
])
def test_lock_gain_refuses_missing_or_garbled_input(offsets, charges, span):
    with pytest.raises(MeasureError):
        pump_measure.lock_gain(offsets, charges, span)


# reference spur from vctrl

def test_fundamental_of_a_sine_on_a_ramp():
    time = np.linspace(0, 6 * PERIOD, 6001)
    value = 0.35 + 1e4 * time + 2e-3 * np.sin(2 * np.pi * REFERENCE * time)
    amplitude = pump_measure.fundamental(time, value, REFERENCE, PERIOD, 4)
    assert abs(amplitude) == pytest.approx(2e-3, rel=1e-3)


def test_spur_of_a_known_ripple():
    # 1 mV at 250 MHz on a 2 GHz/V oscillator: index 0.008, sideband 0.004, -47.96 dBc
    time = np.linspace(0, 5 * PERIOD, 5001)
    vctrl = 0.35 + 1e-3 * np.cos(2 * np.pi * REFERENCE * time)
    spur = pump_measure.reference_spur(time, vctrl, 2e9, REFERENCE, 0.0, 4)
    assert spur == pytest.approx(20 * math.log10(0.004), abs=0.02)
    double = pump_measure.reference_spur(time, 0.35 + 2 * (vctrl - 0.35), 2e9, REFERENCE, 0.0, 4)
    assert double - spur == pytest.approx(6.02, abs=0.02)


def test_spur_ignores_the_second_harmonic():
    time = np.linspace(0, 5 * PERIOD, 5001)
    vctrl = 0.35 + 1e-3 * np.cos(2 * np.pi * REFERENCE * time) + 5e-3 * np.cos(4 * np.pi * REFERENCE * time)
    spur = pump_measure.reference_spur(time, vctrl, 2e9, REFERENCE, 0.0, 4)
    assert spur == pytest.approx(20 * math.log10(0.004), abs=0.02)


@pytest.mark.parametrize("gain, amplitude", [(0.0, 1e-3), (-1e9, 1e-3), (1e9, 0.0), (1e9, math.nan)])
def test_spur_refuses_a_bad_gain_or_amplitude(gain, amplitude):
    with pytest.raises(MeasureError):
        pump_measure.spur_dbc(amplitude, gain, REFERENCE)


def test_spur_refuses_a_window_outside_the_run():
    time = np.linspace(0, 2 * PERIOD, 2001)
    with pytest.raises(MeasureError):
        pump_measure.reference_spur(time, np.zeros(2001), 2e9, REFERENCE, PERIOD, 4)


# reference spur from clock edges

def test_spur_from_edges_matches_the_spur_from_vctrl():
    # the same 1 mV ripple on a 2 GHz/V oscillator at 4.75 GHz, seen in its edges
    edges = frequency_modulated_edges(4.75e9, 2e9 * 1e-3, REFERENCE, 8)
    spur = pump_measure.spur_from_edges(edges, REFERENCE)
    assert spur == pytest.approx(20 * math.log10(0.004), abs=0.05)


def test_spur_from_edges_grows_6_db_for_twice_the_deviation():
    first = pump_measure.spur_from_edges(frequency_modulated_edges(4.75e9, 2e6, REFERENCE, 8), REFERENCE)
    second = pump_measure.spur_from_edges(frequency_modulated_edges(4.75e9, 4e6, REFERENCE, 8), REFERENCE)
    assert second - first == pytest.approx(6.02, abs=0.05)


def test_spur_from_edges_of_a_divided_clock():
    # the feedback clock at 250 MHz has one edge a reference period and cannot show it
    edges = frequency_modulated_edges(4.75e9, 2e6, REFERENCE, 8)[::19]
    with pytest.raises(MeasureError):
        pump_measure.spur_from_edges(edges, REFERENCE)


@pytest.mark.parametrize("edges", [[1e-9, 2e-9], [1e-9, 3e-9, 2e-9, 4e-9], [1e-9, math.nan, 3e-9]])
def test_spur_from_edges_refuses_garbled_edges(edges):
    with pytest.raises(MeasureError):
        pump_measure.spur_from_edges(edges, REFERENCE)


# reset pulse

def test_pulse_overlaps_of_the_reset_pulse():
    # UP from 1.000 ns, DN 12 ps later, both cleared 30 ps after DN rose
    up_rises = [1.000e-9, 5.000e-9]
    dn_rises = [1.012e-9, 5.012e-9]
    falls = [1.042e-9, 5.042e-9]
    found = pump_measure.pulse_overlaps(up_rises, falls, dn_rises, falls)
    assert found == pytest.approx([30e-12, 30e-12], rel=1e-6)
    assert pump_measure.pulse_overlaps(dn_rises, falls, up_rises, falls) == pytest.approx(found)


def test_pulse_overlaps_with_rises_and_falls_swapped():
    # a swapped edge pairs each fall with the next rise, a whole cycle away
    with pytest.raises(MeasureError):
        pump_measure.pulse_overlaps([1.042e-9], [1.000e-9], [1.042e-9], [1.012e-9])


def test_pulse_overlaps_need_a_shared_time():
    with pytest.raises(MeasureError):
        pump_measure.pulse_overlaps([1e-9], [1.03e-9], [2e-9], [2.03e-9])


# tuning gain

def test_slopes_of_a_bent_tuning_curve():
    controls = np.array([0.15, 0.25, 0.35, 0.45, 0.55])
    frequencies = 4.0e9 + 2e9 * (controls - 0.15) - 1e9 * (controls - 0.15) ** 2
    found = pump_measure.slopes(controls, frequencies, [0.35])
    assert found[0] == pytest.approx(2e9 - 2e9 * 0.2, rel=1e-9)
    doubled = pump_measure.slopes(controls, 2 * frequencies, [0.35])
    assert doubled[0] == pytest.approx(2 * found[0])


def test_slopes_refuse_a_falling_curve_or_a_level_outside():
    controls = np.array([0.15, 0.35, 0.55])
    with pytest.raises(MeasureError):
        pump_measure.slopes(controls, [4.4e9, 4.2e9, 4.0e9], [0.35])
    with pytest.raises(MeasureError):
        pump_measure.slopes(controls, [4.0e9, 4.2e9, 4.4e9], [0.6])


# divider ratio

def test_division_ratios_of_a_divide_by_19():
    clock = np.arange(200) / 4.75e9
    output = clock[5::19][:8] + 30e-12
    assert list(pump_measure.division_ratios(clock, output)) == [19] * 7


def test_division_ratios_count_rising_edges_only():
    # both edges of the clock would count twice as many
    clock = np.arange(200) / 4.75e9
    output = clock[5::17][:8] + 30e-12
    both = np.sort(np.concatenate([clock, clock + 0.5 / 4.75e9]))
    assert list(pump_measure.division_ratios(clock, output)) == [17] * 7
    assert list(pump_measure.division_ratios(both, output)) == [34] * 7


@pytest.mark.parametrize("clock, output", [
    ([], [1e-9, 2e-9]),
    (np.arange(10) * 1e-10, [0.5e-9]),
    (np.arange(10) * 1e-10, [0.5e-9, 2e-9]),
    (np.arange(10) * 1e-10, [0.5e-9, 0.4e-9]),
])
def test_division_ratios_refuse_missing_or_garbled_edges(clock, output):
    with pytest.raises(MeasureError):
        pump_measure.division_ratios(clock, output)


# modulus control glitches

def test_extra_crossings_find_a_dip_through_the_threshold():
    time = np.linspace(0, 4e-9, 4001)
    mc = np.where((time > 1e-9) & (time < 3e-9), 0.7, 0.0)
    dip = (time > 1.5e-9) & (time < 1.6e-9)
    assert pump_measure.extra_crossings(time, np.where(dip, 0.45, mc), 0.32, [0.5e-9, 3.5e-9], 2) == 0
    assert pump_measure.extra_crossings(time, np.where(dip, 0.25, mc), 0.32, [0.5e-9, 3.5e-9], 2) == 2
    assert pump_measure.extra_crossings(time, np.where(dip, 0.25, mc), 0.20, [0.5e-9, 3.5e-9], 2) == 0


def test_extra_crossings_count_a_stuck_signal():
    time = np.linspace(0, 4e-9, 401)
    assert pump_measure.extra_crossings(time, np.zeros(401), 0.32, [0.5e-9, 2e-9, 3.5e-9], 2) == 4


def test_extra_crossings_refuse_windows_outside_the_run():
    time = np.linspace(0, 4e-9, 401)
    with pytest.raises(MeasureError):
        pump_measure.extra_crossings(time, np.zeros(401), 0.32, [0.5e-9, 5e-9], 2)


# switch swing

def test_smallest_swing_of_a_pulse_and_its_complement():
    time = np.linspace(0, 8e-9, 8001)
    bump = np.exp(-((time % 4e-9 - 1e-9) / 20e-12) ** 2)
    heights = np.where(time < 4e-9, 0.65, 0.70)
    boundaries = [0.5e-9, 4.5e-9, 7.5e-9]
    up = heights * bump
    assert pump_measure.smallest_swing(time, up, boundaries, 0.0, 0.7) == pytest.approx(0.65 / 0.7, rel=1e-3)
    assert pump_measure.smallest_swing(time, 0.7 - up, boundaries, 0.0, 0.7) == pytest.approx(0.65 / 0.7, rel=1e-3)
    later = np.where(time < 4e-9, 0.70, 0.65) * bump
    assert pump_measure.smallest_swing(time, later, boundaries, 0.0, 0.7) == pytest.approx(0.65 / 0.7, rel=1e-3)


def test_smallest_swing_refuses_windows_outside_the_run():
    time = np.linspace(0, 4e-9, 401)
    with pytest.raises(MeasureError):
        pump_measure.smallest_swing(time, np.zeros(401), [0.5e-9, 5e-9], 0.0, 0.7)


def test_lowest_while_high_finds_the_dip_and_not_the_edges():
    time = np.linspace(0, 4e-9, 4001)
    mc = np.clip((time - 1e-9) / 20e-12, 0, 1) * 0.7 - np.clip((time - 3e-9) / 20e-12, 0, 1) * 0.7
    dip = 0.25 * np.exp(-((time - 1.5e-9) / 15e-12) ** 2)
    assert pump_measure.lowest_while_high(time, mc - dip, 0.33, 0.63) == pytest.approx(0.45, abs=2e-3)
    assert 0.63 <= pump_measure.lowest_while_high(time, mc, 0.33, 0.63) <= 0.7
    assert math.isnan(pump_measure.lowest_while_high(time, 0.5 * mc, 0.33, 0.63))


def test_lowest_while_high_needs_the_settled_level_above_the_threshold():
    time = np.linspace(0, 4e-9, 401)
    with pytest.raises(MeasureError):
        pump_measure.lowest_while_high(time, np.zeros(401), 0.5, 0.3)


def test_farthest_from_the_target_in_both_orders():
    assert pump_measure.farthest_from([19, 19, 18, 19], 19) == 18
    assert pump_measure.farthest_from([19, 18, 19, 19][::-1], 19) == 18
    assert pump_measure.farthest_from([17, 20], 19) == 17
    assert pump_measure.farthest_from([20, 17], 19) == 17


def test_farthest_from_refuses_no_values():
    with pytest.raises(MeasureError):
        pump_measure.farthest_from([], 19)
