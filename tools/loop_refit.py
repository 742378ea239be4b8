"""Loop figures of a finished run"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loop_model, measure, model  # noqa: E402

LINE = re.compile(r"^lock point N = (\d+), band (\d+) at ([0-9.]+) V( \(lock\))?: Kvco ([0-9.]+) GHz/V, Icp ([0-9.]+) uA, "
                  r"bandwidth ([0-9.]+) MHz, phase margin ([0-9.-]+) deg$")


def read_params(path):
    """Name and value of each line of a model.params file."""
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2:
            raise measure.MeasureError(f"{path}, line {number}: cannot read {line!r}")
        try:
            found[fields[0]] = float(fields[1])
        except ValueError:
            raise measure.MeasureError(f"{path}, line {number}: {fields[1]!r} is not a number") from None
    return found


def read_points(log):
    """(ratio, band, lock or end, printed vctrl, Kvco, Icp, bandwidth, margin) of each loop line of a bench's log."""
    points = []
    for line in Path(log).read_text().splitlines():
        if line.startswith("lock point N = ") and " at " in line and "Kvco" in line:
            found = LINE.match(line.strip())
            if not found:
                raise measure.MeasureError(f"{log}: cannot read {line.strip()!r}")
            ratio, band, level, lock, kvco, icp, width, margin = found.groups()
            points.append((int(ratio), int(band), lock is not None, float(level), float(kvco) * 1e9, float(icp) * 1e-6,
                           float(width), float(margin)))
    if not points:
        raise measure.MeasureError(f"{log} holds no loop line")
    return points


def curve_of(params, band):
    count = int(params["vctrl_points"])
    controls = [params[f"vctrl_{index}"] for index in range(count)]
    return model.Curve(controls, [params[f"vco_hz_{band}_{index}"] for index in range(count)])


def pump_of(folder, band):
    """vctrl grid and the UP and DN currents, read as the model bench reads its pump sweep."""
    tables = {name: measure.read_table(Path(folder) / f"pump_{name}_{band}.txt", ["current"] + (["vmid"] if name == "off" else []))
              for name in ("up", "dn", "off")}
    control = tables["off"]["time"]
    for name, table in tables.items():
        if not np.allclose(table["time"], control):
            raise measure.MeasureError(f"pump sweep {name} of band {band} does not share the vctrl grid")
    leak = tables["off"]["current"]
    return control, tables["up"]["current"] - leak, leak - tables["dn"]["current"]


def gain_of(folder):
    """Levels and the pump's gain at lock over its weaker source's DC current, from the run's pump_gain.csv."""
    path = Path(folder) / "pump_gain.csv"
    try:
        table = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if table.shape[1] != 5 or table.shape[0] < 1 or not np.all(np.isfinite(table)) or np.any(table[:, 4] <= 0):
        raise measure.MeasureError(f"{path}: expected rows of five finite columns with a positive ratio")
    order = np.argsort(table[:, 1])
    return table[order, 1], table[order, 4]


def refit(folder):
    """Old and new figures of every loop line in a model or loop bench's folder."""
    folder = Path(folder)
    params = read_params(folder / "model.params")
    network = (params["filter_r_ohm"], params["filter_c1_farad"], params["filter_c2_farad"])
    rows = []
    for ratio, band, lock, printed, kvco_printed, icp_printed, width, margin in read_points(folder / "command.log"):
        curve = curve_of(params, band)
        level = curve.lock(ratio * model.REFERENCE) if lock else printed
        control, up, down = pump_of(folder, band)
        gain = gain_of(folder)
        icp = min(np.interp(level, control, up), np.interp(level, control, down)) * np.interp(level, *gain)
        loop = loop_model.Loop(float(icp), *network, curve.slope(level), ratio, model.REFERENCE)
        # check the rebuilt loop against the log's own rounding
        if abs(loop.kvco / kvco_printed - 1) > 1e-3 or abs(loop.icp / icp_printed - 1) > 1e-3 or abs(level - printed) > 6e-5:
            raise measure.MeasureError(f"N = {ratio}, band {band} at {printed} V: rebuilt Kvco {loop.kvco:.4g}, Icp "
                                       f"{loop.icp:.4g} at {level:.4f} V differ from the log")
        rows.append((ratio, band, lock, level, loop, width, margin,
                     loop_model.bandwidth(loop) / 1e6, loop_model.phase_margin(loop)))
    return rows


def main():
    parser = argparse.ArgumentParser(description="bandwidth and phase margin of a finished run with the present loop model")
    parser.add_argument("folders", nargs="+", type=Path, help="model or loop bench folders holding command.log, model.params "
                        "and the pump sweeps")
    arguments = parser.parse_args()
    for folder in arguments.folders:
        print(f"{folder}:")
        rows = refit(folder)
        for ratio, band, lock, level, loop, width, margin, new_width, new_margin in rows:
            print(f"  N = {ratio}, band {band} at {level:.4f} V{' (lock)' if lock else ''}: bandwidth {width:.2f} -> "
                  f"{new_width:.2f} MHz, phase margin {margin:.1f} -> {new_margin:.1f} deg")
        locks = [row for row in rows if row[2]]
        ends = [row for row in rows if not row[2]]
        print(f"  bandwidth_mhz = {loop_model.worst_of([row[7] for row in locks], low=8, high=16):.3f}")
        print(f"  phase_margin_deg = {min(row[8] for row in locks):.2f}")
        if ends:
            print(f"  bandwidth_ends_low_mhz = {min(row[7] for row in ends):.3f}")
            print(f"  bandwidth_ends_high_mhz = {max(row[7] for row in ends):.3f}")
            print(f"  phase_margin_ends_deg = {min(row[8] for row in ends):.2f}")
        step = folder / "step.csv"
        if step.is_file():
            table = np.loadtxt(step, delimiter=",", skiprows=1, ndmin=2)
            if table.shape[1] != 4 or not np.all(np.isfinite(table)):
                raise measure.MeasureError(f"{step}: expected four finite columns")
            linear = loop_model.phase_step(locks[-1][4], model.PHASE_STEP, model.STEP_CYCLES)
            agreement = loop_model.step_agreement(table[:, 1] * 1e-12, linear, model.PHASE_STEP, model.STEP_CYCLES)
            print(f"  step_agreement_linear_pct = {agreement:.4f} (the run's own linear column gave "
                  f"{loop_model.step_agreement(table[:, 1], table[:, 3], model.PHASE_STEP * 1e12, model.STEP_CYCLES):.4f})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
