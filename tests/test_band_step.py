"""Known-answer tests of the band step bench's measurements."""

import math

import numpy as np
import pytest

from benches import band_step, measure, spicerun
from benches.measure import MeasureError

CHANGE = 100e-9
END = 300e-9
GRID = 1e-12


def edge_train(frequency, stop=END, divide=4):
    """Rising pre_clk edges of an oscillator whose frequency follows frequency(time), divided by divide."""
    time = np.arange(0.0, stop, GRID)
    cycles = np.concatenate(([0.0], np.cumsum(frequency(time[:-1]) * GRID))) / divide
    return np.interp(np.arange(1, math.floor(cycles[-1]) + 1), cycles, time)


def settling(before, final, deviation, tau, ring=0.0):
    """Frequency at before up to CHANGE, then final times (1 + deviation e^(-t/tau) cos(2 pi ring t))."""
    def frequency(time):
        elapsed = np.clip(time - CHANGE, 0.0, None)
        after = final * (1 + deviation * np.exp(-elapsed / tau) * np.cos(2 * np.pi * ring * elapsed))
        return np.where(time < CHANGE, before, after)
    return frequency


def expected_settle(deviation, tau):
    return tau * math.log(abs(deviation) * 1024)


# final frequency and periods

def test_final_frequency_of_a_steady_train():
    rises = edge_train(lambda time: np.full_like(time, 4.4e9))
    assert band_step.final_frequency(rises, 200e-9, 300e-9) == pytest.approx(4.4e9, rel=1e-6)
    _, _, frequencies = band_step.periods(rises)
    assert frequencies == pytest.approx(np.full(frequencies.size, 4.4e9), rel=1e-5)


def test_final_frequency_is_the_oscillator_not_pre_clk():
    rises = edge_train(lambda time: np.full_like(time, 4.0e9), divide=4)
    assert band_step.final_frequency(rises, 0, 100e-9, divide=4) == pytest.approx(4.0e9, rel=1e-6)
    assert band_step.final_frequency(rises, 0, 100e-9, divide=1) == pytest.approx(1.0e9, rel=1e-6)


def test_drift_of_the_final_frequency():
    # 0.01 % a 10 ns, so the last 10 ns lie 0.01 % above the 10 ns before
    rises = edge_train(lambda time: 4.0e9 * (1 + 1e-5 * time / 1e-9))
    final, drift = band_step.final_and_drift(rises, 300e-9, 10e-9)
    assert final == pytest.approx(4.0e9 * (1 + 1e-5 * 295), rel=1e-6)
    assert drift == pytest.approx(1e-4, rel=0.05)
    falling = edge_train(lambda time: 4.0e9 * (1 - 1e-5 * time / 1e-9))
    assert band_step.final_and_drift(falling, 300e-9, 10e-9)[1] == pytest.approx(-1e-4 / (1 - 3e-3), rel=0.05)


# settling after a step

@pytest.mark.parametrize("before, final, deviation", [(4.40e9, 4.00e9, -0.005), (4.00e9, 4.40e9, 0.006),
                                                       (4.22e9, 4.30e9, -0.003), (4.30e9, 4.22e9, 0.004)])
def test_settle_time_and_fit_of_a_known_exponential(before, final, deviation):
    tau = 25e-9
    rises = edge_train(settling(before, final, deviation, tau))
    settle = band_step.settle_time(rises, CHANGE, END, final)
    assert settle == pytest.approx(expected_settle(deviation, tau), abs=1.2e-9)
    fitted_tau, fitted_deviation, residual = band_step.fit_settling(rises, CHANGE, END, final)
    assert fitted_tau == pytest.approx(tau, rel=0.03)
    assert fitted_deviation == pytest.approx(deviation, rel=0.03)
    assert residual < 1e-4


def test_a_doubled_time_constant_doubles_the_readings():
    short = edge_train(settling(4.4e9, 4.0e9, -0.005, 20e-9))
    long = edge_train(settling(4.4e9, 4.0e9, -0.005, 40e-9))
    assert band_step.settle_time(long, CHANGE, END, 4.0e9) / band_step.settle_time(short, CHANGE, END, 4.0e9) == pytest.approx(2, rel=0.05)
    assert band_step.fit_settling(long, CHANGE, END, 4.0e9)[0] / band_step.fit_settling(short, CHANGE, END, 4.0e9)[0] == \
        pytest.approx(2, rel=0.03)


def test_the_sign_of_the_deviation_follows_the_waveform():
    low = band_step.fit_settling(edge_train(settling(4.4e9, 4.0e9, -0.005, 25e-9)), CHANGE, END, 4.0e9)[1]
    high = band_step.fit_settling(edge_train(settling(4.4e9, 4.0e9, 0.005, 25e-9)), CHANGE, END, 4.0e9)[1]
    assert low < 0 < high


def test_a_step_inside_the_band_settles_within_a_period():
    rises = edge_train(settling(4.0e9, 4.002e9, -0.0002, 25e-9))
    assert 0 < band_step.settle_time(rises, CHANGE, END, 4.002e9) < 1.1e-9


def test_ringing_is_judged_on_its_last_entry():
    # a ring at 40 MHz leaves the band again after its first entry
    final, deviation, tau = 4.0e9, -0.01, 25e-9
    rises = edge_train(settling(4.4e9, final, deviation, tau, ring=40e6))
    settle = band_step.settle_time(rises, CHANGE, END, final)
    elapsed = np.arange(0, 200e-9, 0.1e-9)
    envelope = np.abs(deviation * np.exp(-elapsed / tau) * np.cos(2 * np.pi * 40e6 * elapsed))
    last_exit = elapsed[np.nonzero(envelope > 1 / 1024)[0][-1]]
    first_entry = elapsed[np.nonzero(envelope <= 1 / 1024)[0][0]]
    assert first_entry < last_exit - 10e-9
    assert settle == pytest.approx(last_exit, abs=1.5e-9)
    assert band_step.overshoot(rises, CHANGE, END, 4.4e9, final) > 1 / 1024


def test_an_exponential_approach_has_no_overshoot():
    rises = edge_train(settling(4.4e9, 4.0e9, 0.005, 25e-9))
    assert band_step.overshoot(rises, CHANGE, END, 4.4e9, 4.0e9) == 0
    rises = edge_train(settling(4.0e9, 4.4e9, -0.005, 25e-9))
    assert band_step.overshoot(rises, CHANGE, END, 4.0e9, 4.4e9) == 0


def test_a_step_still_moving_at_the_end_fails():
    rises = edge_train(settling(4.4e9, 4.0e9, -0.005, 100e-9))
    with pytest.raises(MeasureError):
        band_step.settle_time(rises, CHANGE, END, 4.0e9)


def test_a_stopped_oscillator_counts_as_unsettled():
    # no edges for 20 ns after the change, then the final frequency at once
    rises = edge_train(lambda time: np.full_like(time, 4.0e9))
    rises = rises[(rises < CHANGE) | (rises > CHANGE + 20e-9)]
    assert band_step.settle_time(rises, CHANGE, END, 4.0e9) > 20e-9


# worst of several steps

@pytest.mark.parametrize("settles, index", [([12e-9, 31e-9, 7e-9], 1), ([31e-9, 12e-9, 7e-9], 0), ([7e-9, 12e-9, 31e-9], 2)])
def test_worst_picks_the_longest_in_any_order(settles, index):
    assert band_step.worst(settles) == (index, pytest.approx(31e-9))


def test_worst_of_measured_up_and_down_steps():
    up = edge_train(settling(4.0e9, 4.4e9, -0.004, 15e-9))
    down = edge_train(settling(4.4e9, 4.0e9, 0.006, 30e-9))
    found = [band_step.settle_time(rises, CHANGE, END, final) for rises, final in ((up, 4.4e9), (down, 4.0e9))]
    assert band_step.worst(found)[0] == 1
    assert band_step.worst(found[::-1])[0] == 0


@pytest.mark.parametrize("settles", [[], [1e-9, math.nan], [1e-9, -2e-9]])
def test_worst_refuses_bad_times(settles):
    with pytest.raises(MeasureError):
        band_step.worst(settles)


# margin and the logic's wait

def test_settle_margin():
    assert band_step.settle_margin(24, 48e-9) == pytest.approx(100.0)
    assert band_step.settle_margin(6, 48e-9) == pytest.approx(-50.0)
    with pytest.raises(MeasureError):
        band_step.settle_margin(24, 0.0)


@pytest.mark.parametrize("text, cycles", [("  localparam int WINDOW_OPEN_CYCLES = 24;", 24),
                                          ("localparam logic [7:0] WINDOW_OPEN_CYCLES = 8'd30;", 30),
                                          ("localparam int unsigned\n    WINDOW_OPEN_CYCLES = 17 ;", 17)])
def test_window_open_cycles_reads_the_localparam(text, cycles):
    assert band_step.window_open_cycles(f"module band_search;\n{text}\nendmodule\n") == cycles


@pytest.mark.parametrize("text", ["localparam logic [7:0] SETTLE_CYCLES = 8'd5;", "localparam int WINDOW_OPEN_CYCLES = ;",
                                  "// localparam int WINDOW_OPEN_CYCLES = 24\nparameter int WINDOW_OPEN_CYCLES = 24;",
                                  "localparam int WINDOW_OPEN_CYCLES = 0;",
                                  "localparam int WINDOW_OPEN_CYCLES = 24;\nlocalparam int WINDOW_OPEN_CYCLES = 30;"])
def test_a_missing_or_garbled_wait_fails(text):
    with pytest.raises(MeasureError):
        band_step.window_open_cycles(text)


# garbled edge trains

@pytest.mark.parametrize("rises", [[1e-9, 2e-9, 2e-9, 3e-9], [1e-9, math.nan, 3e-9], [[1e-9, 2e-9]], [1e-9]])
def test_garbled_edges_fail(rises):
    with pytest.raises(MeasureError):
        band_step.settle_time(rises, 0.5e-9, 10e-9, 4e9)


def test_too_few_edges_after_the_change_fail():
    rises = edge_train(lambda time: np.full_like(time, 4.0e9), stop=CHANGE + 1e-9)
    with pytest.raises(MeasureError):
        band_step.settle_time(rises, CHANGE, END, 4.0e9)
    with pytest.raises(MeasureError):
        band_step.final_frequency(rises, CHANGE + 2e-9, END)
    with pytest.raises(MeasureError):
        band_step.fit_settling(rises, CHANGE, END, 4.0e9)


# adaptive dwells

def test_band_levels_drive_inverted_bits():
    assert band_step.band_levels(8, 0.7) == [0.7, 0.7, 0.7, 0.0]
    assert band_step.band_levels(6, 0.7) == [0.7, 0.0, 0.0, 0.7]
    with pytest.raises(MeasureError):
        band_step.band_levels(16, 0.7)


def test_control_switches_only_the_bits_that_change():
    lines = band_step.control((8, 4), 0.7, nominal=(40e-9, 40e-9), shortest=(24e-9, 36e-9))
    alters = [line for line in lines if line.startswith("alter")]
    assert alters == ["alter @vband2[pulse] = [ 0.7 0 $&change 2e-11 2e-11 1 2 ]",
                      "alter @vband3[pulse] = [ 0 0.7 $&change 2e-11 2e-11 1 2 ]"]
    with pytest.raises(MeasureError):
        band_step.control((8, 4), 0.7, nominal=(40e-9, 40e-9), shortest=(24e-9,))
    with pytest.raises(MeasureError):
        band_step.control((8, 4), 0.7, nominal=(40e-9, 40e-9), shortest=(24e-9, 36e-9), longest=3)
    with pytest.raises(MeasureError):
        band_step.control((8, 4), 0.7, nominal=(40e-9, 40e-9), shortest=(14e-9, 36e-9))


def dwell_log(lines):
    return "".join(f"dwell {index}: code {code} ends {end}, changes at {change} after {checks} checks, drift {drift}, "
                   f"steady {steady}, paused at {paused}\n"
                   for index, (code, end, change, checks, drift, steady, paused) in enumerate(lines))


SHORT = (24e-9, 36e-9, 80e-9)
GOOD = [(8, "2.7E-08", "2.7E-08", 4, "-0.000105", 1, "2.7E-08"), (4, "6.4E-08", "6.4001E-08", 2, "3.2E-05", 1, "6.40004E-08"),
        (0, "1.4401E-07", "1.4401E-07", 1, "1E-06", 1, "1.4401E-07")]


def test_read_dwells_gives_each_end_and_change():
    ends, changes = band_step.read_dwells("noise\n" + dwell_log(GOOD), (8, 4, 0), SHORT)
    assert ends == [pytest.approx(27e-9), pytest.approx(64e-9), pytest.approx(144.01e-9)]
    assert changes == [pytest.approx(27e-9), pytest.approx(64.001e-9)]


def test_a_dwell_that_never_settles_fails():
    lines = GOOD[:1] + [(4, "1.2E-07", "1.2E-07", 93, "0.000231", -1, "1.2E-07")]
    with pytest.raises(MeasureError, match="still drifts"):
        band_step.read_dwells(dwell_log(lines), (8, 4, 0), SHORT)


def changed(line, **values):
    names = ("code", "end", "change", "checks", "drift", "steady", "paused")
    return tuple(values.get(name, value) for name, value in zip(names, line))


@pytest.mark.parametrize("lines", [[], GOOD[:2], [GOOD[1], GOOD[0], GOOD[2]], GOOD + GOOD[2:],
                                   [GOOD[0], changed(GOOD[1], end="6.4O1E-08"), GOOD[2]],
                                   [GOOD[0], changed(GOOD[1], end="5.0E-08", change="5.0E-08", paused="5.0E-08"), GOOD[2]],
                                   [GOOD[0], changed(GOOD[1], drift="0.000123"), GOOD[2]],
                                   [GOOD[0], changed(GOOD[1], steady=0), GOOD[2]],
                                   [GOOD[0], changed(GOOD[1], change="6.4006E-08", paused="6.4006E-08"), GOOD[2]],
                                   [GOOD[0], changed(GOOD[1], change="6.4E-08"), GOOD[2]],
                                   [GOOD[0], changed(GOOD[1], paused="6.3999E-08"), GOOD[2]],
                                   [GOOD[0], changed(GOOD[1], paused="inf"), GOOD[2]]])
def test_a_missing_or_garbled_dwell_fails(lines):
    with pytest.raises(MeasureError):
        band_step.read_dwells(dwell_log(lines), (8, 4, 0), SHORT)


def clock_deck(phase, codes, nominal, shortest, longest, vdd=0.7):
    """pre_clk as a sine whose cycles follow phase(time), a netlist expression, beside the band sources of control."""
    lines = ["* adaptive dwells on a known clock",
             f"bclock pre_clk 0 v = {vdd / 2} + {vdd / 2} * sin(2 * pi * ({phase}))", "rclock pre_clk 0 1k",
             "voutp outp 0 0", "voutn outn 0 0"]
    for bit, level in enumerate(band_step.band_levels(codes[0], vdd)):
        lines += [f"vband{bit} band{bit}_in 0 pulse({level} {level} 1 20p 20p 1 2)", f"rband{bit} band{bit}_in 0 1k"]
    return "\n".join(lines + band_step.control(codes, vdd, nominal, shortest, longest) + [".end", ""])


def test_the_run_steps_at_the_first_check_that_meets_the_drift(tmp_path):
    # pre_clk at 1.1 GHz settling from 1.08 % above with a 5 ns time constant meets the drift near 37.5 ns
    frequency, deviation, tau = 4.4e9, 0.0108, 5e-9
    phase = f"{frequency / 4} * (time + {deviation * tau} * (1 - exp(-time / {tau})))"
    rises = edge_train(lambda time: frequency * (1 + deviation * np.exp(-time / tau)), stop=60e-9)

    # checks a whole period apart back from 40 ns
    period = 4 / frequency
    checks = 40e-9 - period * np.arange(17, -1, -1)
    assert checks[0] >= 24e-9 > checks[0] - period
    drifts = np.array([abs(band_step.final_and_drift(rises, check)[1]) for check in checks])
    first = int(np.nonzero(drifts <= band_step.DRIFT)[0][0])
    assert 37e-9 < checks[first] < 39e-9
    assert drifts[first] < 0.95 * band_step.DRIFT < 1.05 * band_step.DRIFT < drifts[first - 1]

    print("running ngspice on a settling clock")
    log = spicerun.run(clock_deck(phase, (8, 0), (40e-9, 40e-9), (24e-9, 30e-9), 6), "clock", tmp_path)
    ends, changes = band_step.read_dwells(log, (8, 0), (24e-9, 30e-9), 6)
    assert ends[0] == pytest.approx(checks[first], abs=2e-12)
    # the second code is settled at once, so it ends on the first check from 30 ns on
    second = changes[0] + 40e-9 - period * math.floor(10e-9 / period)
    assert ends[1] == pytest.approx(second, abs=2e-12)
    table = measure.read_table(tmp_path / "steps.txt", ["pre_clk", "difference"])
    simulated = measure.crossings(table["time"], table["pre_clk"], 0.35, "rise")
    assert abs(band_step.final_and_drift(simulated, ends[0])[1]) <= band_step.DRIFT
    assert abs(band_step.final_and_drift(simulated, ends[0] - period)[1]) > band_step.DRIFT


def test_a_run_that_keeps_drifting_stops_after_its_longest_dwell(tmp_path):
    # 0.03 % a 10 ns, never within the drift
    phase = "1.1e9 * (time + 3e4 * time * time / 2)"
    print("running ngspice on a drifting clock")
    log = spicerun.run(clock_deck(phase, (8, 0), (30e-9, 30e-9), (24e-9, 30e-9), 4), "drifting", tmp_path)
    assert "dwell 1" not in log
    with pytest.raises(MeasureError, match="after 4 windows"):
        band_step.read_dwells(log, (8, 0), (24e-9, 30e-9), 4)
