"""Model bench modes"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loop_model, model  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from benches.spicerun import Corner  # noqa: E402

LOOP_FIGURES = ["bandwidth_mhz", "phase_margin_deg", "bandwidth_ends_low_mhz", "bandwidth_ends_high_mhz",
                "phase_margin_ends_deg"]
BLOCK_FIGURES = ["lock_time_us", "gate_open_us", "startup_failures", "preset_margin_pct", "ratio_errors"]
FILTER = (25e3, 2.74e-12, 0.098e-12)
SWEEP = np.linspace(0, 0.7, 71)
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.M)


def band_frequency(band, control):
    offset = control - 0.35
    return 2.94e9 * 1.04 ** band * (1 + 0.40 * offset - 0.25 * offset ** 2)


def pump_of(band, scale=1.0):
    """UP and DN of one band, 1 % apart from band to band, fading to zero over 0.1 V at each rail."""
    fade = np.minimum(1.0, SWEEP / 0.1) * np.minimum(1.0, (0.7 - SWEEP) / 0.1)
    down = scale * 32e-6 * (1 + 0.01 * band) * fade
    up = down * (1 - 0.25 * (SWEEP - 0.35))
    return up, down


class Stubs:
    """Every ngspice-backed measurement of the model bench, replaced by known values."""

    def __init__(self, monkeypatch, tmp_path, pump_scale=1.0, dead_band=None, lock_excess=1.0):
        self.swept = None
        self.calls = []
        self.pump_scale = pump_scale
        self.lock_excess = lock_excess
        self.dead_band = dead_band
        corner = Corner("typical", "tt", 0.7, 25, 1, 1, 1, Path("h"), Path("n"), tmp_path)
        patches = {
            (model.spicerun, "corner_from_environment"): lambda: corner,
            (model.spicerun, "kit_cells"): lambda names, folder: Path(folder) / "kit_cells.sp",
            (model.spicerun, "cpu_seconds"): lambda: 0.0,
            (model.oscillator, "run"): self.oscillator_run,
            (model, "pump_currents"): self.pump_currents,
            (model, "pfd_timing"): lambda corner, folder, kit, band, offset_check=True: self.called(
                "pfd" if offset_check else "pfd without the offset check", (50e-12, 30e-12)),
            (model, "divider_delay_only"): lambda corner, folder: self.called("divider delay", 60e-12),
            (model, "divider_figures"): lambda corner, folder: self.called("divider check", (0, 60e-12)),
            (model, "vctrl_impedance"): lambda corner, folder, kit, band, control: self.called("impedance", FILTER),
            (model, "oscillator_capacitance"): lambda corner, folder, kit, band, control, network: self.called(
                "varactors", 130e-15),
            (model, "pump_gains"): self.pump_gains,
            (model, "preset_path"): lambda corner, folder, kit, varactors, network, tolerance: self.called(
                "preset", (6.1e3, 270e-9)),
            (model.model_blocks, "block_parameters"): lambda *arguments: self.called("blocks", block_figures()),
            (model.logic_sim, "write_params"): lambda params, path: self.called("params", None),
            (model.logic_sim, "startup"): self.startup,
        }
        for (owner, name), replacement in patches.items():
            monkeypatch.setattr(owner, name, replacement)

    def called(self, name, value):
        self.calls.append(name)
        return value

    def oscillator_run(self, corner, folder, steps, name, temp=None, vdd=None, weak=False):
        dead = [step.band == self.dead_band for step in steps]
        return [model.oscillator.Reading(float("nan") if gone else band_frequency(step.band, step.control), 0.3, 0.3)
                for step, gone in zip(steps, dead)]

    def pump_currents(self, corner, folder, kit, bands):
        self.swept = list(bands)
        return SWEEP, 0.35, {band: pump_of(band, self.pump_scale) for band in self.swept}

    def pump_gains(self, corner, folder, kit, band, levels, varactors):
        """The pump's charge per second of offset at lock: lock_excess times its weaker source."""
        self.calls.append(f"charge at {len(levels)} levels")
        up, down = pump_of(band, self.pump_scale)
        return [(level, -1e-12, self.lock_excess * min(np.interp(level, SWEEP, up), np.interp(level, SWEEP, down)))
                for level in levels]

    def startup(self, params, swallow, folder):
        self.calls.append("startup")
        band = model.search_choices([band_frequency(code, 0.35) for code in range(16)], 16 + swallow)[0]
        return {"band": band, "vctrl_at_lock": 0.35, "lock_time_us": 1.9, "gate_open_us": 2.1, "failures": 0,
                "checks": 40}


def block_figures():
    figures = {f"duty_pct_{code}": 43.0 + 0.9 * code for code in range(16)}
    return figures | {"detector_threshold_pct": 50.5, "detector_offset_pct": -1.2, "detector_residual_pct": 0.09,
                      "detector_zero_ns": 140.0, "detector_settle_ns": 13.0, "gate_delay_ps": 14.0, "vco_start_ns": 63.0,
                      "prescaler_max_hz": 16e9}


def printed_figures(text):
    return {name: float(value) if value != "None" else None for name, value in FIGURE_LINE.findall(text)}


def picked_bands():
    middle = [band_frequency(code, 0.35) for code in range(16)]
    return sorted({band for ratio in model.RATIOS for band in model.search_choices(middle, ratio)})


def test_arguments_take_one_mode_at_most():
    print("parsing the three modes and a clash")
    assert not model.parse_arguments([]).gain and not model.parse_arguments([]).loop
    assert model.parse_arguments(["--gain"]).gain
    assert model.parse_arguments(["--loop"]).loop
    with pytest.raises(SystemExit):
        model.parse_arguments(["--gain", "--loop"])
    with pytest.raises(SystemExit):
        model.parse_arguments(["--gains"])


def test_gain_mode_prints_the_loop_figures_alone(monkeypatch, tmp_path, capsys):
    stubs = Stubs(monkeypatch, tmp_path)
    model.main(["--gain"])
    printed = capsys.readouterr().out
    figures = printed_figures(printed)
    print(f"gain mode printed {figures}")
    assert list(figures) == LOOP_FIGURES
    assert "bench cpu seconds: 0.0" in printed
    assert stubs.swept == picked_bands()
    assert stubs.calls == ["impedance", "varactors", "charge at 3 levels"]


def test_gain_mode_prints_the_full_benchs_values(monkeypatch, tmp_path, capsys):
    Stubs(monkeypatch, tmp_path / "gain")
    (tmp_path / "gain").mkdir()
    model.main(["--gain"])
    gain = printed_figures(capsys.readouterr().out)
    stubs = Stubs(monkeypatch, tmp_path / "full")
    (tmp_path / "full").mkdir()
    model.main([])
    full = printed_figures(capsys.readouterr().out)
    print(f"gain {gain}, full {full}")
    assert list(full) == LOOP_FIGURES + BLOCK_FIGURES
    assert stubs.swept == list(range(16))
    assert "blocks" in stubs.calls and "divider check" in stubs.calls and stubs.calls.count("startup") == 2
    # the sequencer's wait over the 270 ns climb
    assert "preset" in stubs.calls
    assert full["preset_margin_pct"] == pytest.approx(100 * (model.preset_cycles() * 4e-9 / 270e-9 - 1), abs=0.01)
    assert {name: full[name] for name in LOOP_FIGURES} == gain


def test_gain_mode_ends_come_from_the_picked_bands(monkeypatch, tmp_path, capsys):
    Stubs(monkeypatch, tmp_path)
    model.main(["--gain"])
    figures = printed_figures(capsys.readouterr().out)

    # work out the ends apart from the bench, band by band
    middle = [band_frequency(code, 0.35) for code in range(16)]
    controls = (0.15, 0.25, 0.35, 0.45, 0.55)
    widths = []
    for ratio in model.RATIOS:
        for band in model.search_choices(middle, ratio):
            curve = model.Curve(controls, [band_frequency(band, level) for level in controls])
            up, down = pump_of(band)
            for level in (0.15, 0.55):
                icp = min(np.interp(level, SWEEP, up), np.interp(level, SWEEP, down))
                loop = loop_model.Loop(float(icp), *FILTER, curve.slope(level), ratio, model.REFERENCE)
                widths.append(loop_model.bandwidth(loop) / 1e6)
    print(f"ends from {min(widths):.3f} to {max(widths):.3f} MHz, printed {figures['bandwidth_ends_low_mhz']} "
          f"to {figures['bandwidth_ends_high_mhz']}")
    assert figures["bandwidth_ends_low_mhz"] == pytest.approx(min(widths), abs=6e-4)
    assert figures["bandwidth_ends_high_mhz"] == pytest.approx(max(widths), abs=6e-4)
    assert figures["bandwidth_ends_low_mhz"] < figures["bandwidth_ends_high_mhz"]


def test_gain_mode_follows_a_doubled_pump(monkeypatch, tmp_path, capsys):
    Stubs(monkeypatch, tmp_path)
    model.main(["--gain"])
    single = printed_figures(capsys.readouterr().out)
    Stubs(monkeypatch, tmp_path, pump_scale=2.0)
    model.main(["--gain"])
    double = printed_figures(capsys.readouterr().out)
    rise = double["bandwidth_mhz"] / single["bandwidth_mhz"]
    print(f"bandwidth {single['bandwidth_mhz']} MHz, with the pump doubled {double['bandwidth_mhz']} MHz")
    assert 8 < single["bandwidth_mhz"] < 16
    assert 1.5 < rise < 2.5
    assert double["phase_margin_deg"] < single["phase_margin_deg"]


def test_gain_mode_reads_the_pump_gain_at_lock(monkeypatch, tmp_path, capsys):
    print("a pump whose charge per ps at lock is 1.5 times its DC current widens the loop by about that much")
    Stubs(monkeypatch, tmp_path)
    model.main(["--gain"])
    plain = printed_figures(capsys.readouterr().out)
    Stubs(monkeypatch, tmp_path, lock_excess=1.5)
    model.main(["--gain"])
    steep = printed_figures(capsys.readouterr().out)
    rise = steep["bandwidth_ends_high_mhz"] / plain["bandwidth_ends_high_mhz"]
    print(f"ends up to {plain['bandwidth_ends_high_mhz']} MHz, with the gain at lock 1.5 times {steep['bandwidth_ends_high_mhz']} MHz")
    assert 1.3 < rise < 1.6
    assert steep["phase_margin_deg"] < plain["phase_margin_deg"]
    rows = (tmp_path / "pump_gain.csv").read_text().splitlines()
    assert rows[0] == "band,vctrl_v,zero_s,gain_a_per_s,over_weaker_dc" and len(rows) == 4
    assert all(float(row.split(",")[-1]) == pytest.approx(1.5, rel=1e-5) for row in rows[1:])


def test_lock_current_scales_each_band_by_the_measured_ratio():
    pumps = {3: pump_of(3), 9: pump_of(9)}
    gain = model.gain_ratios(pumps, SWEEP, 9, [(0.55, 0.0, 1.2 * model.weaker_current(pumps, SWEEP, 9, 0.55)),
                                              (0.15, 0.0, 1.6 * model.weaker_current(pumps, SWEEP, 9, 0.15))])
    assert list(gain[0]) == [0.15, 0.55] and gain[1] == pytest.approx([1.6, 1.2])
    weaker = model.weaker_current(pumps, SWEEP, 3, 0.35)
    assert weaker == pytest.approx(min(np.interp(0.35, SWEEP, pumps[3][0]), np.interp(0.35, SWEEP, pumps[3][1])))
    assert model.lock_current(pumps, SWEEP, gain, 3, 0.35) == pytest.approx(1.4 * weaker, rel=1e-9)
    assert model.lock_current(pumps, SWEEP, gain, 3, 0.6) == pytest.approx(1.2 * model.weaker_current(pumps, SWEEP, 3, 0.6))


def test_cycle_charges_of_known_pulses():
    print("a 38 uA pulse of 30 ps and a -38 uA pulse of 10 ps in two cycles")
    time = np.array([0.0, 1.0, 1.0001, 1.0301, 1.0302, 5.0, 5.0001, 5.0101, 5.0102, 9.0]) * 1e-9
    current = np.array([0, 0, 38, 38, 0, 0, -38, -38, 0, 0]) * 1e-6
    charges = model.cycle_charges(time, current, [0.5e-9, 4.5e-9], 4e-9)
    assert charges == pytest.approx([38e-6 * 30.05e-12, -38e-6 * 10.05e-12], rel=1e-3)
    with pytest.raises(MeasureError):
        model.cycle_charges(time, current, [5.5e-9], 4e-9)


def test_charge_deck_runs_each_level_and_holds_each_offset_two_cycles(tmp_path):
    corner = Corner("typical", "tt", 0.7, 25, 1, 1, 1, Path("h"), Path("n"), tmp_path)
    deck = model.charge_deck(corner, Path("k"), 8, (0.15, 0.35, 0.55), 130e-15)
    assert deck.count("tran ") == 3 and deck.count("wrdata charge_") == 3
    assert "alter vhold dc=0.35" in deck and "Cvaractors vctrl 0 1.3e-13" in deck
    assert " pump_out dummy " in deck and "vmeasure pump_out vctrl 0" in deck
    reference, feedback, starts = model.gain_schedule()
    assert np.allclose(feedback - reference, np.repeat(model.GAIN_OFFSETS, 2))
    assert np.allclose(starts, reference[1::2] - model.GAIN_LEAD)


def test_gain_mode_fails_on_a_dead_band(monkeypatch, tmp_path, capsys):
    Stubs(monkeypatch, tmp_path, dead_band=7)
    with pytest.raises(MeasureError, match="band 7"):
        model.main(["--gain"])
    assert not printed_figures(capsys.readouterr().out)


def test_loop_mode_times_the_pfd_without_the_offset_check(monkeypatch, tmp_path, capsys):
    stubs = Stubs(monkeypatch, tmp_path)
    figures = {"lock_error_ps": 2.0, "power_mw": 1.8, "step_agreement_pct": 3.0, "step_agreement_linear_pct": 4.0,
               "spur_ripple_dbc": -60.0, "spur_edges_dbc": -61.0}
    monkeypatch.setattr(model, "transistor_loop", lambda *arguments: stubs.called("transistor loop", figures))
    model.main(["--loop"])
    printed = printed_figures(capsys.readouterr().out)
    print(f"loop mode calls {stubs.calls}, printed {printed}")
    assert stubs.calls == ["pfd without the offset check", "divider delay", "impedance", "varactors", "charge at 1 levels", "params",
                           "transistor loop"]
    assert printed == figures
    middle = [band_frequency(code, 0.35) for code in range(16)]
    assert stubs.swept == model.search_choices(middle, model.RATIOS[-1])
