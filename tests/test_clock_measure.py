"""Output clock measurements on waveforms with known answers."""

import numpy as np
import pytest

from benches import clock_measure
from benches.measure import MeasureError

VDD = 0.7
PERIOD = 200e-12
EDGE = 10e-12
STEP = 0.5e-12


def trapezoid(pulses, stop, low=0.0, high=VDD):
    """A waveform of linear edges between low and high, high over each (start, width) of pulses."""
    time = np.arange(0.0, stop, STEP)
    value = np.full_like(time, low)
    for start, width in pulses:
        rise = np.clip((time - start) / EDGE + 0.5, 0, 1)
        fall = np.clip((time - start - width) / EDGE + 0.5, 0, 1)
        value += (high - low) * (rise - fall)
    return time, value


def clock(duty, cycles=10, start=50e-12):
    return [(start + index * PERIOD, duty * PERIOD) for index in range(cycles)]


def test_edges_and_duty_of_a_clean_clock():
    print("clean clock at 40% duty")
    time, value = trapezoid(clock(0.4), 10 * PERIOD + 100e-12)
    rises, falls, partial = clock_measure.swings(time, value, VDD)
    assert rises.size == 10 and falls.size == 10 and partial.size == 0
    assert rises[0] == pytest.approx(50e-12, abs=0.2e-12)
    assert falls[0] == pytest.approx(130e-12, abs=0.2e-12)
    assert clock_measure.window_duty(rises, falls, 0, 2e-9) == pytest.approx(40.0, abs=0.05)
    assert clock_measure.narrower_half_period(time, value, VDD) == pytest.approx(80e-12, abs=0.2e-12)


def test_swapped_edges_give_the_complement_duty():
    time, value = trapezoid(clock(0.4), 10 * PERIOD + 100e-12)
    rises, falls, _ = clock_measure.swings(time, value, VDD)
    assert clock_measure.window_duty(falls, rises, 0, 2e-9) == pytest.approx(60.0, abs=0.05)


def test_a_clean_gated_clock_has_no_runt():
    print("clock gated off for three cycles, whole pulses only")
    pulses = [pulse for index, pulse in enumerate(clock(0.5, 12)) if index not in (4, 5, 6)]
    time, value = trapezoid(pulses, 12 * PERIOD + 100e-12)
    half = 100e-12
    assert clock_measure.runt_pulses(time, value, VDD, half, 0, 12 * PERIOD) == 0


@pytest.mark.parametrize("pulse, count", [((900e-12, 30e-12), 1), ((900e-12, 90e-12), 0), ((900e-12, 70e-12), 1)])
def test_a_narrow_high_pulse_is_a_runt(pulse, count):
    print(f"gated clock with an extra pulse of {pulse[1] * 1e12:.0f} ps")
    pulses = [item for index, item in enumerate(clock(0.5, 12)) if index not in (4, 5, 6)] + [pulse]
    time, value = trapezoid(pulses, 12 * PERIOD + 100e-12)
    assert clock_measure.runt_pulses(time, value, VDD, 100e-12, 0, 12 * PERIOD) == count


def test_a_narrow_low_pulse_is_a_runt():
    print("two pulses 20 ps apart")
    time, value = trapezoid([(100e-12, 100e-12), (220e-12, 100e-12), (600e-12, 100e-12)], 900e-12)
    assert clock_measure.runt_pulses(time, value, VDD, 100e-12, 0, 900e-12) == 1


def test_a_partial_swing_is_a_runt_and_its_level_matters():
    print("bumps to 40% and to 10% of the supply in a low stretch")
    time, value = trapezoid([(100e-12, 100e-12), (600e-12, 100e-12)], 900e-12)
    bump = np.clip(1 - np.abs(time - 400e-12) / 15e-12, 0, 1)
    assert clock_measure.runt_pulses(time, value + 0.4 * VDD * bump, VDD, 100e-12, 0, 900e-12) == 1
    assert clock_measure.runt_pulses(time, value + 0.1 * VDD * bump, VDD, 100e-12, 0, 900e-12) == 0
    dip = np.clip(1 - np.abs(time - 650e-12) / 10e-12, 0, 1)
    assert clock_measure.runt_pulses(time, value - 0.4 * VDD * dip, VDD, 100e-12, 0, 900e-12) == 1


def test_seen_duty_follows_the_clock_and_its_complement():
    print("rail to rail clock at 30% and its complement")
    time, value = trapezoid(clock(0.3), 10 * PERIOD + 100e-12)
    complement = VDD - value
    rises, _, _ = clock_measure.swings(time, value, VDD)
    assert clock_measure.seen_duty(time, value, complement, VDD, rises, 0, 2e-9) == pytest.approx(30.0, abs=0.05)
    assert clock_measure.seen_duty(time, complement, value, VDD, rises, 0, 2e-9) == pytest.approx(70.0, abs=0.05)


def test_period_mean_of_a_ramp():
    time = np.linspace(0, 1e-9, 101)
    assert clock_measure.period_mean(time, time * 1e9, 0.2e-9, 0.6e-9) == pytest.approx(0.4)


@pytest.mark.parametrize("first, step, expected", [(45.0, 1.0, 5), (40.0, 0.7, 15), (51.0, 1.0, 0), (49.6, 1.3, 0), (43.0, 1.3, 5)])
def test_trim_search_ends_on_the_last_code_below_the_threshold(first, step, expected):
    threshold = 50.5
    code, tried = clock_measure.trim_search(lambda trial: first + step * trial > threshold)
    print(f"duty {first} + {step} a code ends on {code} after {tried}")
    assert code == expected
    assert tried[0] == 8 and len(tried) == 4


def test_trim_search_rounds_with_a_half_step_threshold():
    print("crossing of 50% at code 8.7 rounds up, at 8.3 down")
    for crossing, expected in ((8.7, 9), (8.3, 8)):
        code, _ = clock_measure.trim_search(lambda trial: 50 + (trial - crossing) > 50.5)
        assert code == expected


def test_trim_code_from_every_code_matches_the_search():
    print("duty 45% + 1% a code, all codes measured")
    seen = {code: 45.0 + code for code in range(16)}
    assert clock_measure.trim_code(seen, 50.5) == (5, [8, 4, 6, 5], [])


def test_trim_code_settles_unmeasured_trials_by_order():
    print("codes 5 to 8 measured, crossing between 5 and 6")
    seen = {5: 49.9, 6: 51.0, 7: 52.1, 8: 53.0}
    code, tried, missing = clock_measure.trim_code(seen, 50.5)
    assert (code, tried, missing) == (5, [8, 4, 6, 5], [])
    print("same readings, in reverse order")
    assert clock_measure.trim_code(dict(reversed(list(seen.items()))), 50.5) == (5, [8, 4, 6, 5], [])


def test_trim_code_names_the_codes_it_lacks():
    print("codes 7 to 10 all below the threshold")
    assert clock_measure.trim_code({7: 47.0, 8: 48.0, 9: 49.0, 10: 50.0}, 50.5) == (None, [8, 12], [12])
    print("a lone high reading at code 8")
    assert clock_measure.trim_code({8: 52.0}, 50.5) == (None, [8, 4], [4])
    print("final code settled by order but not measured")
    assert clock_measure.trim_code({8: 52.0, 4: 48.0, 6: 51.0, 7: 51.5}, 50.5) == (None, [8, 4, 6, 5], [5])
    assert clock_measure.trim_code({8: 52.0, 3: 48.0, 6: 51.0}, 50.5) == (None, [8, 4], [4])
    assert clock_measure.trim_code({4: 48.0, 6: 51.0, 8: 52.0, 5: 50.0}, 50.5) == (5, [8, 4, 6, 5], [])


def test_trim_code_rejects_garbled_readings():
    with pytest.raises(MeasureError):
        clock_measure.trim_code({16: 50.0}, 50.5)
    with pytest.raises(MeasureError):
        clock_measure.trim_code({8: float("nan")}, 50.5)


def test_worst_duty_in_both_orders():
    first = {11: 50.9, 23: 48.6, 37: 50.2}
    second = dict(reversed(list(first.items())))
    assert clock_measure.worst_duty(first) == (23, 48.6)
    assert clock_measure.worst_duty(second) == (23, 48.6)
    assert clock_measure.worst_duty({1: 51.6, 2: 48.7}) == (1, 51.6)
    assert clock_measure.worst_duty({2: 48.7, 1: 51.6}) == (1, 51.6)


def test_ramp_threshold_removes_the_lag():
    print("comparator at 50.5 with a lag of 0.2 on a ramp")
    time = np.linspace(0, 400e-9, 4001)
    ramp_times = [0, 200e-9, 400e-9]
    ramp_values = [49.0, 52.0, 49.0]
    ramp = np.interp(time, ramp_times, ramp_values)
    delayed = np.interp(time - 6.667e-9, time, ramp)
    decision = np.where(delayed > 50.5, VDD, 0.0)
    threshold, lag = clock_measure.ramp_threshold(time, decision, VDD, ramp_times, ramp_values, (0, 200e-9), (200e-9, 400e-9))
    assert threshold == pytest.approx(50.5, abs=0.01)
    assert lag == pytest.approx(0.1, abs=0.01)


def test_garbled_inputs_fail():
    time, value = trapezoid(clock(0.5), 10 * PERIOD)
    with pytest.raises(MeasureError):
        clock_measure.swings(time[::-1], value, VDD)
    with pytest.raises(MeasureError):
        clock_measure.swings(time, value[:-1], VDD)
    broken = value.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        clock_measure.swings(time, broken, VDD)
    with pytest.raises(MeasureError):
        clock_measure.pulse_widths([1e-9, 2e-9], [3e-9])
    with pytest.raises(MeasureError):
        clock_measure.window_duty([1e-9], [1.5e-9], 0, 2e-9)
    with pytest.raises(MeasureError):
        clock_measure.worst_duty({})
    with pytest.raises(MeasureError):
        clock_measure.worst_duty({11: float("nan")})
    with pytest.raises(MeasureError):
        clock_measure.narrower_half_period(time, np.zeros_like(time), VDD)
    with pytest.raises(MeasureError):
        clock_measure.ramp_threshold(time, np.zeros_like(time), VDD, [0, 1e-9], [49, 52], (0, 1e-9), (1e-9, 2e-9))
    with pytest.raises(MeasureError):
        clock_measure.period_mean(time, value, 0, 1)


def test_closed_swings_count_each_pulse_once():
    print("three pulses after a closed start")
    time, value = trapezoid(clock(0.5, cycles=3, start=500e-12), 1.2e-9)
    assert clock_measure.closed_swings(time, value, VDD, 0.0, 400e-12) == 3
    assert clock_measure.closed_swings(time, value, VDD, 0.0, 600e-12) == 3
    assert clock_measure.closed_swings(time, value, VDD, 650e-12, 700e-12) == 2


def test_closed_swings_count_a_held_level_once():
    print("clk_out held high while the clock stands, then two more pulses")
    time, value = trapezoid([(-100e-12, 600e-12), (700e-12, 100e-12), (900e-12, 100e-12)], 1.2e-9)
    assert clock_measure.closed_swings(time, value, VDD, 0.0, 400e-12) == 3
    print("the same level released before the clock runs is not counted")
    assert clock_measure.closed_swings(time, value, VDD, 0.0, 650e-12) == 2


def test_closed_swings_follow_the_low_level():
    print("a swing to 25% of the supply counts, one to 15% does not")
    high, low = trapezoid([(300e-12, 100e-12)], 600e-12, high=0.25 * VDD), trapezoid([(300e-12, 100e-12)], 600e-12, high=0.15 * VDD)
    assert clock_measure.closed_swings(*high, VDD, 0.0, 100e-12) == 1
    assert clock_measure.closed_swings(*low, VDD, 0.0, 100e-12) == 0


def test_closed_swings_reject_bad_spans_and_data():
    time, value = trapezoid([(300e-12, 100e-12)], 600e-12)
    for since, running in ((200e-12, 100e-12), (0.0, 700e-12), (-1e-12, 100e-12)):
        with pytest.raises(MeasureError):
            clock_measure.closed_swings(time, value, VDD, since, running)
    with pytest.raises(MeasureError):
        clock_measure.closed_swings(time, value[:-1], VDD, 0.0, 100e-12)
    garbled = value.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        clock_measure.closed_swings(time, garbled, VDD, 0.0, 100e-12)
    with pytest.raises(MeasureError):
        clock_measure.closed_swings(time, value, 0.0, 0.0, 100e-12)


def test_early_pulses_before_the_third_clock_edge():
    print("clock edges every 200 ps; the gate passes from the third edge, the second or the first")
    clock_rises = np.arange(5) * PERIOD + 50e-12
    delay = 15e-12
    assert clock_measure.early_pulses(clock_rises, clock_rises[2:] + delay) == 0
    assert clock_measure.early_pulses(clock_rises, clock_rises[1:] + delay) == 1
    assert clock_measure.early_pulses(clock_rises, clock_rises + delay) == 2
    assert clock_measure.early_pulses(clock_rises, clock_rises + delay, held_edges=1) == 1
    print("a rise while the clock still stands is early")
    assert clock_measure.early_pulses(clock_rises, [0.0]) == 1


def test_early_pulses_reject_short_or_garbled_clocks():
    with pytest.raises(MeasureError):
        clock_measure.early_pulses([50e-12, 250e-12], [])
    with pytest.raises(MeasureError):
        clock_measure.early_pulses([50e-12, np.nan, 450e-12], [])
    with pytest.raises(MeasureError):
        clock_measure.early_pulses([50e-12, 250e-12, 450e-12], [np.inf])
