"""Hold of the band set over temperature and supply."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure, oscillator, spicerun  # noqa: E402

EXTREMES = ((-40.0, 0.665), (-40.0, 0.735), (125.0, 0.665), (125.0, 0.735))
TARGETS = (4.00e9, 4.25e9, 4.50e9, 4.75e9)
BANDS = range(16)


def label(extreme):
    return f"{extreme[0]:g} C, {extreme[1]:g} V"


def measured(corner, folder, steps, name, temp, vdd):
    """Frequency of each step; a step without settled oscillation is run again alone before it counts, or counts as dead."""
    readings = oscillator.run(corner, folder, steps, name, temp, vdd)
    found = []
    for index, (step, reading) in enumerate(zip(steps, readings)):
        if not reading.settled:
            print(f"note: band {step.band} at {step.control:.4g} V, {temp:g} C, {vdd:g} V lost its swing or had not settled after a step; "
                  "running it alone")
            reading = oscillator.run(corner, folder, [step], f"{name}_alone{index}", temp, vdd)[0]
        found.append(reading.frequency if reading.alive else np.nan)
    return np.array(found)


def main():
    corner = spicerun.corner_from_environment()
    folder = corner.folder

    # every band at vmid at each extreme, in one run with rising codes
    # The pair runs on through each band change. A kick there can quench it and costs a longer wait.
    middle = {}
    for temp, vdd in EXTREMES:
        steps = [oscillator.Step(band, vdd / 2, kick=False) for band in BANDS]
        middle[(temp, vdd)] = measured(corner, folder, steps, f"drift_middle_{temp:g}C_{vdd:g}V", temp, vdd)
        print(f"vmid at {label((temp, vdd))} (GHz): " + " ".join(f"{value / 1e9:.3f}" for value in middle[(temp, vdd)]))

    dead = [(band, extreme) for extreme, row in middle.items() for band in BANDS if not np.isfinite(row[band])]
    if dead:
        print("bands without oscillation at vmid: " + ", ".join(f"{band} at {label(extreme)}" for band, extreme in dead))
        print(f"bench cpu seconds: {spicerun.cpu_seconds():.1f}")
        # a band that stops has no room left at all
        print("hold_margin_pct = -100")
        return

    # the ends of the control range for every band that a target picks anywhere
    picked = sorted({measure.pick(row, target) for row in middle.values() for target in TARGETS})
    print(f"bands picked by {', '.join(f'{target / 1e9:.2f}' for target in TARGETS)} GHz at the four extremes: {picked}")
    low = {extreme: np.full(len(BANDS), np.nan) for extreme in EXTREMES}
    high = {extreme: np.full(len(BANDS), np.nan) for extreme in EXTREMES}
    for temp, vdd in EXTREMES:
        steps = [oscillator.Step(band, control) for band in picked for control in (0.15, 0.55)]
        found = measured(corner, folder, steps, f"drift_ends_{temp:g}C_{vdd:g}V", temp, vdd)
        low[(temp, vdd)][picked] = found[0::2]
        high[(temp, vdd)][picked] = found[1::2]
    for band in picked:
        print(f"band {band:2d} 0.15 V / vmid / 0.55 V (GHz): " + ";  ".join(
            f"{low[extreme][band] / 1e9:.3f} {middle[extreme][band] / 1e9:.3f} {high[extreme][band] / 1e9:.3f}" for extreme in EXTREMES))
        spread = np.log(max(middle[extreme][band] for extreme in EXTREMES) / min(middle[extreme][band] for extreme in EXTREMES))
        print(f"band {band:2d}: vmid moves by {100 * spread:.2f} % over the extremes")

    if any(not np.isfinite(side[extreme][band]) for side in (low, high) for extreme in EXTREMES for band in picked):
        print(f"bench cpu seconds: {spicerun.cpu_seconds():.1f}")
        print("hold_margin_pct = -100")
        return
    margin, found = measure.hold_margin(middle, low, high, TARGETS)
    band, chosen, running, worst = min(found, key=lambda item: item[3])
    print(f"tightest: band {band} picked at {label(chosen)} and run at {label(running)}, {worst:.2f} %")
    print(f"bench cpu seconds: {spicerun.cpu_seconds():.1f}")
    print(f"hold_margin_pct = {margin:.3f}")


if __name__ == "__main__":
    main()
