"""Tuning curves: 16 bands at 5 control voltages, the VCO loaded by both converters."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure, oscillator, spicerun  # noqa: E402

BANDS = range(16)


def main():
    corner = spicerun.corner_from_environment()
    # the middle step is vmid, half the supply, where the band search counts
    controls = (0.15, 0.25, corner.vdd / 2, 0.45, 0.55)
    plan = [(band, control) for band in BANDS for control in controls]
    found = oscillator.frequencies(corner, corner.folder, plan, "tuning", dead_ok=True)
    curves = found.reshape(len(BANDS), len(controls)) / 1e9

    print(f"tuning curves at {corner.name} (GHz), rows are band codes, columns vctrl {', '.join(f'{control:.4g}' for control in controls)} V")
    for band, row in zip(BANDS, curves):
        print(f"band {band:2d}: " + " ".join(f"{value:6.3f}" for value in row))
    (corner.folder / "tuning.csv").write_text(
        "band," + ",".join(f"f_{control:.4g}V_ghz" for control in controls) + "\n"
        + "".join(f"{band}," + ",".join(f"{value:.5f}" for value in row) + "\n" for band, row in zip(BANDS, curves)))

    live = [row[np.isfinite(row)] for row in curves]
    bands = [(float(row.min()), float(row.max())) if row.size >= 2 else None for row in live]
    dead = [band for band, row in zip(BANDS, curves) if not np.isfinite(row).all()]
    if dead:
        print(f"note: band(s) {dead} did not oscillate at every control voltage")
    falling = [band for band, row in zip(BANDS, live) if (row[1:] <= row[:-1]).any()]
    if falling:
        print(f"note: vctrl does not raise the frequency monotonically in band(s) {falling}")
    # the search counts at vmid; the end bands must come within half a step of the range ends there
    middle = curves[:, 2]
    ends = middle[[0, 1, -2, -1]]
    bottom, top = measure.search_reach(ends, 4.00, 4.75) if np.isfinite(ends).all() else (np.nan, np.nan)
    print(f"bench cpu seconds: {spicerun.cpu_seconds():.1f}")
    print(f"search_top_pct = {top:.3f}")
    print(f"search_bottom_pct = {bottom:.3f}")
    print(f"f_low_ghz = {bands[0][0] if bands[0] else np.nan:.4f}")
    print(f"f_high_ghz = {bands[-1][1] if bands[-1] else np.nan:.4f}")
    print(f"overlap_pct = {measure.band_overlap(bands):.2f}")


if __name__ == "__main__":
    main()
