"""Readings of the oscillator runs from their recorded outputs."""

import math
from pathlib import Path

import numpy as np
import pytest

from benches import oscillator, spicerun
from benches.measure import MeasureError

STEPS = [oscillator.Step(3, 0.15), oscillator.Step(3, 0.25), oscillator.Step(4, 0.15)]


def corner(folder):
    return spicerun.Corner("typical", "tt", 0.7, 25, 1, 1, 1, folder / "header.spice", folder / "cells.spice", folder)


def write_run(path, steps, frequencies, swings, level=0.35):
    """A recorded run whose clock and differential swing change at each step."""
    starts, windows, stop = oscillator.schedule(steps)
    time = np.arange(0.0, stop + 2e-12, 0.5e-12)
    step = np.searchsorted(starts, time, side="right") - 1
    phase = 2 * math.pi * np.cumsum(np.asarray(frequencies)[step]) * 0.5e-12
    middles = np.array([(begin + end) / 2 for begin, end in windows])
    swing = np.where(time < middles[step], np.array([first for first, _ in swings])[step],
                     np.array([second for _, second in swings])[step])
    clock = level + level * np.sign(np.sin(phase))
    outp = 0.4 + swing / 4 * np.sin(phase)
    outn = 0.4 - swing / 4 * np.sin(phase)
    np.savetxt(path, np.column_stack([time, clock, time, outp, time, outn]))
    return path


def test_readings_give_each_window_its_frequency_and_swing(tmp_path):
    frequencies = [3.0e9, 3.3e9, 4.1e9]
    path = write_run(tmp_path / "scan.txt", STEPS, frequencies, [(0.1, 0.1)] * 3)
    found = oscillator.readings(path, STEPS, 0.35)
    assert [reading.frequency for reading in found] == pytest.approx(frequencies, rel=2e-3)
    assert [reading.swing for reading in found] == pytest.approx([0.1] * 3, rel=0.02)
    assert all(reading.alive for reading in found)


def test_a_decaying_window_is_not_alive_in_either_position(tmp_path):
    for dying in range(3):
        swings = [(0.1, 0.1)] * 3
        swings[dying] = (0.1, 0.06)
        path = write_run(tmp_path / f"scan{dying}.txt", STEPS, [3.0e9, 3.3e9, 4.1e9], swings)
        alive = [reading.alive for reading in oscillator.readings(path, STEPS, 0.35)]
        assert alive == [index != dying for index in range(3)]


def test_schedule_waits_longer_after_a_band_step_and_a_restart():
    steps = [oscillator.Step(3, 0.15), oscillator.Step(3, 0.25), oscillator.Step(4, 0.15), oscillator.Step(5, 0.35, restart=True),
             oscillator.Step(6, 0.35, kick=False), oscillator.Step(7, 0.55, kick=False)]
    starts, windows, stop = oscillator.schedule(steps)
    leads = [begin - start for start, (begin, _) in zip(starts, windows)]
    assert leads == pytest.approx([oscillator.START, oscillator.SETTLE, oscillator.BAND_SETTLE, oscillator.DAMP + oscillator.START,
                                   oscillator.RUNNING_SETTLE, oscillator.BAND_SETTLE])
    assert stop == pytest.approx(windows[-1][1])


def test_a_failed_operating_point_goes_again_with_gmin_stepping(tmp_path, monkeypatch):
    deck = oscillator.deck(corner(tmp_path), tmp_path / "kit.sp", STEPS)
    assert oscillator.SOURCE_STEPPING in deck
    for failure in ("raise", "Warning: source stepping failed"):
        texts = []

        def simulate(text, name, folder):
            texts.append((name, text))
            if len(texts) == 1 and failure == "raise":
                raise oscillator.spicerun.SimulationError(f"{name}: ngspice failed")
            return failure if len(texts) == 1 else "Note: Dynamic gmin stepping completed"

        monkeypatch.setattr(oscillator.spicerun, "run", simulate)
        oscillator.transient(deck, "scan", tmp_path)
        assert [name for name, _ in texts] == ["scan", "scan_gmin"]
        assert oscillator.SOURCE_STEPPING not in texts[1][1] and "klu" in texts[1][1]


def test_a_clean_operating_point_runs_once(tmp_path, monkeypatch):
    names = []
    monkeypatch.setattr(oscillator.spicerun, "run", lambda text, name, folder: names.append(name) or "Note: Source stepping completed")
    oscillator.transient(oscillator.deck(corner(tmp_path), tmp_path / "kit.sp", STEPS), "scan", tmp_path)
    assert names == ["scan"]


def test_a_band_change_kicks_the_pair_only_when_asked():
    steps = [oscillator.Step(3, 0.35), oscillator.Step(4, 0.35), oscillator.Step(5, 0.35, kick=False)]
    kicks = [line for line in oscillator.deck(corner(Path("/tmp")), Path("kit.sp"), steps).splitlines() if line.startswith("ikick")]
    assert kicks[0].count("200u") == 2 * 2


def test_readings_refuse_a_short_or_garbled_file(tmp_path):
    path = write_run(tmp_path / "scan.txt", STEPS[:2], [3.0e9, 3.3e9], [(0.1, 0.1)] * 2)
    with pytest.raises(MeasureError):
        oscillator.readings(path, STEPS, 0.35)
    broken = tmp_path / "broken.txt"
    broken.write_text("0 0.1 0\n1e-12 0.2\n")
    with pytest.raises(MeasureError):
        oscillator.readings(broken, STEPS, 0.35)
    with pytest.raises(MeasureError):
        oscillator.readings(tmp_path / "absent.txt", STEPS, 0.35)


def tank_file(path, conductance, capacitance=20e-15, inductance=60e-9):
    frequency = np.geomspace(1.5e9, 12e9, 80)
    omega = 2 * math.pi * frequency
    impedance = 1 / (conductance + 1j * omega * capacitance + 1 / (1j * omega * inductance))
    np.savetxt(path, np.column_stack([frequency, impedance.real, frequency, impedance.imag]))


def test_start_deck_sets_each_band_code_before_its_sweep(tmp_path):
    text = oscillator.start_deck(corner(tmp_path), tmp_path / "kit.sp", [5, 10], 0.35, ["alter @n.xvco.xp.n1[delvtrand] = 0.001"])
    control = text.split(".control")[1]
    assert control.index("delvtrand") < control.index("alter vband0")
    for band in (5, 10):
        before = control.split(f"wrdata impedance_band{band}.txt")[0].rsplit("ac dec", 1)[0]
        levels = [float(line.split("=")[1]) for line in before.splitlines() if line.startswith("alter vband")][-4:]
        # the kit inverters turn a low source into a set bit
        assert levels == [0.0 if (band >> bit) & 1 else 0.7 for bit in range(4)]
    assert "Nweak" in text
    assert "Nweak" not in oscillator.start_deck(corner(tmp_path), tmp_path / "kit.sp", [5], 0.35, weak=False)


def test_start_readings_give_each_band_its_conductance(tmp_path):
    tank_file(tmp_path / "impedance_band3.txt", -0.4e-3)
    tank_file(tmp_path / "impedance_band4.txt", 0.2e-3, inductance=40e-9)
    found = oscillator.start_readings(tmp_path, [3, 4])
    assert found[:, 1] == pytest.approx([-0.4e-3, 0.2e-3], rel=1e-3)
    assert found[0, 0] < found[1, 0]
    with pytest.raises(MeasureError):
        oscillator.start_readings(tmp_path, [3, 5])
