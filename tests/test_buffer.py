"""Code choice of the buffer bench's adaptive runs."""

import math
import io
from pathlib import Path

import numpy as np
import pytest

from benches import buffer, clock_measure
from benches.measure import MeasureError

REFERENCE = {code: 42.0 + 1.1 * code for code in range(16)}
THRESHOLD = 50.5


def walk(duty):
    """Codes that next_code asks for, from the neutral code on, for a seed whose seen duty is duty(code)."""
    seen = {8: duty(8)}
    asked = []
    while (code := buffer.next_code(seen, THRESHOLD, REFERENCE)) is not None:
        assert code not in seen and len(asked) < 16
        asked.append(code)
        seen[code] = duty(code)
    return asked, clock_measure.trim_code(seen, THRESHOLD)[0]


def test_a_seed_below_the_reference_goes_up_to_its_crossing():
    print("seed 2% below the reference")
    asked, code = walk(lambda code: REFERENCE[code] - 2.0)
    assert asked == [9, 10] and code == 9


def test_a_seed_above_the_reference_goes_down_to_its_crossing():
    print("seed 2.9% above the reference")
    asked, code = walk(lambda code: REFERENCE[code] + 2.9)
    assert asked == [5, 6] and code == 5


def test_smaller_steps_than_the_reference_still_end_on_the_search_code():
    print("seed with 0.6% steps against the reference's 1.1%")
    asked, code = walk(lambda code: 49.0 + 0.6 * (code - 8))
    assert code == 10 and {10, 11} <= set(asked) and len(asked) <= 4


def test_a_seed_high_at_every_code_ends_on_code_zero():
    asked, code = walk(lambda code: 60.0 + code)
    assert asked == [0] and code == 0


def test_a_settled_search_asks_for_nothing():
    assert buffer.next_code({8: 50.0, 9: 51.0}, THRESHOLD, REFERENCE) is None


@pytest.mark.parametrize("seen", [{8: math.nan}, {16: 50.0}, {8: 50.0, -1: 49.0}])
def test_a_garbled_reading_fails(seen):
    print(f"garbled readings {seen}")
    with pytest.raises(MeasureError):
        buffer.next_code(seen, THRESHOLD, REFERENCE)


def collapsing(tmp_path, failures, message):
    """An attempt that fails failures times with message in its log, then returns its replacements."""
    calls = []

    def attempt(replacements):
        calls.append(replacements)
        if len(calls) <= failures:
            (tmp_path / "run.log").write_text(message)
            raise buffer.spicerun.SimulationError("run failed")
        return replacements
    return attempt, calls


def test_retries_take_the_alternative_after_a_collapse(tmp_path):
    attempt, calls = collapsing(tmp_path, 1, "Error: timestep too small")
    result = buffer.with_retries(attempt, "run", tmp_path, [("sparse", (("klu", "sparse"),))])
    assert result == (("klu", "sparse"),)
    assert calls == [(), (("klu", "sparse"),)]


def test_retries_raise_on_another_failure(tmp_path):
    attempt, calls = collapsing(tmp_path, 1, "Error: singular matrix")
    with pytest.raises(buffer.spicerun.SimulationError):
        buffer.with_retries(attempt, "run", tmp_path, [("sparse", (("klu", "sparse"),))])
    assert len(calls) == 1


def test_retries_raise_when_every_alternative_collapses(tmp_path):
    attempt, calls = collapsing(tmp_path, 2, "timestep too small")
    with pytest.raises(buffer.spicerun.SimulationError):
        buffer.with_retries(attempt, "run", tmp_path, [("sparse", (("klu", "sparse"),))])
    assert len(calls) == 2


NO_OPERATING_POINT = ("Error: Transient op failed, timestep too small\n"
                      "Error: The operating point could not be simulated successfully.")
SPARSE = (("klu", "sparse"),)
RESCUE = (("free", "held"),)


def test_an_operating_point_failure_runs_the_same_step_with_the_rescue(tmp_path):
    print("no operating point on the first try")
    attempt, calls = collapsing(tmp_path, 1, NO_OPERATING_POINT)
    buffer.with_retries(attempt, "run", tmp_path, [("sparse", SPARSE)], RESCUE)
    assert calls == [(), RESCUE]


def test_the_rescue_stays_in_the_later_steps(tmp_path):
    print("no operating point twice, then a run")
    attempt, calls = collapsing(tmp_path, 2, NO_OPERATING_POINT)
    buffer.with_retries(attempt, "run", tmp_path, [("sparse", SPARSE)], RESCUE)
    assert calls == [(), RESCUE, SPARSE + RESCUE]


def test_without_a_rescue_an_operating_point_failure_takes_the_next_step(tmp_path):
    attempt, calls = collapsing(tmp_path, 1, NO_OPERATING_POINT)
    buffer.with_retries(attempt, "run", tmp_path, [("sparse", SPARSE)])
    assert calls == [(), SPARSE]


def test_a_collapse_does_not_bring_in_the_rescue(tmp_path):
    attempt, calls = collapsing(tmp_path, 1, "timestep too small")
    buffer.with_retries(attempt, "run", tmp_path, [("sparse", SPARSE)], RESCUE)
    assert calls == [(), SPARSE]


def test_every_failure_with_the_rescue_still_raises(tmp_path):
    attempt, calls = collapsing(tmp_path, 9, NO_OPERATING_POINT)
    with pytest.raises(buffer.spicerun.SimulationError):
        buffer.with_retries(attempt, "run", tmp_path, [("sparse", SPARSE)], RESCUE)
    assert calls == [(), RESCUE, SPARSE + RESCUE]


def bench_corner(tmp_path):
    return buffer.spicerun.Corner("slow", "ss", 0.665, -40, 1.15, 1.15, 1.0, tmp_path / "header.spice",
                                  tmp_path / "cells.spice", tmp_path)


@pytest.mark.parametrize("kind", ["detector", "path"])
def test_the_rescue_and_the_solver_find_their_place_in_each_deck(tmp_path, kind):
    corner = bench_corner(tmp_path)
    if kind == "detector":
        deck = buffer.detector_deck(corner, tmp_path / "kit.sp", [], False)
    else:
        deck = buffer.full_deck(corner, tmp_path / "kit.sp", 7, 0.33, [8], [0.0])
    text = buffer.replaced(deck, (buffer.SOLVER,) + buffer.comparator_hold(corner.vdd), kind)
    print(f"{kind} deck ends: {text.splitlines()[-4:]}")
    assert text.count(".ic v(xdetector.second_stage)=0.665\n.options method=trap rshunt=") == 1
    assert "klu" not in text


def test_a_replacement_that_finds_nothing_fails():
    with pytest.raises(MeasureError):
        buffer.replaced(".options method=trap klu\n", (("gear", "trap"),), "deck")


def test_each_code_is_read_at_its_own_frequency(tmp_path):
    step = buffer.START + buffer.CODE_TIME
    print(f"clock at 6 GHz to {step * 1e9:.0f} ns, then 4.75 GHz after a vctrl step")
    time = np.arange(0, step + buffer.CODE_TIME, 1e-12)
    phase = np.cumsum(np.where(time < step, 6e9, 4.75e9)) * 1e-12
    clock = 0.7 * (0.5 + 0.5 * np.tanh(20 * np.sin(2 * np.pi * phase)))
    columns = [clock, 0.7 - clock, clock, np.zeros_like(time), np.full_like(time, -1e-4)]
    np.savetxt(tmp_path / "path.txt", np.column_stack([part for column in columns for part in (time, column)]))
    found, _ = buffer.read_codes(tmp_path, 0.7, [8, 9], [step, step + buffer.CODE_TIME], "path")
    assert found[8]["frequency"] == pytest.approx(6e9, rel=1e-3)
    assert found[9]["frequency"] == pytest.approx(4.75e9, rel=1e-3)
    assert found[9]["out"] == pytest.approx(50, abs=0.1)


CONTROLS = [0.25, 0.35, 0.45]
SCAN = [4.5e9, 4.75e9, 5.0e9]       # 2.5 GHz/V, TARGET at 0.35 V


def test_the_correction_takes_the_scan_slope():
    print("path 70 MHz fast at 0.35 V on a 2.5 GHz/V scan")
    assert buffer.corrected_control(0.35, 4.82e9, CONTROLS, SCAN) == pytest.approx(0.322, abs=1e-9)


@pytest.mark.parametrize("frequency, lower", [(4.82e9, True), (4.70e9, False)])
def test_the_correction_moves_vctrl_against_the_error(frequency, lower):
    print(f"path at {frequency / 1e9} GHz")
    moved = buffer.corrected_control(0.35, frequency, CONTROLS, SCAN)
    assert (moved < 0.35) == lower and moved != 0.35


def test_a_second_correction_takes_the_slope_between_the_runs():
    print("runs at 0.30 V, 4.60 GHz and 0.35 V, 4.70 GHz")
    assert buffer.corrected_control(0.35, 4.70e9, CONTROLS, SCAN, (0.30, 4.60e9)) == pytest.approx(0.375, abs=1e-9)
    assert buffer.corrected_control(0.30, 4.60e9, CONTROLS, SCAN, (0.35, 4.70e9)) == pytest.approx(0.375, abs=1e-9)


@pytest.mark.parametrize("previous", [(0.30, 4.80e9), (0.35, 4.60e9), (math.nan, 4.6e9), (0.30,)])
def test_a_run_before_that_gives_no_rising_slope_fails(previous):
    print(f"run before at {previous}")
    with pytest.raises(MeasureError):
        buffer.corrected_control(0.35, 4.70e9, CONTROLS, SCAN, previous)


def test_the_correction_takes_the_segment_around_vctrl():
    print("scan with 2 and 3 GHz/V segments, run at 0.40 V")
    moved = buffer.corrected_control(0.40, 4.90e9, CONTROLS, [4.55e9, 4.75e9, 5.05e9])
    assert moved == pytest.approx(0.40 - 0.15e9 / 3e9, abs=1e-9)


def test_a_seed_off_the_target_starts_again_at_the_corrected_vctrl(monkeypatch):
    print("seed 3 % slow at the preset, with 0.8 times the scan's slope")
    started = []

    def sweep(corner, folder, kit, band, control, alters, name, plan, scan, step, previous, replacements):
        started.append((name, control, previous))
        frequency = 4.6075e9 + 0.8 * 2.5e9 * (control - 0.35)
        moved = buffer.next_control(control, frequency, *scan, step, previous)
        return (None if moved is not None else {8: "readings"}), moved or control, (control, frequency)
    monkeypatch.setattr(buffer, "adaptive_sweep", sweep)
    corner = buffer.spicerun.Corner("fast", "ff", 0.735, -40, 0.85, 0.85, 1.0, None, None, None)
    found, control, checked = buffer.adaptive(corner, None, None, 15, 0.35, [], "seed", buffer.every_code,
                                              (CONTROLS, SCAN))
    names = [name for name, _, _ in started]
    assert found == {8: "readings"} and names == ["seed", "seed_retuned1", "seed_retuned2"]
    assert checked == pytest.approx(4.6075e9 + 0.8 * 2.5e9 * (control - 0.35))
    assert started[1][1] > 0.35 and control == started[-1][1]
    first_correction = (started[1][1], pytest.approx(4.6075e9 + 0.8 * 2.5e9 * (started[1][1] - 0.35)))
    assert started[0][2] is None and started[2][2] == first_correction
    assert abs(4.6075e9 + 0.8 * 2.5e9 * (control - 0.35) - buffer.TARGET) < buffer.FREQUENCY_CLOSE * buffer.TARGET


@pytest.mark.parametrize("frequency", [4.753e9, 4.747e9])
def test_a_run_close_to_the_target_keeps_its_vctrl(frequency):
    assert buffer.next_control(0.35, frequency, CONTROLS, SCAN, 0) is None


def test_a_run_off_the_target_after_the_last_correction_fails():
    print("path still 0.8 % fast after the last correction")
    with pytest.raises(MeasureError):
        buffer.next_control(0.35, 4.788e9, CONTROLS, SCAN, buffer.CORRECTIONS)
    assert buffer.next_control(0.35, 4.768e9, CONTROLS, SCAN, buffer.CORRECTIONS) is None
    assert buffer.next_control(0.35, 4.788e9, CONTROLS, SCAN, 0) == pytest.approx(0.35 - 0.038e9 / 2.5e9)


def test_a_garbled_frequency_is_never_taken_as_close():
    with pytest.raises(MeasureError):
        buffer.next_control(0.35, math.nan, CONTROLS, SCAN, buffer.CORRECTIONS)


@pytest.mark.parametrize("control, frequency, controls, curve", [
    (0.35, math.nan, CONTROLS, SCAN), (0.35, 0.0, CONTROLS, SCAN), (math.nan, 4.8e9, CONTROLS, SCAN),
    (0.35, 4.8e9, [], []), (0.35, 4.8e9, CONTROLS, SCAN[:2]), (0.35, 4.8e9, CONTROLS, [4.5e9, 4.5e9, 5.0e9]),
    (0.35, 4.8e9, [0.45, 0.35, 0.25], SCAN), (0.35, 4.8e9, CONTROLS, [4.5e9, math.nan, 5.0e9]),
    (0.35, 6.0e9, CONTROLS, SCAN), (0.6, 4.8e9, CONTROLS, SCAN)])
def test_a_garbled_correction_input_fails(control, frequency, controls, curve):
    print(f"vctrl {control}, {frequency} Hz, scan {controls} {curve}")
    with pytest.raises(MeasureError):
        buffer.corrected_control(control, frequency, controls, curve)


def test_the_detector_deck_keeps_its_charge_tolerance_and_every_fallback(tmp_path):
    corner = bench_corner(tmp_path)
    deck = buffer.detector_deck(corner, tmp_path / "kit.sp", [], True)
    line, = [text for text in deck.splitlines() if text.startswith("tran ")]
    options, = [text for text in deck.splitlines() if text.startswith(".options ")]
    print(f"detector run: {line}, {options}")
    assert line.split()[1] == "50p" and len(line.split()) == 3 and options.endswith(" chgtol=1e-19")
    for name, replacements in buffer.DETECTOR_RETRIES:
        assert buffer.replaced(deck, replacements, name) != deck


def test_every_path_run_starts_in_the_zero_phase(tmp_path):
    corner = bench_corner(tmp_path)
    deck = buffer.full_deck(corner, tmp_path / "kit.sp", 7, 0.33, [8], [0.0])
    line, = [text for text in deck.splitlines() if text.startswith("vzero ")]
    print(f"det_zero source: {line}")
    assert line == f"vzero zero_bar 0 pwl(0 0 5e-10 0 5.2e-10 {corner.vdd:.6g})"


def test_the_scan_gives_frequency_and_vctrl_on_its_segments_and_beyond():
    curve = [4.5e9, 4.7e9, 5.0e9]
    print("scan with 2 and 3 GHz/V segments")
    for control, frequency in [(0.30, 4.6e9), (0.40, 4.85e9), (0.20, 4.4e9), (0.50, 5.15e9), (0.35, 4.7e9)]:
        assert buffer.scan_frequency(control, CONTROLS, curve) == pytest.approx(frequency, rel=1e-12)
        assert buffer.scan_control(frequency, CONTROLS, curve) == pytest.approx(control, abs=1e-12)


@pytest.mark.parametrize("controls, curve", [([0.25], [4.5e9]), (CONTROLS, [4.5e9, 4.4e9, 5.0e9]),
                                             (CONTROLS, [4.5e9, math.nan, 5.0e9]), ([0.35, 0.25, 0.45], SCAN)])
def test_a_garbled_scan_gives_no_frequency(controls, curve):
    print(f"scan {controls} {curve}")
    with pytest.raises(MeasureError):
        buffer.scan_frequency(0.35, controls, curve)
    with pytest.raises(MeasureError):
        buffer.scan_control(4.75e9, controls, curve)


def test_a_probe_scales_the_scan():
    print("seed oscillator 2 % slow at 0.35 V on a scan of 2 and 3 GHz/V segments")
    curve = [4.5e9, 4.7e9, 5.0e9]
    probe = (0.35, 0.98 * 4.7e9)
    assert buffer.probe_frequency(probe, 0.40, CONTROLS, curve) == pytest.approx(0.98 * 4.85e9, rel=1e-12)
    assert buffer.probe_frequency(probe, 0.30, CONTROLS, curve) == pytest.approx(0.98 * 4.6e9, rel=1e-12)


def test_a_probe_predicts_vctrl_with_the_loading():
    print("seed oscillator 4.60 GHz at 0.35 V on a 2.5 GHz/V scan, path 1 % faster than the deck")
    probe = (0.35, 4.60e9)
    moved = buffer.predicted_control(probe, 0.01, CONTROLS, SCAN)
    share = 4.60e9 / 4.75e9 * 1.01
    assert share * (4.75e9 + 2.5e9 * (moved - 0.35)) == pytest.approx(buffer.TARGET, rel=1e-12)
    assert buffer.predicted_control(probe, 0.0, CONTROLS, SCAN) == pytest.approx(0.35 + 0.15e9 / 0.968421 / 2.5e9,
                                                                                 abs=1e-6)
    assert buffer.predicted_control(probe, 0.01, CONTROLS, SCAN) < buffer.predicted_control(probe, 0.0, CONTROLS, SCAN)


def test_a_probe_above_and_below_the_target_moves_vctrl_each_way():
    slow = buffer.predicted_control((0.35, 4.60e9), 0.0, CONTROLS, SCAN)
    fast = buffer.predicted_control((0.35, 4.90e9), 0.0, CONTROLS, SCAN)
    print(f"slow seed to {slow:.4f} V, fast seed to {fast:.4f} V")
    assert slow > 0.40 and fast < 0.30


@pytest.mark.parametrize("probe, loading", [
    ((0.35, math.nan), 0.0), ((math.nan, 4.6e9), 0.0), ((0.35, 0.0), 0.0), ((0.35, 4.6e9), math.nan),
    ((0.35, 4.6e9), 0.5), ((0.35, 3.0e9), 0.0), ((0.35, 4.2e9), 0.0)])
def test_a_garbled_probe_fails(probe, loading):
    print(f"probe {probe}, loading {loading}")
    with pytest.raises(MeasureError):
        buffer.predicted_control(probe, loading, CONTROLS, SCAN)


def test_the_first_seed_starts_from_a_loading_of_a_few_tenths_below_the_deck():
    print(f"loading guess {100 * buffer.LOADING_GUESS:+.2f} %")
    assert -0.01 < buffer.LOADING_GUESS < 0


def test_a_seed_probe_runs_the_oscillator_deck_with_its_offsets(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(buffer.oscillator, "transient", lambda deck, name, folder: decks.append(deck))
    monkeypatch.setattr(buffer.oscillator, "readings", lambda path, steps, level: [
        buffer.oscillator.Reading(4.7e9 + step.control * 1e9, 0.3, 0.3) for step in steps])
    corner = bench_corner(tmp_path)
    control, frequency = buffer.seed_oscillator(corner, tmp_path, tmp_path / "kit.sp", 10, 0.33,
                                                ["alter @n.xbias.n1[delvtrand] = 0.001"], "probe")
    print(f"probe at {control} V: {frequency}")
    assert control == 0.33 and frequency == pytest.approx(5.03e9)
    assert ".control\nalter @n.xbias.n1[delvtrand] = 0.001\nsave clk_out" in decks[0]
    assert decks[0].count("vcontrol vctrl_source 0 pwl(0 0.33)") == 1


def test_a_seed_probe_without_oscillation_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(buffer.oscillator, "transient", lambda deck, name, folder: None)
    monkeypatch.setattr(buffer.oscillator, "readings", lambda path, steps, level: [
        buffer.oscillator.Reading(math.nan, 0.001, 0.001) for _ in steps])
    with pytest.raises(MeasureError):
        buffer.seed_oscillator(bench_corner(tmp_path), tmp_path, tmp_path / "kit.sp", 10, 0.33, [], "probe")


def test_the_path_takes_50_steps_a_cycle():
    line, = [text for text in buffer.path_control([], 10e-9) if text.startswith("tran ")]
    step = float(line.split()[1].replace("p", "e-12"))
    print(f"path run: {line}, {1 / buffer.TARGET / step:.1f} steps a cycle")
    assert 1 / buffer.TARGET / step >= 50


def test_the_first_seed_runs_every_code_upwards():
    seen, asked = {}, []
    while (code := buffer.every_code(seen)) is not None:
        asked.append(code)
        seen[code] = 42.0 + code
    print(f"codes asked: {asked}")
    assert asked == list(range(16))


def test_a_search_plan_starts_at_the_neutral_code_and_then_follows_next_code():
    plan = buffer.search_plan(THRESHOLD, REFERENCE)
    seen = {8: REFERENCE[8] - 2.0}
    assert plan({}) == buffer.NEUTRAL
    assert plan(seen) == buffer.next_code(seen, THRESHOLD, REFERENCE) == 9


def test_the_path_settles_before_the_first_code_and_the_confirming_decision():
    print(f"ramp bias restored at {buffer.FAST_START * 1e9} ns, first code from {buffer.START * 1e9} ns, "
          f"confirm zero phase to {buffer.CONFIRM_ZERO * 1e9} ns")
    assert buffer.FAST_START < buffer.START and 0 < buffer.FAST_SHARE < 1
    assert buffer.CONFIRM_ZERO >= buffer.START and buffer.CONFIRM_FIRST - buffer.CONFIRM_ZERO == pytest.approx(9e-9)


class Recorder(buffer.Session):
    """A session that records its commands and answers a print with reply."""

    def __init__(self, reply):
        self.name, self.sent, self.reply, self.closed = "path", [], reply, False

    def send(self, lines):
        self.sent += list(lines)
        return self.reply if lines[0].startswith("print ") else ""

    def run_to(self, stop):
        self.sent.append(f"run to {stop:.3g}")

    def close(self):
        self.closed = True


def test_the_fast_start_restores_the_resistor_that_it_read():
    session = Recorder("@r.xout.rramp_bias[resistance] = 1.150000e+05\n")
    session.fast_start()
    print(f"commands: {session.sent}")
    assert session.sent == [f"print {buffer.RAMP_BIAS}", f"alter {buffer.RAMP_BIAS} = 11500",
                            f"run to {buffer.FAST_START:.3g}", f"alter {buffer.RAMP_BIAS} = 115000"]


@pytest.mark.parametrize("reply", ["", "@r.xout.rramp_bias[resistance] = nan\n", "no such vector\n"])
def test_a_fast_start_without_the_resistor_fails(reply):
    session = Recorder(reply)
    with pytest.raises(buffer.spicerun.SimulationError):
        session.fast_start()
    assert session.closed and not any(line.startswith("alter") for line in session.sent)


def confirming(tmp_path, monkeypatch, rise):
    """confirm on a stand-in session whose duty_hi rises at rise, and the commands that it got."""
    sessions = []

    class Stand(Recorder):
        def __init__(self, deck, name, folder, stop):
            super().__init__("@r.xout.rramp_bias[resistance] = 1e5\n")
            self.deck, self.stop = deck, stop
            sessions.append(self)

        def send(self, lines):
            if lines == [buffer.PATH_WRITE]:
                time = np.arange(0, self.stop + 1e-12, 10e-12)
                columns = [np.zeros_like(time)] * 3 + [np.where(time > rise, 0.7, 0.0), np.zeros_like(time)]
                np.savetxt(tmp_path / "path.txt", np.column_stack([part for column in columns for part in (time, column)]))
            return super().send(lines)
    monkeypatch.setattr(buffer, "Session", Stand)
    monkeypatch.setattr(buffer, "full_deck", lambda *args, **keywords: f"deck with zero={keywords['zero']}\n"
                                                                       ".options method=trap klu rshunt=1e9\n")
    corner = bench_corner(tmp_path)
    found = {code: {"seen": 49.8 + 0.9 * (code - 7), "averages": {"clk_average": 0.33, "clkb_average": 0.34}}
             for code in (7, 8)}
    errors = buffer.confirm(corner, tmp_path, None, 10, 0.35, 7, found, 50.5,
                            {"clk_average": 0.98, "clkb_average": 1.0}, [])
    return errors, sessions[-1]


def test_the_confirming_run_ends_the_zero_phase_and_steps_the_code_by_alter(tmp_path, monkeypatch):
    errors, session = confirming(tmp_path, monkeypatch, buffer.CONFIRM_FIRST + 5e-9)
    print(f"commands: {session.sent}")
    assert errors == 0 and session.deck.startswith("deck with zero=None")
    assert "rshunt=1e9 gminsteps=0 srcsteps=1\n" in session.deck
    zero = session.sent.index(f"run to {buffer.CONFIRM_ZERO:.3g}")
    assert session.sent[zero + 1] == "alter vzero = 0.665"
    step = session.sent.index(f"run to {buffer.CONFIRM_FIRST:.3g}")
    assert session.sent[step + 1:step + 5] == ["alter vtrim0 = 0.665", "alter vtrim1 = 0.665", "alter vtrim2 = 0.665",
                                               "alter vtrim3 = 0"]


@pytest.mark.parametrize("rise", [buffer.CONFIRM_ZERO + 2e-9, 1.0])
def test_a_decision_against_the_reading_counts_as_an_error(tmp_path, monkeypatch, rise):
    errors, _ = confirming(tmp_path, monkeypatch, rise)
    print(f"duty_hi rising at {rise:.3g} s: {errors} errors")
    assert errors == 1


class Paused(buffer.Session):
    """A session whose run pauses at reached."""

    def __init__(self, reached):
        self.name, self.folder, self.stop, self.started = "path", Path("."), 10e-9, False
        self.reached, self.sent, self.closed = reached, [], False

    def send(self, lines):
        self.sent += list(lines)
        return f"time[length(time)-1] = {self.reached:.10e}\n" if lines[0].startswith("print ") else ""

    def close(self):
        self.closed = True


def test_a_pause_a_hair_late_is_taken_and_the_last_pause_cleared():
    session = Paused(3.0004e-9)
    session.run_to(3e-9)
    print(f"commands: {session.sent}")
    assert session.sent[:3] == ["delete all", "stop when time >= 3e-09", f"tran {buffer.PATH_STEP} 1e-08"]


@pytest.mark.parametrize("reached", [2.9e-9, 3.6e-8, math.nan])
def test_a_run_that_does_not_pause_at_its_stop_fails(reached):
    print(f"paused at {reached} s for a stop at 3 ns")
    with pytest.raises(buffer.spicerun.SimulationError):
        Paused(reached).run_to(3e-9)


def test_every_path_run_tries_source_stepping_with_each_fallback(tmp_path):
    corner = bench_corner(tmp_path)
    deck = buffer.full_deck(corner, tmp_path / "kit.sp", 7, 0.33, [8], [0.0]) + ".end\n"
    text = buffer.replaced(deck, (buffer.SOLVER,) + buffer.comparator_hold(corner.vdd) + (buffer.PATH_SOURCE_STEPPING,),
                           "path")
    options, = [line for line in text.splitlines() if line.startswith(".options ")]
    print(f"path options: {options}")
    assert options == ".options method=trap rshunt=1e9 gminsteps=0 srcsteps=1"


def test_a_failed_source_stepping_runs_again_with_gmin_stepping():
    calls = []

    def attempt(replacements):
        calls.append(replacements)
        if buffer.PATH_SOURCE_STEPPING in replacements:
            raise buffer.SourceSteppingFailed("path: source stepping failed")
        return "readings"
    assert buffer.stepped(attempt, "path")(buffer.PATH_RETRIES[0][1]) == "readings"
    print(f"attempts: {calls}")
    assert calls == [(buffer.SOLVER, buffer.PATH_SOURCE_STEPPING), (buffer.SOLVER,)]


def test_the_retries_after_a_failed_source_stepping_take_gmin_stepping_at_once(tmp_path):
    calls = []

    def attempt(replacements):
        calls.append(replacements)
        if buffer.PATH_SOURCE_STEPPING in replacements:
            raise buffer.SourceSteppingFailed("path: source stepping failed")
        if len(calls) == 2:
            (tmp_path / "path.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
            raise buffer.spicerun.SimulationError("path: timestep too small")
        return "readings"
    found = buffer.with_retries(buffer.stepped(attempt, "path"), "path", tmp_path, buffer.PATH_RETRIES)
    print(f"attempts: {calls}")
    assert found == "readings" and calls == [(buffer.PATH_SOURCE_STEPPING,), (), (buffer.SOLVER,)]


def test_other_failures_pass_through_the_source_stepping():
    calls = []

    def attempt(replacements):
        calls.append(replacements)
        raise buffer.spicerun.SimulationError("path: timestep too small")
    with pytest.raises(buffer.spicerun.SimulationError) as raised:
        buffer.stepped(attempt, "path")(())
    assert not isinstance(raised.value, buffer.SourceSteppingFailed) and calls == [(buffer.PATH_SOURCE_STEPPING,)]


class Answering(buffer.Session):
    """A session on a stand-in ngspice that answers every command with text."""

    def __init__(self, folder, text):
        self.folder, self.name, self.commands, self.output, self.marks = Path(folder), "path", [], [], 0

        class Process:
            stdin = io.StringIO()
            stdout = iter([*text.splitlines(keepends=True), f"{buffer.spicerun.DONE} 1\n"])

            def poll(self):
                return 0
        self.process = Process()


@pytest.mark.parametrize("text, failure", [
    ("Note: Starting source stepping\nNote: Source stepping completed\n", None),
    ("Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n",
     buffer.SourceSteppingFailed),
    ("doAnalyses: TRAN:  Timestep too small\n", buffer.spicerun.SimulationError)])
def test_a_session_tells_a_failed_source_stepping_from_other_failures(tmp_path, text, failure):
    session = Answering(tmp_path, text)
    print(f"ngspice says: {text!r}")
    if failure is None:
        assert "completed" in session.send(["tran 4p 5e-08"])
        return
    with pytest.raises(failure) as raised:
        session.send(["tran 4p 5e-08"])
    assert isinstance(raised.value, buffer.SourceSteppingFailed) == (failure is buffer.SourceSteppingFailed)
    assert (tmp_path / "path.log").is_file()


def test_each_end_of_the_control_scan_runs_on_its_own(tmp_path, monkeypatch):
    runs = []

    def frequencies(corner, folder, plan, name):
        runs.append((name, plan))
        return np.array([4.02e9 + 0.1e9 * band + 3e9 * (control - 0.35) for band, control in plan])
    monkeypatch.setattr(buffer.oscillator, "frequencies", frequencies)
    corner = bench_corner(tmp_path)
    corner.vdd = 0.7
    band, control, controls, curve = buffer.operating_point(corner, tmp_path)
    print(f"runs: {runs}")
    scans = [plan for name, plan in runs if name.startswith("control_scan")]
    assert band == 7 and scans == [[(7, 0.25)], [(7, 0.45)]]
    assert list(controls) == [0.25, 0.35, 0.45] and control == pytest.approx(0.35 + 0.03e9 / 3e9)
    assert list(curve) == pytest.approx([4.42e9, 4.72e9, 5.02e9])
