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


# drift margin

def test_drift_margin_of_a_known_band():
    # 10 % of room each side, 2 % half step, drift from -3 % to +4 %: 8 % - 7 % = 1 %
    low, centre, high = 4.75 / math.exp(0.10), 4.75, 4.75 * math.exp(0.10)
    margin = measure.drift_margin(low, centre, high, 0.02, [-0.03, 0.04, 0.01])
    assert margin == pytest.approx(0.01)


def test_drift_margin_takes_the_tighter_side_in_either_order():
    centre = 4.75
    tight_low = measure.drift_margin(centre / math.exp(0.05), centre, centre * math.exp(0.12), 0.0, [0.01])
    tight_high = measure.drift_margin(centre / math.exp(0.12), centre, centre * math.exp(0.05), 0.0, [0.01])
    assert tight_low == pytest.approx(0.04) and tight_high == pytest.approx(0.04)


def test_drift_margin_counts_the_spread_not_the_mean():
    band = (4.75 / math.exp(0.1), 4.75, 4.75 * math.exp(0.1))
    assert measure.drift_margin(*band, 0.0, [0.05, 0.06]) == pytest.approx(0.04)
    assert measure.drift_margin(*band, 0.0, [-0.05, 0.05]) == pytest.approx(0.0)


@pytest.mark.parametrize("band, drifts", [((4.8, 4.7, 4.9), [0.0]), ((4.6, 4.7, 4.9), []), ((4.6, 4.7, 4.9), [math.nan]),
                                          ((0.0, 4.7, 4.9), [0.0])])
def test_drift_margin_refuses_garbled_input(band, drifts):
    with pytest.raises(MeasureError):
        measure.drift_margin(*band, 0.01, drifts)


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
