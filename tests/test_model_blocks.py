"""Block parameter measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import buffer, model_blocks  # noqa: E402
from benches.measure import MeasureError  # noqa: E402

VDD = 0.7


def square(time, period, high, delay=0.0, edge=5e-12):
    """Rail to rail clock with straight edges, rising at delay plus whole periods, high for high seconds."""
    phase = np.mod(time - delay, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - high) / edge, 0, 1)
    return VDD * (rising - falling)


def test_edge_delays_read_each_edge_on_its_own():
    print("output 12 ps behind on rising edges, 31 ps on falling")
    time = np.arange(0, 5e-9, 0.5e-12)
    clock = square(time, 200e-12, 100e-12)
    out = square(time, 200e-12, 119e-12, delay=12e-12)
    rise, fall = model_blocks.edge_delays(time, clock, out, VDD, 0.5e-9)
    assert rise == pytest.approx(12e-12, abs=0.5e-12)
    assert fall == pytest.approx(31e-12, abs=0.5e-12)


def test_edge_delays_fail_on_an_output_that_does_not_follow():
    time = np.arange(0, 5e-9, 0.5e-12)
    clock = square(time, 200e-12, 100e-12)
    with pytest.raises(MeasureError):
        model_blocks.edge_delays(time, clock, square(time, 200e-12, 100e-12, delay=90e-12), VDD, 0.5e-9)
    with pytest.raises(MeasureError):
        model_blocks.edge_delays(time, clock, np.zeros_like(time), VDD, 0.5e-9)


def ramp_trace(slope, lag, threshold=50.5, clip=0.2):
    """A detector ramp as the buffer bench drives it, and a preamplifier difference that follows it late."""
    ramp_times = [0.0, 10e-9, 55e-9, 100e-9]
    ramp_values = [50.0, 49.2, 51.8, 49.2]
    time = np.arange(0, 100e-9, 10e-12)
    duty = np.interp(time - lag, ramp_times, ramp_values)
    difference = np.clip(slope * (duty - threshold), -clip, clip)
    return time, difference, ramp_times, ramp_values, (10e-9, 55e-9), (55e-9, 100e-9)


def test_preamp_slope_removes_the_filter_lag():
    print("98 mV a percent, read 8 ns late")
    assert model_blocks.preamp_slope(*ramp_trace(0.098, 8e-9)) == pytest.approx(0.098, rel=0.02)
    assert model_blocks.preamp_slope(*ramp_trace(0.196, 3e-9)) == pytest.approx(0.196, rel=0.02)


def test_preamp_slope_reads_within_the_range_both_ramps_cover():
    print("20 ns late, so the ramp down ends before the difference comes back to its start")
    time, difference, ramp_times, ramp_values, up, down = ramp_trace(0.098, 20e-9, clip=1.0)
    assert difference[-1] > difference[np.searchsorted(time, up[0])]
    assert model_blocks.preamp_slope(time, difference, ramp_times, ramp_values, up, down) == pytest.approx(0.098, rel=0.03)


def test_preamp_slope_fails_on_a_falling_or_flat_difference():
    time, difference, *rest = ramp_trace(0.098, 8e-9)
    with pytest.raises(MeasureError):
        model_blocks.preamp_slope(time, -difference, *rest)
    with pytest.raises(MeasureError):
        model_blocks.preamp_slope(time, np.zeros_like(time), *rest)


def test_stored_difference_is_plus_less_minus():
    time = np.array([0.0, 1e-9, 2e-9])
    table = {"time": time, "preamp_plus": np.full(3, 0.56), "plus": np.full(3, 0.25),
             "preamp_minus": np.full(3, 0.46), "minus": np.full(3, 0.26)}
    assert model_blocks.stored_difference(table, 1.5e-9) == pytest.approx(0.11)


def test_raw_offsets_add_the_stored_change_over_the_slope():
    # a seed that stores 98 mV more than the nominal detector sits 1 % lower without its own storage
    raw = model_blocks.raw_offsets({1: 0.05, 2: -0.02}, {1: 0.098, 2: -0.049}, 0.0, 0.098)
    assert raw[1] == pytest.approx(0.05 - 1.0)
    assert raw[2] == pytest.approx(-0.02 + 0.5)


@pytest.mark.parametrize("arguments", [({1: 0.1}, {2: 0.0}, 0.0, 0.1), ({1: 0.1}, {1: 0.0}, 0.0, 0.0),
                                       ({}, {}, 0.0, 0.1), ({1: 0.1}, {1: 0.0}, 0.0, float("nan"))])
def test_raw_offsets_fail_on_missing_or_garbled_input(arguments):
    with pytest.raises(MeasureError):
        model_blocks.raw_offsets(*arguments)


def test_signed_worst_keeps_the_sign_in_either_order():
    assert model_blocks.signed_worst({11: 0.05, 23: -0.09}) == (-0.09, 23)
    assert model_blocks.signed_worst({23: -0.09, 11: 0.05}) == (-0.09, 23)
    assert model_blocks.signed_worst({11: 0.12, 23: -0.09}) == (0.12, 11)
    assert model_blocks.signed_worst({23: -0.09, 11: 0.12}) == (0.12, 11)


@pytest.mark.parametrize("values", [{}, {11: 0.1, 23: float("nan")}])
def test_signed_worst_fails_on_an_empty_or_garbled_set(values):
    with pytest.raises(MeasureError):
        model_blocks.signed_worst(values)


def test_decision_levels_take_a_quarter_of_the_smallest_step():
    seen = [47.0 + 0.8 * code for code in range(16)]
    seen[9] += 0.2
    # steps of 0.8 % except 1.0 and 0.6 % around code 9
    assert model_blocks.decision_levels(seen, 50.5) == (pytest.approx(50.35), pytest.approx(50.65))
    assert model_blocks.decision_levels(seen, 49.0) == (pytest.approx(48.85), pytest.approx(49.15))


@pytest.mark.parametrize("seen", [[47.0, 48.0, 49.0], [51.0, 52.0], [50.0], [49.0, float("nan"), 51.0],
                                  [49.0, 48.5, 51.0]])
def test_decision_levels_fail_when_the_trim_misses_the_threshold_or_is_garbled(seen):
    with pytest.raises(MeasureError):
        model_blocks.decision_levels(seen, 50.5)


def test_settle_time_of_an_exponential():
    print("tau 10 ns, settled within 1 % after 46 ns")
    time = np.arange(0, 200e-9, 50e-12)
    stored = 0.02 + 0.09 * (1 - np.exp(-np.clip(time - 1e-9, 0, None) / 10e-9))
    found = model_blocks.settle_time(time, stored, 1e-9, 199e-9)
    assert found == pytest.approx(10e-9 * np.log(100), abs=0.2e-9)
    # a falling trace settles in the same time
    assert model_blocks.settle_time(time, -stored, 1e-9, 199e-9) == pytest.approx(found)


def test_settle_time_fails_on_a_flat_trace_or_a_span_outside_it():
    time = np.arange(0, 100e-9, 50e-12)
    with pytest.raises(MeasureError):
        model_blocks.settle_time(time, np.full_like(time, 0.1), 1e-9, 90e-9)
    with pytest.raises(MeasureError):
        model_blocks.settle_time(time, time * 1e6, 1e-9, 150e-9)


def decision_trace(rise_delay, fall_delay):
    time = np.arange(0, 200e-9, 50e-12)
    decision = np.where((time > 75e-9 + rise_delay) & (time < 135e-9 + fall_delay), VDD, 0.0)
    return time, decision


EVENTS = [("rise", 75e-9), ("fall", 135e-9)]


def test_decision_delays_keep_rise_and_fall_apart():
    rise, fall = model_blocks.decision_delays(*decision_trace(12e-9, 31e-9), VDD, EVENTS, 60e-9)
    assert rise == pytest.approx(12e-9, abs=0.1e-9)
    assert fall == pytest.approx(31e-9, abs=0.1e-9)
    rise, fall = model_blocks.decision_delays(*decision_trace(31e-9, 12e-9), VDD, EVENTS, 60e-9)
    assert rise == pytest.approx(31e-9, abs=0.1e-9)
    assert fall == pytest.approx(12e-9, abs=0.1e-9)


def test_decision_delays_time_a_fall_out_of_the_zero_phase():
    time, decision = decision_trace(12e-9, 31e-9)
    decision[time < 20e-9] = VDD
    delays = model_blocks.decision_delays(time, decision, VDD, EVENTS + [("fall", 5e-9)], 60e-9)
    assert delays == pytest.approx([12e-9, 31e-9, 15e-9], abs=0.1e-9)


def test_decision_delays_fail_without_one_edge_in_each_span():
    time, decision = decision_trace(12e-9, 31e-9)
    with pytest.raises(MeasureError):
        model_blocks.decision_delays(time, np.zeros_like(time), VDD, EVENTS, 60e-9)
    chatter = decision.copy()
    chatter[(time > 95e-9) & (time < 96e-9)] = 0.0
    with pytest.raises(MeasureError):
        model_blocks.decision_delays(time, chatter, VDD, EVENTS, 60e-9)


def start_trace(start, stop=30e-9, settled=210e-12):
    """A clock that comes up at start with long periods that shrink to the settled one."""
    rises, period, time = [], 2 * settled, start
    while time < stop:
        rises.append(time)
        time += period
        period = max(settled, period * 0.8)
    rises = np.array(rises)
    samples = np.arange(0, stop, 1e-12)
    index = np.searchsorted(rises, samples, side="right") - 1
    phase = samples - rises[np.clip(index, 0, None)]
    widths = np.diff(np.append(rises, rises[-1] + settled))
    clock = np.where((index >= 0) & (phase < widths[np.clip(index, 0, None)] / 2), VDD, 0.0)
    return samples, clock, rises


def test_start_time_is_the_first_edge_of_the_steady_clock():
    samples, clock, rises = start_trace(8e-9)
    periods = np.diff(rises)
    first = np.nonzero(np.abs(periods - 210e-12) > 0.02 * 210e-12)[0][-1] + 1
    found = model_blocks.start_time(samples, clock, VDD, 1e-9)
    print(f"steady from {found * 1e9:.3f} ns after enable")
    assert found == pytest.approx(rises[first] - 1e-9, abs=2e-12)
    assert model_blocks.start_time(*start_trace(16e-9)[:2], VDD, 1e-9) > found + 7e-9


def test_start_time_fails_on_a_late_or_missing_clock():
    samples, clock, _ = start_trace(28.5e-9)
    with pytest.raises(MeasureError):
        model_blocks.start_time(samples, clock, VDD, 1e-9)
    with pytest.raises(MeasureError):
        model_blocks.start_time(samples, np.zeros_like(samples), VDD, 1e-9)


def test_counts_right_skips_the_first_period():
    clock = np.arange(200) * 100e-12
    # the power-up period is short; the next three hold 19 edges each
    feedback = clock[[5, 24, 43, 62]]
    assert model_blocks.counts_right(clock, feedback, 19) == (True, [19, 19])
    assert model_blocks.counts_right(clock, feedback, 18) == (False, [19, 19])


def test_counts_right_fails_on_a_miscount_or_too_few_periods():
    clock = np.arange(200) * 100e-12
    assert model_blocks.counts_right(clock, clock[[5, 24, 42, 61]], 19) == (False, [18, 19])
    assert model_blocks.counts_right(clock, clock[[5, 24, 43, 61]], 19) == (False, [19, 18])
    assert model_blocks.counts_right(clock, clock[[5, 24, 43]], 19) == (False, [])
    assert model_blocks.counts_right(clock, [], 19) == (False, [])


def test_replace_once_needs_exactly_one_copy():
    assert model_blocks.replace_once("xbias high icp_ref", "high", "enable") == "xbias enable icp_ref"
    with pytest.raises(MeasureError):
        model_blocks.replace_once("xbias low icp_ref", "high", "enable")
    with pytest.raises(MeasureError):
        model_blocks.replace_once("high high", "high", "enable")


def test_seed_kicks_alternate_once_a_spacing():
    points = model_blocks.seed_kicks(1e-9, 3.5e-9)
    amps = [value for _, value in points if value != 0]
    starts = [time for time, value in points[1:] if value == 0][::2]
    print(f"{len(starts)} kicks")
    assert starts == pytest.approx([1e-9, 2e-9, 3e-9])
    assert amps == pytest.approx([200e-9, 200e-9, -200e-9, -200e-9, 200e-9, 200e-9])


def test_the_detector_decks_take_the_buffer_benchs_retries_and_rescue(tmp_path):
    from benches.spicerun import Corner

    corner = Corner("slow", "ss", 0.665, -40, 1.15, 1.15, 1, tmp_path / "h", tmp_path / "n", tmp_path)
    deck = model_blocks.detector_timing_deck(corner, tmp_path / "kit.sp", [], 50.2 / 100, 50.8 / 100)
    print(f"first fallback: {buffer.DETECTOR_RETRIES[0][0]}")
    assert buffer.DETECTOR_RETRIES[0][0] == "a 20 ps step"
    for name, replacements in buffer.DETECTOR_RETRIES:
        assert buffer.replaced(deck, replacements + buffer.comparator_hold(corner.vdd), name) != deck
    held = buffer.replaced(deck, buffer.comparator_hold(corner.vdd), "held")
    assert held.count(".ic v(xdetector.second_stage)=0.665\n.options method=trap") == 1
    assert not hasattr(model_blocks, "detector_retries") and not hasattr(model_blocks, "DETECTOR_RETRIES")



def test_the_start_runs_sparse_first_and_falls_back_to_klu(tmp_path, monkeypatch):
    from benches import spicerun
    from benches.spicerun import Corner

    corner = Corner("typical", "tt", 0.7, 25, 1, 1, 1, tmp_path / "h", tmp_path / "n", tmp_path)
    runs = []

    def fake_run(deck, name, folder):
        runs.append(deck)
        (Path(folder) / f"{name}.log").write_text("timestep too small" if len(runs) == 1 else "")
        if len(runs) == 1:
            raise spicerun.SimulationError("time step collapsed")
        raise MeasureError("stop after the retry")

    monkeypatch.setattr(spicerun, "run", fake_run)
    with pytest.raises(MeasureError, match="stop after the retry"):
        model_blocks.start_and_duty(corner, tmp_path, tmp_path / "kit.sp", 10, 0.34)
    options = [next(line for line in deck.splitlines() if line.startswith(".options")) for deck in runs]
    print(f"attempts: {options}")
    assert options == [".options method=trap rshunt=1e9", ".options method=trap klu rshunt=1e9"]
    assert runs[1].replace(" klu", "", 1) == runs[0]
