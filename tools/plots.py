"""Datasheet plots"""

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
    found = [(corner, run / "loop" / corner) for corner in CORNERS if (run / "loop" / corner / "phase_error.csv").is_file()]
    if not found:
        raise SystemExit(f"no loop run under {run / 'loop'}; run the loop bench first")
    figure, (error_axis, control_axis, step_axis) = plt.subplots(3, 1, figsize=(6, 6.5))
    for corner, folder in found:
        rows = read(folder / "phase_error.csv")
        time = [float(row["reference_edge_ns"]) for row in rows]
        error_axis.plot(time, [float(row["reference_less_feedback_ps"]) for row in rows], marker=".", ms=3, lw=1, label=corner)
        control_axis.plot(time, [float(row["vctrl_v"]) for row in rows], lw=1, label=corner)
    error_axis.axhspan(-50, 50, color="0.85", zorder=0)
    error_axis.set_ylabel("ref less fb (ps)")
    error_axis.legend(fontsize=7)
    error_axis.set_title("Closed loop on transistors: lock from 50 ps, then a 200 ps step in lock", fontsize=9)
    control_axis.set_ylabel("vctrl at ref edge (V)")
    control_axis.set_xlabel("time (ns)")

    # step response at typical against both models
    path = run / "loop" / "typical" / "step.csv"
    if path.is_file():
        rows = read(path)
        cycles = [int(row["cycle"]) for row in rows]
        for column, label in (("transistor_ps", "transistors"), ("model_ps", "block models"), ("linear_ps", "linear model")):
            step_axis.plot(cycles, [float(row[column]) for row in rows], marker=".", ms=3, lw=1, label=label)
        step_axis.legend(fontsize=7)
    else:
        step_axis.set_title("typical: no step run")
    step_axis.set_xlabel("reference cycles after the step")
    step_axis.set_ylabel("ref less fb (ps)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


def phase_noise(run, output):
    path = run / "noise" / "typical" / "phase_noise.csv"
    if not path.is_file():
        raise SystemExit(f"no noise run at {path}; run the noise bench first")
    rows = read(path)
    frequency = [float(row["frequency_hz"]) for row in rows]
    figure, axis = plt.subplots(figsize=(6, 4))
    for name in rows[0]:
        if name == "frequency_hz":
            continue
        style = {"total": dict(color="k", lw=2), "free_running": dict(color="0.5", ls="--", lw=1)}.get(name, dict(lw=1))
        axis.semilogx(frequency, [float(row[name]) for row in rows], label=name.replace("_", " "), **style)
    axis.plot([1e6], [-80], "kx", ms=8, label="budget, free-running at 1 MHz")
    axis.set_xlabel("offset from 4.5 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_ylim(-170, -50)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=6, ncol=2)
    axis.set_title("Phase noise by source at clk_out, typical (estimate from sensitivities and device noise)", fontsize=8)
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
    phase_noise(run, folder / "phase_noise.png")


if __name__ == "__main__":
    main()
