"""Start bench figures"""

import math

import numpy as np
import pytest

from benches import mismatch, oscillator, spicerun, start
from benches.measure import MeasureError

LIVE = oscillator.Reading(4.2e9, 0.30, 0.30)
DYING = oscillator.Reading(4.2e9, 0.30, 0.20)
STOPPED = oscillator.Reading(math.nan, 0.001, 0.001)


def corner(folder):
    return spicerun.Corner("typical", "tt", 0.7, 25, 1, 1, 1, folder / "header.spice", folder / "cells.spice", folder)


# weak-bias run
def test_weak_dead_names_the_bands_without_a_steady_clock():
    print("bands 1 and 3 stop, the others run")
    assert start.weak_dead([0, 1, 2, 3], [LIVE, DYING, LIVE, STOPPED]) == [1, 3]
    assert start.weak_dead([3, 2, 1, 0], [LIVE, DYING, LIVE, STOPPED]) == [2, 0]
    assert start.weak_dead(range(2), [LIVE, LIVE]) == []


def test_weak_dead_refuses_a_short_run():
    with pytest.raises(MeasureError):
        start.weak_dead(range(16), [LIVE] * 15)


# mismatch check
@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_weakest_takes_the_worst_seed_of_each_band(order):
    print("band 1 has the least negative conductance at its worst seed, -0.2 mS")
    conductances = np.array([[-3e-3, -1e-3], [-0.2e-3, -4e-3], [-2e-3, -0.5e-3]])[:, order]
    assert start.weakest(conductances) == (1, pytest.approx(-0.2e-3))
    assert start.weakest(conductances[::-1]) == (1, pytest.approx(-0.2e-3))
    assert start.weakest(conductances[[0, 2, 1]]) == (2, pytest.approx(-0.2e-3))


def test_weakest_ranks_a_positive_conductance_and_no_resonance_last():
    assert start.weakest([[-1e-3, 0.3e-3], [-2e-3, -2e-3]]) == (0, pytest.approx(0.3e-3))
    assert start.weakest([[-1e-3, 0.3e-3], [-2e-3, math.nan]]) == (1, math.inf)


@pytest.mark.parametrize("conductances", [[], [-1e-3, -2e-3], [[[-1e-3]]]])
def test_weakest_refuses_a_garbled_table(conductances):
    with pytest.raises(MeasureError):
        start.weakest(conductances)


# whole bench with recorded answers in place of ngspice
def run_bench(tmp_path, monkeypatch, capsys, restart, conductance):
    """Run main with restart(band) as each band's weak-bias reading and conductance(band, seed) in siemens."""
    def run(corner, folder, steps, name, weak=False):
        assert weak and all(step.restart for step in steps)
        return [restart(step.band) for step in steps]

    def conductances(corner, folder, bands, control, alters, name):
        seed = int(name.removeprefix("start_seed"))
        return np.array([[4e9 + band * 5e7, conductance(band, seed)] for band in bands])

    monkeypatch.setattr(spicerun, "corner_from_environment", lambda: corner(tmp_path))
    monkeypatch.setattr(oscillator, "run", run)
    monkeypatch.setattr(oscillator, "mismatch_alters", lambda corner, seed: [f"* seed {seed}"])
    monkeypatch.setattr(oscillator, "start_conductances", conductances)
    start.main()
    printed = capsys.readouterr().out
    print(printed)
    return dict(line.split(" = ") for line in printed.splitlines() if " = " in line)


def test_bench_prints_both_counts(tmp_path, monkeypatch, capsys):
    worst_seed = mismatch.SEEDS[3]
    figures = run_bench(tmp_path, monkeypatch, capsys, lambda band: STOPPED if band in (4, 9) else LIVE,
                        lambda band, seed: 0.1e-3 if (band, seed) == (15, worst_seed) else -1e-3 - band * 1e-5)
    assert figures == {"weak_bias_dead_bands": "2", "mismatch_dead_bands": "1"}


def test_bench_prints_zero_when_every_band_starts(tmp_path, monkeypatch, capsys):
    figures = run_bench(tmp_path, monkeypatch, capsys, lambda band: LIVE, lambda band, seed: -1e-3)
    assert figures == {"weak_bias_dead_bands": "0", "mismatch_dead_bands": "0"}


def test_bench_stops_on_a_missing_sweep(tmp_path, monkeypatch, capsys):
    def missing(band, seed):
        raise MeasureError("impedance_band3.txt is missing")

    with pytest.raises(MeasureError):
        run_bench(tmp_path, monkeypatch, capsys, lambda band: LIVE, missing)
