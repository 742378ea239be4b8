"""Tuning curves and the weak-bias start."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure, mismatch, oscillator, spicerun  # noqa: E402

BANDS = range(16)


def main():
    corner = spicerun.corner_from_environment()
    folder = corner.folder
    middle = corner.vdd / 2
    # the middle step is vmid, half the supply, where the band search counts
    controls = (0.15, 0.25, middle, 0.45, 0.55)
    clock = spicerun.cpu_seconds()

    # tuning curves, one run a band from its own operating point
    # A run through all bands reads up to 1% off at the slow corner, because the cell's bias
    # follows a band step or a control step in both directions with a lag of several nanoseconds.
    curves = np.full((len(BANDS), len(controls)), np.nan)
    for band in BANDS:
        found = oscillator.run(corner, folder, [oscillator.Step(band, control) for control in controls], f"tuning_band{band}")
        for index, reading in enumerate(found):
            if reading.alive:
                curves[band, index] = reading.frequency
            else:
                print(f"note: band {band} at {controls[index]:.4g} V has no steady oscillation "
                      f"(swing {reading.swing * 1e3:.1f} then {reading.later * 1e3:.1f} mV)")

    # table of the curves
    ghz = curves / 1e9
    print(f"tuning curves at {corner.name} (GHz), rows are band codes, columns vctrl {', '.join(f'{control:.4g}' for control in controls)} V")
    for band, row in zip(BANDS, ghz):
        print(f"band {band:2d}: " + " ".join(f"{value:6.3f}" for value in row))
    (folder / "tuning.csv").write_text(
        "band," + ",".join(f"f_{control:.4g}V_ghz" for control in controls) + "\n"
        + "".join(f"{band}," + ",".join(f"{value:.5f}" for value in row) + "\n" for band, row in zip(BANDS, ghz)))
    clock = spicerun.cpu_since("tuning curves", clock)

    # start with the core bias cut: each band from a stopped pair, in one run
    steps = [oscillator.Step(band, middle, restart=True) for band in BANDS]
    dead = []
    for band, reading in zip(BANDS, oscillator.run(corner, folder, steps, "weak", weak=True)):
        print(f"band {band:2d} with 60% bias: {reading.frequency / 1e9:.3f} GHz, swing {reading.swing * 1e3:.1f} "
              f"then {reading.later * 1e3:.1f} mV")
        if not reading.alive:
            dead.append(band)
    clock = spicerun.cpu_since("weak-bias run", clock)

    # start with threshold mismatch, from the pair's conductance at resonance with the core bias cut
    # A small-signal run a seed keeps this within a minute. Offsets between the cells split the
    # node1s at the operating point, so a seed that stops the pair shows here as a positive conductance.
    print(f"threshold mismatch {mismatch.SIGMA_ONE_FIN * 1e3:g} mV/sqrt(nfin) on the bias and the pair, seeds {list(mismatch.SEEDS)}")
    conductances = np.full((len(BANDS), len(mismatch.SEEDS)), np.nan)
    for column, seed in enumerate(mismatch.SEEDS):
        found = oscillator.start_conductances(corner, folder, BANDS, middle, oscillator.mismatch_alters(corner, seed), f"start_seed{seed}")
        conductances[:, column] = found[:, 1]
        print(f"seed {seed}, 60% bias at vmid, conductance at resonance (mS): " + " ".join(f"{value * 1e3:+.2f}" for value in found[:, 1]))
    mismatch_dead = measure.dead_bands(conductances)
    worst = np.where(np.isnan(conductances), np.inf, conductances).max(axis=1)
    weakest = int(np.argmax(worst))
    print(f"bands that do not start with every seed: {mismatch_dead}; weakest band {weakest}, "
          f"{worst[weakest] * 1e3:+.2f} mS at its worst seed")
    spicerun.cpu_since("mismatch start check", clock)

    # gain of each band for the pump's current per code
    ratios, gains = [], []
    for band, row in zip(BANDS, curves):
        try:
            ratios.append(measure.slope_ratio(controls, row))
            gains.append(measure.gain_over_frequency(controls, row, middle))
        except measure.MeasureError as error:
            print(f"note: band {band}: {error}")
            ratios.append(np.nan)
            gains.append(np.nan)
    print("band, slope ratio, Kvco/f at vmid (1/V): " + "; ".join(
        f"{band} {ratio:.3f} {gain:.4f}" for band, ratio, gain in zip(BANDS, ratios, gains)))

    # figures
    live = [row[np.isfinite(row)] for row in curves]
    bands = [(float(row.min()), float(row.max())) if row.size >= 2 else None for row in live]
    ends = curves[[0, 1, -2, -1], 2]
    bottom, top = measure.search_reach(ends, 4.00e9, 4.75e9) if np.isfinite(ends).all() else (np.nan, np.nan)
    print(f"bench cpu seconds: {spicerun.cpu_seconds():.1f}")
    print(f"f_low_ghz = {ghz[0, 0]:.4f}")
    print(f"f_high_ghz = {ghz[-1, -1]:.4f}")
    print(f"overlap_pct = {measure.band_overlap(bands):.2f}")
    print(f"search_bottom_pct = {bottom:.3f}")
    print(f"search_top_pct = {top:.3f}")
    if np.isfinite(ratios).all():
        worst = int(np.argmax(ratios))
        print(f"worst slope ratio in band {worst}")
        print(f"slope_ratio = {ratios[worst]:.3f}")
    else:
        print("note: slope_ratio is not printed, because a band has no complete rising curve")
    print(f"weak_bias_dead_bands = {len(dead)}")
    print(f"mismatch_dead_bands = {len(mismatch_dead)}")


if __name__ == "__main__":
    main()
