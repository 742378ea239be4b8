"""Frequency drift at a fixed band code over temperature and supply, against the band's margin.

The margin is the control range left on the tighter side of the lock point, less half a band step
and less the whole drift span, so that a band searched at one end of the temperature and supply
ranges still holds lock at the other.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure, oscillator, spicerun  # noqa: E402

TEMPERATURES = (-40.0, 125.0)
SUPPLIES = (0.665, 0.735)
TARGETS = (4.00e9, 4.75e9)


def main():
    corner = spicerun.corner_from_environment()
    folder = corner.folder
    controls = (0.15, corner.vdd / 2, 0.55)

    # pick the band the search would take for each end of the output range at this corner
    middle = corner.vdd / 2
    scan = oscillator.frequencies(corner, folder, [(band, middle) for band in range(16)], "drift_band_scan")
    worst = np.inf
    for target in TARGETS:
        band = int(np.argmin(np.abs(scan - target)))
        found = oscillator.frequencies(corner, folder, [(band, control) for control in controls], f"drift_{band}_nominal")
        low, centre, high = found
        # the step to the neighbouring band, half of which the search can leave
        neighbours = [scan[other] for other in (band - 1, band + 1) if 0 <= other < 16]
        half_step = max(abs(np.log(other / scan[band])) for other in neighbours) / 2
        drifts, stopped = [], []
        for temp in TEMPERATURES:
            for vdd in SUPPLIES:
                moved = oscillator.frequencies(corner, folder, [(band, vdd / 2)], f"drift_{band}_{temp:g}C_{vdd:g}V", temp, vdd,
                                               dead_ok=True)[0]
                if np.isnan(moved):
                    print(f"band {band} at {temp:g} C, {vdd:g} V: no oscillation")
                    stopped.append((temp, vdd))
                    continue
                drifts.append(np.log(moved / centre))
                print(f"band {band} at {temp:g} C, {vdd:g} V: {moved / 1e9:.4f} GHz ({100 * drifts[-1]:+.2f} %)")
        if stopped:
            # an oscillator that stops has no room left at all
            print(f"band {band} stops at {stopped}, so its margin is counted as -100 %")
            worst = min(worst, -1.0)
            continue
        margin = measure.drift_margin(low, centre, high, half_step, drifts)
        print(f"band {band} for {target / 1e9:.2f} GHz: {low / 1e9:.4f} / {centre / 1e9:.4f} / {high / 1e9:.4f} GHz at "
              f"vctrl 0.15 / vmid / 0.55 V, half step {100 * half_step:.2f} %, drift {100 * min(drifts):+.2f} to "
              f"{100 * max(drifts):+.2f} %, margin {100 * margin:.2f} %")
        worst = min(worst, margin)
    print(f"bench cpu seconds: {spicerun.cpu_seconds():.1f}")
    print(f"drift_margin_pct = {100 * worst:.3f}")


if __name__ == "__main__":
    main()
