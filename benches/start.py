"""Oscillator start with the core bias cut."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure, mismatch, oscillator, spicerun  # noqa: E402


def weak_dead(bands, readings):
    """Bands whose window after the restart holds no steady oscillation."""
    bands = list(bands)
    if len(readings) != len(bands):
        raise measure.MeasureError(f"{len(readings)} readings for {len(bands)} bands")
    return [band for band, reading in zip(bands, readings) if not reading.alive]


def weakest(conductances):
    """Band whose worst seed leaves the least negative conductance at resonance, and that conductance.

    A band without resonance (nan) counts as infinitely weak.
    """
    values = np.asarray(conductances, dtype=float)
    if values.ndim != 2 or values.size == 0:
        raise measure.MeasureError(f"conductances must hold a row a band and a column a seed, got shape {values.shape}")
    worst = np.where(np.isnan(values), np.inf, values).max(axis=1)
    band = int(np.argmax(worst))
    return band, float(worst[band])


def main():
    corner = spicerun.corner_from_environment()
    folder = corner.folder
    middle = corner.vdd / 2
    clock = spicerun.cpu_seconds()

    # restart each band from a stopped pair at vmid, in one run
    steps = [oscillator.Step(band, middle, restart=True) for band in oscillator.BANDS]
    readings = oscillator.run(corner, folder, steps, "weak", weak=True)
    for band, reading in zip(oscillator.BANDS, readings):
        print(f"band {band:2d} with 60% bias: {reading.frequency / 1e9:.3f} GHz, swing {reading.swing * 1e3:.1f} "
              f"then {reading.later * 1e3:.1f} mV")
    dead = weak_dead(oscillator.BANDS, readings)
    clock = spicerun.cpu_since("weak-bias run", clock)

    # solve the pair's conductance at resonance for each threshold-offset seed
    # A small-signal run a seed keeps this within a minute. Offsets between the cells split the
    # node1s at the operating point, so a seed that stops the pair shows here as a positive conductance.
    print(f"threshold mismatch {mismatch.SIGMA_ONE_FIN * 1e3:g} mV/sqrt(nfin) on the bias and the pair, seeds {list(mismatch.SEEDS)}")
    conductances = np.full((len(oscillator.BANDS), len(mismatch.SEEDS)), np.nan)
    for column, seed in enumerate(mismatch.SEEDS):
        found = oscillator.start_conductances(corner, folder, oscillator.BANDS, middle,
                                              oscillator.mismatch_alters(corner, seed), f"start_seed{seed}")
        conductances[:, column] = found[:, 1]
        print(f"seed {seed}, 60% bias at vmid, conductance at resonance (mS): " + " ".join(f"{value * 1e3:+.2f}" for value in found[:, 1]))
    mismatch_dead = measure.dead_bands(conductances)
    band, worst = weakest(conductances)
    print(f"bands that do not start with every seed: {mismatch_dead}; weakest band {band}, {worst * 1e3:+.2f} mS at its worst seed")
    spicerun.cpu_since("mismatch start check", clock)

    # figures
    print(f"bench cpu seconds: {spicerun.cpu_seconds():.1f}")
    print(f"weak_bias_dead_bands = {len(dead)}")
    print(f"mismatch_dead_bands = {len(mismatch_dead)}")


if __name__ == "__main__":
    main()
