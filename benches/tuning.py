"""Tuning curves of every band."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure, oscillator, spicerun  # noqa: E402

BANDS = oscillator.BANDS


def main():
    corner = spicerun.corner_from_environment()
    folder = corner.folder
    middle = corner.vdd / 2
    # the middle step is vmid, half the supply, where the band search counts
    controls = (0.15, 0.25, middle, 0.45, 0.55)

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


if __name__ == "__main__":
    main()
