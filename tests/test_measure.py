"""Known-answer tests of the project's own measurements."""

import math

import numpy as np
import pytest

from benches import measure
from benches.measure import MeasureError


def square(period, duty, cycles, delay=0.0, points=400, low=0.0, high=0.7):
    time = np.linspace(0.0, period * cycles, points * cycles + 1)
    phase = ((time - delay) / period) % 1.0
    return time, np.where(phase < duty, high, low)


# crossings and frequency

def test_crossings_of_a_sine_land_on_the_known_times():
    period = 1 / 4.75e9
    time = np.linspace(0, 10 * period, 20001)
    value = 0.35 + 0.3 * np.sin(2 * np.pi * time / period)
    rises = measure.crossings(time, value, 0.35, "rise")
    falls = measure.crossings(time, value, 0.35, "fall")
    assert rises[1] - rises[0] == pytest.approx(period, rel=1e-4)
    assert rises[0] == pytest.approx(period, abs=1e-15)
    assert falls[0] == pytest.approx(period / 2, abs=1e-15)


def test_frequency_of_a_4p75_ghz_clock():
    time, value = square(1 / 4.75e9, 0.5, 40)
    edges = measure.crossings(time, value, 0.35)
    assert measure.frequency(edges) == pytest.approx(4.75e9, rel=1e-3)


@pytest.mark.parametrize("edge", ["up", "", None])
def test_crossings_refuse_an_unknown_edge(edge):
    time, value = square(1e-9, 0.5, 3)
    with pytest.raises(MeasureError):
        measure.crossings(time, value, 0.35, edge)


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0, 1.0], [0.0, 0.7, 0.0]),
    ([0.0, 2.0, 1.0], [0.0, 0.7, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 0.0]),
    ([0.0, 1.0], [0.0, 0.7, 0.0]),
    ([0.0], [0.0]),
])
def test_crossings_refuse_a_garbled_waveform(time, value):
    with pytest.raises(MeasureError):
        measure.crossings(time, value, 0.35)


def test_frequency_needs_two_edges():
    with pytest.raises(MeasureError):
        measure.frequency([1e-9])


# duty cycle

def test_duty_cycle_of_a_30_percent_clock_is_not_read_as_70():
    time, value = square(1e-9, 0.3, 10, delay=0.1e-9)
    rises = measure.crossings(time, value, 0.35, "rise")
    falls = measure.crossings(time, value, 0.35, "fall")
    assert measure.duty_cycle(rises, falls) == pytest.approx(30.0, abs=0.2)
    assert measure.duty_cycle(falls, rises) == pytest.approx(70.0, abs=0.2)


def test_duty_cycle_refuses_a_period_without_a_falling_edge():
    with pytest.raises(MeasureError):
        measure.duty_cycle([0.0, 1.0, 2.0], [0.5])


# phase error and lock

def test_phase_error_sign_follows_the_lagging_clock():
    reference = np.arange(10) * 4e-9
    lagging = reference + 200e-12
    leading = reference - 200e-12
    assert measure.phase_errors(reference, lagging) == pytest.approx(np.full(10, 200e-12))
    assert measure.phase_errors(reference, leading) == pytest.approx(np.full(10, -200e-12))


def test_phase_error_pairs_each_edge_with_the_nearest_feedback_edge():
    reference = np.arange(5) * 4e-9
    feedback = np.concatenate(([-3.9e-9], reference + 50e-12, [20e-9]))
    assert measure.phase_errors(reference, feedback) == pytest.approx(np.full(5, 50e-12))


def test_phase_error_refuses_a_missing_feedback_edge():
    reference = np.arange(5) * 4e-9
    feedback = reference[:3] + 10e-12
    with pytest.raises(MeasureError):
        measure.phase_errors(reference, feedback)
    with pytest.raises(MeasureError):
        measure.phase_errors(reference, [])


def test_lock_error_takes_only_the_last_cycles_and_the_largest_of_them():
    reference = np.arange(40) * 4e-9
    error = np.full(40, 5e-12)
    error[:20] = 300e-12
    error[25] = -30e-12
    error[33] = 20e-12
    assert measure.lock_error(reference, reference + error) == pytest.approx(30e-12)
    error[25], error[33] = 20e-12, -30e-12
    assert measure.lock_error(reference, reference + error) == pytest.approx(30e-12)


def test_lock_error_needs_twenty_reference_edges():
    reference = np.arange(19) * 4e-9
    with pytest.raises(MeasureError):
        measure.lock_error(reference, reference)


# band overlap

def test_band_overlap_of_known_bands():
    bands = [(4.0, 4.4), (4.2, 4.62)]
    assert measure.band_overlap(bands) == pytest.approx(50.0)


def test_band_overlap_picks_the_worst_pair_in_either_order():
    good, poor = (4.2, 4.6), (4.5, 4.9)
    first = measure.band_overlap([(4.0, 4.4), good, poor])
    assert first == pytest.approx(25.0)
    second = measure.band_overlap([(4.0, 4.4), (4.35, 4.75), (4.45, 4.85)])
    assert second == pytest.approx(12.5)
    assert measure.band_overlap([(4.45, 4.85), (4.35, 4.75), (4.0, 4.4)]) == pytest.approx(12.5)


def test_band_overlap_counts_a_dead_band_as_a_whole_gap():
    assert measure.band_overlap([(4.0, 4.4), None, (4.3, 4.7)]) == pytest.approx(-100.0)
    assert measure.band_overlap([(4.0, 4.4), (4.2, 4.6), None]) == pytest.approx(-100.0)


def test_band_overlap_reports_a_gap_as_negative():
    assert measure.band_overlap([(4.0, 4.2), (4.3, 4.5)]) == pytest.approx(-50.0)


@pytest.mark.parametrize("bands", [[(4.0, 4.4)], [(4.0, 4.4), (4.5, math.nan)], [(4.0, 4.4), (4.6, 4.5)], [(4.0, 4.4), (-1.0, 4.5)]])
def test_band_overlap_refuses_garbled_bands(bands):
    with pytest.raises(MeasureError):
        measure.band_overlap(bands)


# search reach of the end bands

def test_search_reach_of_known_bands():
    # bottom band 2 % below 4.00 GHz with a 4 % step: it reaches by 2 % + 2 %
    middle = [3.92, 3.92 * 1.04, 4.9, 4.9 * 1.04]
    bottom, top = measure.search_reach(middle, 4.00, 4.75)
    assert bottom == pytest.approx(100 * (math.log(4.00 / 3.92) + math.log(1.04) / 2))
    assert top == pytest.approx(100 * (math.log(4.9 * 1.04 / 4.75) + math.log(1.04) / 2))


def test_search_reach_is_negative_for_a_short_band_set():
    middle = [4.30, 4.40, 4.50, 4.60]
    bottom, top = measure.search_reach(middle, 4.00, 4.75)
    assert bottom < 0 and top < 0
    assert bottom == pytest.approx(100 * (math.log(4.00 / 4.30) + math.log(4.40 / 4.30) / 2))


@pytest.mark.parametrize("middle", [[4.0], [4.0, math.nan, 4.8], [4.2, 4.1, 4.8], [4.0, 4.2, 4.8, 4.7], [0.0, 4.2, 4.8]])
def test_search_reach_refuses_garbled_bands(middle):
    with pytest.raises(MeasureError):
        measure.search_reach(middle, 4.00, 4.75)


# tank from the susceptance

def test_tank_of_a_known_parallel_lc():
    capacitance, inductance = 20e-15, 60e-9
    frequency = np.linspace(1e9, 20e9, 4001)
    omega = 2 * np.pi * frequency
    susceptance = omega * capacitance - 1 / (omega * inductance)
    resonance = 1 / (2 * np.pi * np.sqrt(inductance * capacitance))
    found_c, found_l = measure.tank_from_susceptance(frequency, susceptance, resonance)
    assert found_c == pytest.approx(capacitance, rel=1e-3)
    assert found_l == pytest.approx(inductance, rel=1e-3)


def test_tank_refuses_a_capacitor_alone_and_a_short_sweep():
    frequency = np.linspace(1e9, 20e9, 401)
    with pytest.raises(MeasureError):
        measure.tank_from_susceptance(frequency, -2 * np.pi * frequency * 20e-15, 5e9)
    with pytest.raises(MeasureError):
        measure.tank_from_susceptance(frequency, 2 * np.pi * frequency * 20e-15, 18e9)
    with pytest.raises(MeasureError):
        measure.tank_from_susceptance(frequency[::-1], 2 * np.pi * frequency * 20e-15, 5e9)


# start from the conductance at resonance

def tank_impedance(frequency, conductance, capacitance=20e-15, inductance=60e-9):
    omega = 2 * np.pi * np.asarray(frequency)
    return 1 / (conductance + 1j * omega * capacitance + 1 / (1j * omega * inductance))


def test_resonance_conductance_of_a_known_tank():
    frequency = np.geomspace(1.5e9, 12e9, 200)
    resonance, conductance = measure.resonance_conductance(frequency, tank_impedance(frequency, -0.4e-3))
    assert resonance == pytest.approx(1 / (2 * np.pi * np.sqrt(60e-9 * 20e-15)), rel=1e-3)
    assert conductance == pytest.approx(-0.4e-3, rel=1e-6)
    assert measure.resonance_conductance(frequency, tank_impedance(frequency, 0.4e-3))[1] == pytest.approx(0.4e-3, rel=1e-6)


def test_resonance_conductance_is_nan_without_a_resonance():
    frequency = np.geomspace(1.5e9, 12e9, 200)
    resonance, conductance = measure.resonance_conductance(frequency, tank_impedance(frequency, -0.4e-3, inductance=1e-6))
    assert math.isnan(resonance) and math.isnan(conductance)


@pytest.mark.parametrize("frequency, impedance", [
    ([1e9, 2e9, 3e9], [1 + 1j, 2 + 1j]),
    ([1e9, 3e9, 2e9], [1 + 1j, 2 + 1j, 3 - 1j]),
    ([1e9, 2e9, 3e9], [1 + 1j, complex(math.nan, 0), 3 - 1j]),
    ([1e9, 2e9, 3e9], [1 + 1j, 0, 3 - 1j]),
])
def test_resonance_conductance_refuses_garbled_sweeps(frequency, impedance):
    with pytest.raises(MeasureError):
        measure.resonance_conductance(frequency, impedance)


def test_dead_bands_counts_a_band_dead_with_any_seed():
    conductances = [[-0.5e-3, -0.4e-3, -0.6e-3],
                    [-0.5e-3, 0.1e-3, -0.6e-3],
                    [-0.2e-3, -0.1e-3, -0.3e-3],
                    [math.nan, -0.4e-3, -0.6e-3]]
    assert measure.dead_bands(conductances) == [1, 3]
    assert measure.dead_bands(np.asarray(conductances)[:, ::-1]) == [1, 3]
    assert measure.dead_bands(np.asarray(conductances)[::-1]) == [0, 2]


def test_dead_bands_takes_zero_as_dead():
    assert measure.dead_bands([[-1e-3, 0.0], [-1e-3, -2e-3]]) == [0]


@pytest.mark.parametrize("conductances", [[-1e-3, -2e-3], [[-1e-3, math.inf]], np.zeros((0, 8))])
def test_dead_bands_refuses_garbled_tables(conductances):
    with pytest.raises(MeasureError):
        measure.dead_bands(conductances)


# oscillation check

def test_a_steady_swing_with_a_clock_is_oscillating():
    assert measure.oscillating(4.5e9, 0.100, 0.098, 0.02)


@pytest.mark.parametrize("frequency, first, second", [
    (4.5e9, 0.100, 0.080),    # decaying by 20% within the window
    (4.5e9, 0.015, 0.015),    # steady but below the minimum
    (math.nan, 0.100, 0.100), # no clean clock
])
def test_a_dying_small_or_clockless_window_is_not_oscillating(frequency, first, second):
    assert not measure.oscillating(frequency, first, second, 0.02)


def test_a_growing_swing_is_oscillating_but_not_the_same_swing_falling():
    assert measure.oscillating(4.5e9, 0.050, 0.080, 0.02)
    assert not measure.oscillating(4.5e9, 0.080, 0.050, 0.02)


@pytest.mark.parametrize("first, second, minimum", [(-0.1, 0.1, 0.02), (0.1, math.nan, 0.02), (0.1, 0.1, math.inf)])
def test_oscillating_refuses_garbled_swings(first, second, minimum):
    with pytest.raises(MeasureError):
        measure.oscillating(4.5e9, first, second, minimum)


# slope ratio and gain

CONTROLS = [0.15, 0.25, 0.35, 0.45, 0.55]


def test_slope_ratio_of_a_known_curve():
    # slopes 1.0, 2.0, 1.5 and 1.25 GHz/V
    frequencies = np.cumsum([4.0, 0.10, 0.20, 0.15, 0.125]) * 1e9
    assert measure.slope_ratio(CONTROLS, frequencies) == pytest.approx(2.0)


def test_slope_ratio_does_not_depend_on_where_the_steep_part_lies():
    rising = np.cumsum([4.0, 0.10, 0.12, 0.14, 0.16]) * 1e9
    falling = np.cumsum([4.0, 0.16, 0.14, 0.12, 0.10]) * 1e9
    assert measure.slope_ratio(CONTROLS, rising) == pytest.approx(1.6)
    assert measure.slope_ratio(CONTROLS, falling) == pytest.approx(1.6)


@pytest.mark.parametrize("controls, frequencies", [
    (CONTROLS, [4.0, 4.1, 4.05, 4.2, 4.3]),          # falls in one segment
    (CONTROLS, [4.0, 4.1, math.nan, 4.2, 4.3]),      # a dead step
    ([0.15, 0.35, 0.25, 0.45, 0.55], [4.0, 4.1, 4.2, 4.3, 4.4]),
    (CONTROLS[:2], [4.0, 4.1]),
    (CONTROLS, [4.0, 4.1, 4.2]),
])
def test_slope_ratio_refuses_a_garbled_curve(controls, frequencies):
    with pytest.raises(MeasureError):
        measure.slope_ratio(controls, np.asarray(frequencies) * 1e9)


def test_gain_over_frequency_of_a_straight_curve():
    # 2 GHz/V through 4 GHz at vmid gives 0.5 per volt
    frequencies = [4.0e9 + 2.0e9 * (control - 0.35) for control in CONTROLS]
    assert measure.gain_over_frequency(CONTROLS, frequencies, 0.35) == pytest.approx(0.5)


def test_gain_over_frequency_takes_the_geometric_mean_of_the_slopes():
    # slopes 1, 4, 1, 4 GHz/V have a geometric mean of 2 GHz/V; 5 GHz at vmid
    frequencies = np.array([4.6, 4.7, 5.1, 5.2, 5.6]) * 1e9
    assert measure.gain_over_frequency(CONTROLS, frequencies, 0.35) == pytest.approx(2.0e9 / 5.1e9)


def test_gain_over_frequency_needs_vmid_among_the_steps():
    with pytest.raises(MeasureError):
        measure.gain_over_frequency(CONTROLS, [4.0e9, 4.1e9, 4.2e9, 4.3e9, 4.4e9], 0.3325)


# band order

def test_order_errors_of_a_rising_set_is_zero():
    assert measure.order_errors(np.linspace(3.3e9, 5.8e9, 16)) == 0


def test_order_errors_counts_every_falling_pair():
    assert measure.order_errors(np.linspace(5.8e9, 3.3e9, 16)) == 15
    assert measure.order_errors([3.0e9, 3.2e9, 3.1e9, 3.4e9]) == 1
    assert measure.order_errors([3.0e9, 3.0e9, 3.1e9]) == 1


def test_order_errors_counts_the_pairs_of_a_missing_resonance():
    assert measure.order_errors([3.0e9, math.nan, 3.2e9, 3.3e9]) == 2


@pytest.mark.parametrize("values", [[3.0e9], [], [3.0e9, -1.0, 3.2e9]])
def test_order_errors_refuses_garbled_input(values):
    with pytest.raises(MeasureError):
        measure.order_errors(values)


# band pick and hold margin

def test_pick_is_nearest_on_a_log_scale():
    # 3.9 GHz is nearer 3.0 GHz on a linear scale but nearer 5.0 GHz on a log scale
    assert measure.pick([3.0e9, 5.0e9], 3.9e9) == 1
    assert measure.pick([3.0e9, 5.0e9], 3.8e9) == 0


def test_pick_interval_spans_half_of_each_neighbouring_step():
    middle = [4.0e9, 4.0e9 * math.exp(0.04), 4.0e9 * math.exp(0.10)]
    low, high = measure.pick_interval(middle, 1)
    assert low == pytest.approx(middle[1] * math.exp(-0.02))
    assert high == pytest.approx(middle[1] * math.exp(0.03))


def test_pick_interval_of_an_end_band_holds_a_target_beyond_the_set():
    middle = [4.0e9, 4.0e9 * math.exp(0.04)]
    assert measure.pick_interval(middle, 0) == pytest.approx((4.0e9 * math.exp(-0.02), 4.0e9 * math.exp(0.02)))
    low, _ = measure.pick_interval(middle, 0, [3.8e9])
    assert low == pytest.approx(3.8e9)


@pytest.mark.parametrize("middle", [[4.0e9], [4.0e9, math.nan], [4.1e9, 4.0e9], [0.0, 4.0e9]])
def test_pick_refuses_a_garbled_band_set(middle):
    with pytest.raises(MeasureError):
        measure.pick_interval(middle, 0)


def hold_case(shift):
    """Two bands 4% apart and 20% wide, and a copy moved up by shift at the hot extreme."""
    middle = np.array([4.0e9, 4.0e9 * math.exp(0.04)])
    cold = {"middle": middle, "low": middle * math.exp(-0.10), "high": middle * math.exp(0.10)}
    hot = {key: value * math.exp(shift) for key, value in cold.items()}
    return cold, hot


def test_hold_margin_of_a_known_drift():
    # the band picked cold for 4.00 GHz may hold a target 2% below its vmid frequency; hot, its
    # bottom moves from 10% to 4% below that frequency, which leaves 2%
    cold, hot = hold_case(0.06)
    middle = {"cold": cold["middle"], "hot": hot["middle"]}
    low = {"cold": cold["low"], "hot": hot["low"]}
    high = {"cold": cold["high"], "hot": hot["high"]}
    margin, found = measure.hold_margin(middle, low, high, [4.0e9])
    assert margin == pytest.approx(2.0)
    assert {(band, chosen) for band, chosen, _, _ in found} == {(0, "cold"), (0, "hot")}


def test_hold_margin_is_the_same_whichever_extreme_comes_first():
    cold, hot = hold_case(0.09)
    forward = measure.hold_margin({"cold": cold["middle"], "hot": hot["middle"]}, {"cold": cold["low"], "hot": hot["low"]},
                                  {"cold": cold["high"], "hot": hot["high"]}, [4.0e9, 4.1e9])
    backward = measure.hold_margin({"hot": hot["middle"], "cold": cold["middle"]}, {"hot": hot["low"], "cold": cold["low"]},
                                   {"hot": hot["high"], "cold": cold["high"]}, [4.1e9, 4.0e9])
    assert forward[0] == pytest.approx(backward[0])
    assert forward[0] == pytest.approx(-1.0)


def test_hold_margin_refuses_a_missing_range():
    cold, hot = hold_case(0.0)
    low = {"cold": cold["low"], "hot": np.array([math.nan, math.nan])}
    with pytest.raises(MeasureError):
        measure.hold_margin({"cold": cold["middle"], "hot": hot["middle"]}, low, {"cold": cold["high"], "hot": hot["high"]}, [4.0e9])
    with pytest.raises(MeasureError):
        measure.hold_margin({"cold": cold["middle"]}, {"cold": cold["low"]}, {"cold": cold["high"]}, [])


# power

def test_average_power_of_a_known_current():
    time = np.linspace(0, 100e-9, 1001)
    current = np.full_like(time, 10e-3)
    assert measure.average_power(time, current, 0.7, 20e-9, 80e-9) == pytest.approx(7e-3)


def test_average_power_keeps_to_its_window():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where(time < 50e-9, 20e-3, 10e-3)
    assert measure.average_power(time, current, 0.7, 60e-9, 100e-9) == pytest.approx(7e-3, rel=1e-6)
    assert measure.average_power(time, current, 0.7, 0, 40e-9) == pytest.approx(14e-3, rel=1e-6)


@pytest.mark.parametrize("start, stop", [(80e-9, 20e-9), (-1e-9, 20e-9), (20e-9, 200e-9)])
def test_average_power_refuses_a_bad_window(start, stop):
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(MeasureError):
        measure.average_power(time, np.ones_like(time), 0.7, start, stop)


# tables

def test_read_table_of_a_wrdata_file(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" 0 1 0 5\n 1e-9 2 1e-9 6\n 2e-9 3 2e-9 7\n")
    table = measure.read_table(path, ["a", "b"])
    assert table["time"] == pytest.approx([0, 1e-9, 2e-9])
    assert table["b"] == pytest.approx([5, 6, 7])


def test_read_table_keeps_the_later_sample_of_a_repeated_time(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" 0 1\n 1e-9 2\n 1e-9 3\n 2e-9 4\n")
    table = measure.read_table(path, ["a"])
    assert table["time"] == pytest.approx([0, 1e-9, 2e-9])
    assert table["a"] == pytest.approx([1, 3, 4])


@pytest.mark.parametrize("text", ["", "0 1 0\n1 2 1\n", "0 1 0 5\n1e-9 x 1e-9 6\n", "0 1 0 5\n1e-9 2 2e-9 6\n",
                                  "0 1 0 5\n2e-9 2 2e-9 6\n1e-9 3 1e-9 7\n"])
def test_read_table_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_table(path, ["a", "b"])


def test_read_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "absent.txt", ["a"])


def test_settled_swing_both_ways():
    print("a swing still growing or falling by more than 10 % is not settled")
    assert measure.settled(0.100, 0.105)
    assert measure.settled(0.100, 0.095)
    assert not measure.settled(0.058, 0.087)
    assert not measure.settled(0.087, 0.058)
    assert not measure.settled(0.0, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.settled(float("nan"), 0.1)
    with pytest.raises(measure.MeasureError):
        measure.settled(0.1, -0.1)
