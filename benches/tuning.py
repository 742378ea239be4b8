"""Tuning curves: 16 bands at 5 control voltages, the VCO loaded by both converters."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure, oscillator, spicerun  # noqa: E402

CONTROLS = (0.15, 0.25, 0.35, 0.45, 0.55)
BANDS = range(16)


def main():
    corner = spicerun.corner_from_environment()
    plan = [(band, control) for band in BANDS for control in CONTROLS]
    found = oscillator.frequencies(corner, corner.folder, plan, "tuning")
    curves = found.reshape(len(BANDS), len(CONTROLS)) / 1e9

    print(f"tuning curves at {corner.name} (GHz), rows are band codes, columns vctrl {', '.join(map(str, CONTROLS))} V")
    for band, row in zip(BANDS, curves):
        print(f"band {band:2d}: " + " ".join(f"{value:6.3f}" for value in row))
    (corner.folder / "tuning.csv").write_text(
        "band," + ",".join(f"f_{control}V_ghz" for control in CONTROLS) + "\n"
        + "".join(f"{band}," + ",".join(f"{value:.5f}" for value in row) + "\n" for band, row in zip(BANDS, curves)))

    bands = [(float(row.min()), float(row.max())) for row in curves]
    falling = [band for band, row in zip(BANDS, curves) if (row[1:] <= row[:-1]).any()]
    if falling:
        print(f"note: vctrl does not raise the frequency monotonically in band(s) {falling}")
    print(f"bench cpu seconds: {spicerun.cpu_seconds():.1f}")
    print(f"f_low_ghz = {bands[0][0]:.4f}")
    print(f"f_high_ghz = {bands[-1][1]:.4f}")
    print(f"overlap_pct = {measure.band_overlap(bands):.2f}")


if __name__ == "__main__":
    main()
