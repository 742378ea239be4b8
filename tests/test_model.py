"""Model bench measurement tests"""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import model  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from benches.spicerun import Corner  # noqa: E402

# equal-ratio bands, 5 % apart, code 0 at 3.0 GHz
BANDS = [3.0e9 * 1.05 ** code for code in range(16)]


def test_filter_fit_recovers_the_network():
    frequency = np.geomspace(1e5, 2e9, 200)
    omega = 2 * np.pi * frequency
    impedance = 1 / model.admittance((25e3, 2.74e-12, 0.098e-12), omega)
    (resistance, c_zero, c_pole), worst = model.fit_filter(frequency, impedance, start=(10e3, 1e-12, 0.3e-12))
    print(f"fitted {resistance:.1f} ohm, {c_zero * 1e12:.4f} pF, {c_pole * 1e15:.2f} fF")
    assert resistance == pytest.approx(25e3, rel=1e-3)
    assert c_zero == pytest.approx(2.74e-12, rel=1e-3)
    assert c_pole == pytest.approx(0.098e-12, rel=1e-3)
    assert worst < 1e-3


def test_filter_fit_tells_the_capacitors_apart():
    frequency = np.geomspace(1e5, 2e9, 200)
    impedance = 1 / model.admittance((25e3, 0.098e-12, 2.74e-12), 2 * np.pi * frequency)
    (_, c_zero, c_pole), _ = model.fit_filter(frequency, impedance)
    assert c_zero == pytest.approx(0.098e-12, rel=1e-2)
    assert c_pole == pytest.approx(2.74e-12, rel=1e-2)


@pytest.mark.parametrize("impedance", [np.ones(3), np.array([1.0, np.nan, 1.0, 1.0])])
def test_filter_fit_rejects_short_or_garbled_input(impedance):
    with pytest.raises(MeasureError):
        model.fit_filter(np.geomspace(1e5, 1e9, impedance.size), impedance)


def test_search_picks_the_nearer_code():
    # N = 16, 4.00 GHz lies between codes 6 (4.020) and 5 (3.829): code 6 is nearer
    band, counted = model.search_band(BANDS, 16)
    assert band == 6
    assert counted == [4, 5, 6, 8]
    # N = 17, 4.25 GHz: code 7 at 4.221 is the last kept, code 8 at 4.432 is farther
    assert model.search_band(BANDS, 17)[0] == 7


def test_search_counts_code_zero_when_every_trial_fails():
    band, counted = model.search_band([4.1e9 * 1.05 ** code for code in range(16)], 16)
    assert band == 0
    assert 0 in counted


def test_search_rejects_missing_bands():
    with pytest.raises(MeasureError):
        model.search_band(BANDS[:15], 16)
    with pytest.raises(MeasureError):
        model.search_band(BANDS[:15] + [float("nan")], 16)


def test_curve_gain_and_lock_point():
    curve = model.Curve([0.15, 0.25, 0.35, 0.45, 0.55], [4.0e9, 4.2e9, 4.3e9, 4.35e9, 4.5e9])
    assert curve.slope(0.15) == pytest.approx(2.0e9)
    assert curve.slope(0.30) == pytest.approx(1.0e9)
    assert curve.slope(0.35) == pytest.approx(0.5e9)
    assert curve.slope(0.55) == pytest.approx(1.5e9)
    assert curve.lock(4.25e9) == pytest.approx(0.30)
    assert curve(0.40) == pytest.approx(4.325e9)


def test_curve_lock_outside_the_band_fails():
    curve = model.Curve([0.15, 0.35, 0.55], [4.0e9, 4.2e9, 4.4e9])
    with pytest.raises(MeasureError, match="not 4.750"):
        curve.lock(4.75e9)
    with pytest.raises(MeasureError):
        curve.slope(0.6)


def test_curve_rejects_a_falling_or_garbled_scan():
    with pytest.raises(MeasureError):
        model.Curve([0.15, 0.35, 0.55], [4.0e9, 3.9e9, 4.4e9])
    with pytest.raises(MeasureError):
        model.Curve([0.15, 0.35, 0.55], [4.0e9, float("nan"), 4.4e9])
    with pytest.raises(MeasureError):
        model.Curve([0.15, 0.35], [4.0e9, 4.1e9, 4.2e9])


def test_sweep_cancels_a_steady_drift():
    controls = (0.15, 0.25, 0.35, 0.45, 0.55)
    plan = model.sweep_plan(controls)
    assert plan == [0.35, 0.55, 0.45, 0.35, 0.25, 0.15, 0.25, 0.35, 0.45, 0.55]
    # 1 GHz/V, drifting up by 2 MHz a step
    found = [4.0e9 + 1e9 * (level - 0.35) + 2e6 * step for step, level in enumerate(plan)]
    mean, difference = model.sweep_mean(controls, found)
    assert mean == pytest.approx([4.0e9 + 1e9 * (level - 0.35) + 10e6 for level in controls], abs=1.0)
    assert difference[0] == 0 and difference[-1] == pytest.approx(16e6)
    with pytest.raises(MeasureError):
        model.sweep_mean(controls, found[:-1])


def square(time, edges, level=0.7):
    value = np.zeros_like(time)
    for rise, fall in edges:
        value[(time >= rise) & (time < fall)] = level
    return value


def test_pfd_figures_from_known_pulses():
    time = np.arange(0, 13e-9, 1e-12)
    rises = [(2e-9, 2e-9), (6e-9, 6.1e-9), (10.1e-9, 10e-9)]
    ref_in = square(time, [(2e-9, 4e-9), (6e-9, 8e-9), (10.1e-9, 12e-9)])
    up = square(time, [(2.05e-9, 2.08e-9), (6.05e-9, 6.18e-9), (10.15e-9, 10.18e-9)])
    dn = square(time, [(2.05e-9, 2.08e-9), (6.15e-9, 6.18e-9), (10.05e-9, 10.18e-9)])
    delay, reset, extra_up, extra_dn = model.pfd_figures(time, ref_in, up, dn, 0.35, rises)
    print(f"delay {delay * 1e12:.1f} ps, reset {reset * 1e12:.1f} ps, extra {extra_up * 1e12:.1f} / {extra_dn * 1e12:.1f} ps")
    assert delay == pytest.approx(50e-12, abs=2e-12)
    assert reset == pytest.approx(30e-12, abs=2e-12)
    assert extra_up == pytest.approx(100e-12, abs=2e-12)
    assert extra_dn == pytest.approx(100e-12, abs=2e-12)
    # swapped outputs turn both extras negative
    _, _, swapped_up, swapped_dn = model.pfd_figures(time, ref_in, dn, up, 0.35, rises)
    assert swapped_up == pytest.approx(-100e-12, abs=2e-12)
    assert swapped_dn == pytest.approx(-100e-12, abs=2e-12)


def test_pfd_figures_fail_on_a_missing_pulse():
    time = np.arange(0, 13e-9, 1e-12)
    rises = [(2e-9, 2e-9), (6e-9, 6.1e-9), (10.1e-9, 10e-9)]
    ref_in = square(time, [(2e-9, 4e-9), (6e-9, 8e-9), (10.1e-9, 12e-9)])
    up = square(time, [(2.05e-9, 2.08e-9), (6.05e-9, 6.18e-9)])
    with pytest.raises(MeasureError, match="0 rises"):
        model.pfd_figures(time, ref_in, up, up, 0.35, rises)


def test_pfd_figures_from_the_first_pair_alone():
    time = np.arange(0, 5.4e-9, 1e-12)
    ref_in = square(time, [(2e-9, 4e-9)])
    up = square(time, [(2.06e-9, 2.09e-9)])
    dn = square(time, [(2.06e-9, 2.08e-9)])
    delay, reset, extra_up, extra_dn = model.pfd_figures(time, ref_in, up, dn, 0.35, [(2e-9, 2e-9)])
    print(f"one pair: delay {delay * 1e12:.1f} ps, reset {reset * 1e12:.1f} ps")
    assert delay == pytest.approx(60e-12, abs=2e-12)
    assert reset == pytest.approx(25e-12, abs=2e-12)
    assert extra_up is None and extra_dn is None
    with pytest.raises(MeasureError, match="2 edge pairs"):
        model.pfd_figures(time, ref_in, up, dn, 0.35, [(2e-9, 2e-9), (6e-9, 6.1e-9)])


def test_pfd_deck_without_the_offset_check_stops_after_the_first_pair():
    corner = Corner("typical", "tt", 0.7, 25, 1, 1, 1, Path("h"), Path("n"), Path("."))
    full, full_rises = model.pfd_deck(corner, Path("kit.sp"), 10, 100e-12)
    short, short_rises = model.pfd_deck(corner, Path("kit.sp"), 10, 100e-12, offset_check=False)
    print(f"tran lines: {re.findall(r'^tran .*$', full, re.M)} and {re.findall(r'^tran .*$', short, re.M)}")
    assert len(full_rises) == 3 and short_rises == full_rises[:1]
    assert re.search(r"^tran 2p 1\.35e-08 0 4p$", full, re.M)
    assert re.search(r"^tran 2p 5\.4e-09 0 4p$", short, re.M)

    def points(deck):
        found = re.search(r"^vreference ref_source 0 pwl\((.*)\)$", deck, re.M)
        return len(found.group(1).split()) // 2

    assert points(full) == 13 and points(short) == 5


def test_headroom_of_a_straight_fade():
    control = np.linspace(0, 0.7, 29)
    # 60 uA, fading straight to zero over the last 0.1 V toward ground
    current = 60e-6 * np.minimum(1.0, control / 0.1)
    assert model.headroom(control, current, 0.0, 0.15) == pytest.approx(0.1, abs=1e-3)
    # the same fade toward the supply
    assert model.headroom(control, current[::-1], 0.7, 0.55) == pytest.approx(0.1, abs=1e-3)


def test_headroom_of_a_sweep_short_of_the_rail():
    # the slow corner's 0.665 V supply in 25 mV steps ends 15 mV short of the rail
    control = np.arange(0, 0.665, 0.025)
    current = 30e-6 * np.minimum(1.0, (0.665 - control) / 0.03)
    assert control[-1] == pytest.approx(0.65)
    assert model.headroom(control, current, 0.665, 0.55) == pytest.approx(0.03, abs=1e-3)
    # and a grid that starts 20 mV above ground
    control = np.arange(0.02, 0.665, 0.025)
    current = 30e-6 * np.minimum(1.0, control / 0.03)
    assert model.headroom(control, current, 0.0, 0.15) == pytest.approx(0.03, abs=1e-3)


def test_headroom_fails_without_a_fall():
    control = np.linspace(0, 0.7, 29)
    with pytest.raises(MeasureError):
        model.headroom(control, np.full(29, 60e-6), 0.0, 0.15)


def test_edge_delay_takes_the_latest_clock_edge():
    clock = np.arange(40) * 210e-12
    output = clock[[4, 23, 38]] + 60e-12
    assert model.edge_delay(clock, output) == pytest.approx(60e-12)
    with pytest.raises(MeasureError):
        model.edge_delay(clock[5:], output)


def test_model_parameters_scale_unscanned_bands():
    from benches.spicerun import Corner

    corner = Corner("typical", "tt", 0.7, 25, 1, 1, 1, Path("h"), Path("n"), Path("f"))
    controls = (0.15, 0.25, 0.35, 0.45, 0.55)
    curves = {13: model.Curve(controls, [4.4e9, 4.6e9, 4.8e9, 4.9e9, 5.1e9])}
    middle_band = [3.0e9 * 1.05 ** code for code in range(16)]
    sweep = np.linspace(0, 0.7, 29)
    pumps = {band: (np.full(29, 70e-6), np.full(29, 50e-6 + band * 1e-6)) for band in range(16)}
    params, targets = model.sv_parameters(corner, 0.35, middle_band, curves, sweep, pumps, 0.1, (50e-12, 30e-12), 60e-12,
                                          (25e3, 2.74e-12, 0.12e-12))
    assert params["vctrl_points"] == 5 and params["vctrl_2"] == 0.35
    assert params["vco_hz_13_2"] == pytest.approx(4.8e9)
    # band 12 is 5 % below band 13 at vmid, so its whole curve sits 5 % lower
    assert params["vco_hz_12_0"] == pytest.approx(4.4e9 / 1.05)
    assert params["pump_dn_amps_3_4"] == pytest.approx(53e-6)
    assert params["pump_up_ratio_3_4"] == pytest.approx(70 / 53)
    assert params["pfd_reset_ps"] == pytest.approx(30.0) and params["divider_delay_ps"] == pytest.approx(60.0)
    assert "duty_pct_8" in targets and "vco_start_ns" in targets
    # the preset path is measured with the other blocks, not with the loop's network
    assert "filter_preset_ohm" in targets
    assert not any(name.startswith(("vco_hz", "pump_", "vctrl", "filter", "pfd")) for name in targets if name != "filter_preset_ohm")


def block_figures():
    figures = {f"duty_pct_{code}": 43.0 + 0.9 * code for code in range(16)}
    return figures | {"detector_threshold_pct": 50.5, "detector_offset_pct": -1.2, "detector_residual_pct": 0.09,
                      "detector_zero_ns": 140.0, "detector_settle_ns": 13.0, "gate_delay_ps": 14.0, "vco_start_ns": 63.0,
                      "prescaler_max_hz": 16e9, "filter_preset_ohm": 6.2e3}


def test_model_parameters_take_the_measured_blocks_and_the_nearest_pump():
    from benches.spicerun import Corner

    corner = Corner("typical", "tt", 0.7, 25, 1, 1, 1, Path("h"), Path("n"), Path("f"))
    controls = (0.15, 0.25, 0.35, 0.45, 0.55)
    curves = {10: model.Curve(controls, [4.4e9, 4.6e9, 4.8e9, 4.9e9, 5.1e9])}
    middle_band = [3.0e9 * 1.05 ** code for code in range(16)]
    sweep = np.linspace(0, 0.7, 29)
    # the loop bench sweeps the pump of the picked bands only
    pumps = {band: (np.full(29, 70e-6), np.full(29, 50e-6 + band * 1e-6)) for band in (10, 11)}
    params, targets = model.sv_parameters(corner, 0.35, middle_band, curves, sweep, pumps, 0.1, (50e-12, 30e-12), 60e-12,
                                          (25e3, 2.74e-12, 0.12e-12), block_figures())
    # the oscillator's settling after a band change comes from the band step bench, not from this one
    assert targets == ["vco_settle_ns", "vco_settle_pct"]
    assert params["vco_settle_ns"] == pytest.approx(1.15) and params["vco_settle_pct"] == pytest.approx(-5.02)
    assert params["duty_pct_15"] == pytest.approx(56.5) and params["detector_offset_pct"] == -1.2
    assert params["pump_dn_amps_3_0"] == pytest.approx(60e-6) and params["pump_dn_amps_15_0"] == pytest.approx(61e-6)
    assert params["pump_dn_amps_11_0"] == pytest.approx(61e-6)


def test_model_parameters_refuse_a_key_the_models_do_not_take():
    from benches.spicerun import Corner

    corner = Corner("typical", "tt", 0.7, 25, 1, 1, 1, Path("h"), Path("n"), Path("f"))
    controls = (0.15, 0.25, 0.35, 0.45, 0.55)
    curves = {10: model.Curve(controls, [4.4e9, 4.6e9, 4.8e9, 4.9e9, 5.1e9])}
    pumps = {10: (np.full(29, 70e-6), np.full(29, 50e-6))}
    with pytest.raises(MeasureError):
        model.sv_parameters(corner, 0.35, [3.0e9 * 1.05 ** code for code in range(16)], curves, np.linspace(0, 0.7, 29),
                            pumps, 0.1, (50e-12, 30e-12), 60e-12, (25e3, 2.74e-12, 0.12e-12),
                            block_figures() | {"detector_swap_pct": 0.1})


def test_curve_geometric_slope_and_ratio():
    curve = model.Curve([0.15, 0.25, 0.35], [4.0e9, 4.2e9, 4.25e9])
    assert curve.geometric_slope() == pytest.approx(1.0e9)
    assert curve.slope_ratio() == pytest.approx(4.0)


def test_middle_counts_read_each_band_of_one_run(monkeypatch):
    runs = []

    def fake_run(corner, folder, steps, name):
        runs.append((name, [(step.band, step.control) for step in steps]))
        return [model.oscillator.Reading(BANDS[step.band], 0.3, 0.3) for step in steps]

    monkeypatch.setattr(model.oscillator, "run", fake_run)
    found = model.middle_counts(None, None, 0.35)
    assert found == pytest.approx(BANDS)
    assert runs == [("vmid", [(band, 0.35) for band in range(16)])]


def test_middle_counts_fail_on_a_dead_band(monkeypatch):
    def fake_run(corner, folder, steps, name):
        return [model.oscillator.Reading(float("nan") if step.band == 5 else BANDS[step.band], 0.3, 0.3) for step in steps]

    monkeypatch.setattr(model.oscillator, "run", fake_run)
    with pytest.raises(MeasureError, match="band 5"):
        model.middle_counts(None, None, 0.35)


def test_search_choices_add_the_other_code_near_a_tie():
    # N = 16 counts 256: code 3 counts 251.5 and code 4 counts 260.2, 4.5 and 4.2 away
    middle = [3.9297e9 * (4.0656 / 3.9297) ** (code - 3) for code in range(16)]
    assert model.search_choices(middle, 16) == [4, 3]
    # 251.8 and 260.5 counts, 4.2 and 4.5 away: the nearer code stays first
    middle = [3.9344e9 * (4.0703 / 3.9344) ** (code - 3) for code in range(16)]
    assert model.search_choices(middle, 16) == [3, 4]


def test_search_choices_keep_one_code_away_from_a_tie():
    # N = 16, 4.00 GHz: code 6 at 4.020 counts 257.3, code 5 at 3.829 counts 245.0
    assert model.search_choices(BANDS, 16) == [6]
    with pytest.raises(MeasureError):
        model.search_choices(BANDS[:15], 16)


def _local_impedance_file(folder, network):
    frequency = np.geomspace(1e5, 2e9, 121)
    impedance = 1 / model.admittance(network, 2 * np.pi * frequency)
    rows = np.column_stack([frequency, impedance.real, frequency, impedance.imag])
    np.savetxt(Path(folder) / "impedance_local.txt", rows)


def test_oscillator_capacitance_is_the_fitted_c2_less_the_local_one(monkeypatch, tmp_path):
    corner = Corner("typical", "tt", 0.7, 25, 1, 1, 1, Path("h"), Path("n"), tmp_path)
    monkeypatch.setattr(model.spicerun, "run", lambda deck, name, folder: _local_impedance_file(
        folder, (12.5e3, 5.48e-12, 70e-15)))
    share = model.oscillator_capacitance(corner, tmp_path, Path("k"), 8, 0.35, (12.4e3, 5.48e-12, 200e-15))
    assert share == pytest.approx(130e-15, rel=1e-2)


def test_oscillator_capacitance_refuses_a_local_c2_above_the_whole(monkeypatch, tmp_path):
    corner = Corner("typical", "tt", 0.7, 25, 1, 1, 1, Path("h"), Path("n"), tmp_path)
    monkeypatch.setattr(model.spicerun, "run", lambda deck, name, folder: _local_impedance_file(
        folder, (12.5e3, 5.48e-12, 250e-15)))
    with pytest.raises(MeasureError):
        model.oscillator_capacitance(corner, tmp_path, Path("k"), 8, 0.35, (12.4e3, 5.48e-12, 200e-15))


def test_oscillator_capacitance_fails_without_its_table(monkeypatch, tmp_path):
    corner = Corner("typical", "tt", 0.7, 25, 1, 1, 1, Path("h"), Path("n"), tmp_path)
    monkeypatch.setattr(model.spicerun, "run", lambda deck, name, folder: None)
    with pytest.raises((MeasureError, OSError)):
        model.oscillator_capacitance(corner, tmp_path, Path("k"), 8, 0.35, (12.4e3, 5.48e-12, 200e-15))


def test_impedance_deck_without_the_oscillator_keeps_the_rest():
    corner = Corner("typical", "tt", 0.7, 25, 1, 1, 1, Path("h"), Path("n"), Path("."))
    whole = model.impedance_deck(corner, Path("k"), 8, 0.35)
    local = model.impedance_deck(corner, Path("k"), 8, 0.35, oscillator=False)
    assert "xvco " in whole and "xvco " not in local and "xout " not in local
    for line in ("xpump ", "xbuffer ", "xfilter "):
        assert line in local
    assert "wrdata impedance_local.txt" in local


# preset climbs

def climb(tau, start=0.0, target=0.35, rise=5e-9, stop=2e-6, step=0.5e-9):
    time = np.arange(0, stop, step)
    since = np.clip(time - rise, 0, None)
    return time, target + (start - target) * np.exp(-since / tau)


@pytest.mark.parametrize("tau, start", [(40e-9, 0.0), (80e-9, 0.7)])
def test_preset_time_constant_of_a_known_climb(tau, start):
    time, vctrl = climb(tau, start)
    assert model.preset_time_constant(time, vctrl, 0.35, start, 5e-9) == pytest.approx(tau, rel=0.02)


def test_preset_settling_of_a_known_climb():
    time, vctrl = climb(40e-9)
    assert model.preset_settling(time, vctrl, 0.35, 1e-3, 5e-9) == pytest.approx(40e-9 * math.log(350), rel=0.01)
    # from the other rail the error has the other sign and the same size
    time, vctrl = climb(40e-9, start=0.7)
    assert model.preset_settling(time, vctrl, 0.35, 1e-3, 5e-9) == pytest.approx(40e-9 * math.log(350), rel=0.01)


def test_preset_climb_that_never_arrives_fails():
    time, vctrl = climb(1e-6)
    with pytest.raises(MeasureError):
        model.preset_time_constant(time, vctrl, 0.35, 0.0, 5e-9)
    with pytest.raises(MeasureError):
        model.preset_settling(time, vctrl, 0.35, 1e-3, 5e-9)


@pytest.mark.parametrize("change", ["nan", "short", "unordered"])
def test_preset_climb_rejects_garbled_input(change):
    time, vctrl = climb(40e-9)
    if change == "nan":
        vctrl[100] = np.nan
    elif change == "short":
        time, vctrl = time[:3], vctrl[:3]
    else:
        time[50], time[51] = time[51], time[50]
    with pytest.raises(MeasureError):
        model.preset_time_constant(time, vctrl, 0.35, 0.0, 5e-9)


def test_preset_tolerance_takes_the_steepest_band():
    controls = (0.15, 0.25, 0.35, 0.45, 0.55)
    flat = model.Curve(controls, [4.0e9, 4.1e9, 4.2e9, 4.3e9, 4.4e9])
    steep = model.Curve(controls, [4.0e9, 4.2e9, 4.4e9, 4.6e9, 4.8e9])
    # 4.4 GHz over 2 GHz/V and 1024, in either order
    assert model.preset_tolerance({1: flat, 2: steep}, 0.35) == pytest.approx(4.4e9 / 2e9 / 1024)
    assert model.preset_tolerance({2: steep, 1: flat}, 0.35) == pytest.approx(4.4e9 / 2e9 / 1024)


@pytest.mark.parametrize("text, value", [
    ("  localparam logic [6:0] PRESET_CYCLES = 7'd104;\n", 104),
    ("  localparam int PRESET_CYCLES = 96;\n", 96),
])
def test_preset_cycles_known_forms(tmp_path, text, value):
    path = tmp_path / "sequencer.sv"
    path.write_text("module sequencer;\n" + text + "endmodule\n")
    assert model.preset_cycles(path) == value


@pytest.mark.parametrize("text", ["  localparam int START_CYCLES = 24;\n",
                                  "  localparam int PRESET_CYCLES = 0;\n",
                                  "  localparam int PRESET_CYCLES = 9;\n  localparam int PRESET_CYCLES = 10;\n"])
def test_preset_cycles_missing_zero_or_repeated_fails(tmp_path, text):
    path = tmp_path / "sequencer.sv"
    path.write_text("module sequencer;\n" + text + "endmodule\n")
    with pytest.raises(MeasureError):
        model.preset_cycles(path)


def test_preset_cycles_reads_the_sequencer():
    assert model.preset_cycles() > 0
