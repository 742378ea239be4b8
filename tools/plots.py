"""Draw the datasheet's tuning curves and lock transient from the last sign-off run."""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("typical", "slow", "fast")


def read(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def tuning(run, output):
    figure, axes = plt.subplots(1, 3, figsize=(9, 3.2), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        path = run / "tuning" / corner / "tuning.csv"
        if not path.is_file():
            axis.set_title(f"{corner}: no run")
            continue
        rows = read(path)
        controls = [float(name.split("_")[1].rstrip("V")) for name in rows[0] if name.startswith("f_")]
        for row in rows:
            axis.plot(controls, [float(row[name]) for name in row if name.startswith("f_")], lw=1)
        axis.axhspan(4.00, 4.75, color="0.85", zorder=0)
        axis.set_title(corner)
        axis.set_xlabel("vctrl (V)")
    axes[0].set_ylabel("frequency (GHz)")
    figure.suptitle("Tuning curves of the 16 bands, transistors", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


def lock(run, output):
    path = run / "loop" / "typical" / "phase_error.csv"
    if not path.is_file():
        raise SystemExit(f"{path} is missing; run the loop bench first")
    rows = read(path)
    time = [float(row["reference_edge_ns"]) for row in rows]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    top.plot(time, [float(row["phase_error_ps"]) for row in rows], marker=".", lw=1)
    top.axhspan(-50, 50, color="0.85", zorder=0)
    top.set_ylabel("phase error (ps)")
    bottom.plot(time, [float(row["vctrl_v"]) for row in rows], lw=1)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (ns)")
    top.set_title("Closed loop at typical from a 200 ps step, transistors", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the spec folder of a sign-off run, such as build/signoff/okegyratorsynth/spec")
    parser.add_argument("folder", help="where the pictures go")
    arguments = parser.parse_args()
    run, folder = Path(arguments.run), Path(arguments.folder)
    tuning(run, folder / "tuning_curves.png")
    lock(run, folder / "lock_transient.png")


if __name__ == "__main__":
    main()
