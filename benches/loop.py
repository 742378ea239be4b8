"""Closed loop on transistors: band, N and vctrl preset near lock, then a 200 ps phase step."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure, oscillator, spicerun  # noqa: E402

REFERENCE = 250e6
RATIO = 19
TARGET = RATIO * REFERENCE
PHASE_STEP = 200e-12
SETTLE_RUN = 260e-9       # closed-loop time after the step
LOCK_CYCLES = 20
STANDINS = {"vco": "vco_standin", "divider": "divider_standin", "pfd": "pfd_standin", "charge_pump": "charge_pump_standin"}


def operating_point(corner, folder):
    """Band as the band search picks it at mid-control, vctrl for the target and the gain there.

    The search sets the band bits from the top, keeps a bit while the count is at or
    below the target, and then takes the nearer of the last code kept and the next one.
    """
    middle = corner.vdd / 2
    counted = {}

    def count(band):
        if band not in counted:
            counted[band] = oscillator.frequencies(corner, folder, [(band, middle)], "band_search")[0]
        return counted[band]

    band = 0
    for bit in (8, 4, 2, 1):
        if count(band | bit) <= TARGET:
            band |= bit
    nearest = [band] + [band + 1] * (band < 15)
    band = min(nearest, key=lambda code: abs(count(code) - TARGET))
    print("band search at vmid (GHz): " + " ".join(f"{code}:{value / 1e9:.3f}" for code, value in sorted(counted.items())))
    controls = np.linspace(0.15, 0.55, 5)
    curve = oscillator.frequencies(corner, folder, [(band, float(control)) for control in controls], "control_scan")
    print(f"band {band} control scan (GHz): " + " ".join(f"{value / 1e9:.3f}" for value in curve))
    if not (curve.min() <= TARGET <= curve.max()):
        raise measure.MeasureError(f"band {band} spans {curve.min() / 1e9:.3f} to {curve.max() / 1e9:.3f} GHz, not {TARGET / 1e9} GHz")
    order = np.argsort(curve)
    control = float(np.interp(TARGET, curve[order], controls[order]))
    gain = float(np.interp(control, (controls[:-1] + controls[1:]) / 2, np.diff(curve) / np.diff(controls)))
    print(f"preset: band {band}, vctrl {control:.4f} V, gain {gain / 1e9:.2f} GHz/V")
    return band, control, gain


def loop_deck(corner, kit, band, control, reference_start, stop, standins=()):
    """The analog top with its stimulus; the reference starts toggling at reference_start."""
    vdd = corner.vdd
    composing = [name for name in ("vco.sp", "divider.sp") if name[:-3] not in standins] + ["okegyratorsynth.sp"]
    top = (spicerun.ROOT / "spice" / "okegyratorsynth.sp").read_text()
    extra = []
    for block in standins:
        top = top.replace(f" {block}\n", f" {STANDINS[block]}\n")
        extra.append(f'.include "{spicerun.ROOT / "benches" / "standins" / (STANDINS[block] + ".sp")}"')
    if standins:
        (corner.folder / "top_with_standins.sp").write_text(top)
        composing = composing[:-1]
        extra.append(f'.include "{corner.folder / "top_with_standins.sp"}"')
    codes = {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
    codes |= {"swallow0": 1, "swallow1": 1, "trim0": 0, "trim1": 0, "trim2": 0, "trim3": 1,
              "enable": 1, "preset": 0, "det_en": 1, "det_swap": 0}
    enable_time = reference_start - 1e-9
    ports = ("ref_in clk_out pre_clk duty_hi band0 band1 band2 band3 swallow0 swallow1 trim0 trim1 trim2 trim3 "
             "enable preset pfd_en det_en det_swap vdd 0")
    lines = [f"* closed loop at {corner.name}", spicerun.includes(corner, *composing), *extra, f'.include "{kit}"', "",
             "* supplies, the block's own and the bench's",
             f"vsupply vdd 0 {vdd}", f"vbench vddb 0 {vdd}", "",
             "* the synthesizer", f"xtop {ports} okegyratorsynth", "",
             "* output load",
             "xload 0 vddb clk_out clk_out_buffered BUFx12f_ASAP7_75t_R",
             "Cload clk_out 0 1f",
             "Cload_pre pre_clk 0 1f", "",
             "* reference through a kit inverter; its source is the complement",
             f"vreference reference_in 0 pulse({vdd} 0 {reference_start - 10e-12:.6g} 20p 20p {0.5 / REFERENCE - 20e-12:.6g} {1 / REFERENCE:.6g})",
             "xreference 0 vddb reference_in ref_in INVx2_ASAP7_75t_R", "",
             "* PFD release",
             f"venable_pfd pfd_en_in 0 pwl(0 {vdd} {enable_time:.6g} {vdd} {enable_time + 20e-12:.6g} 0)",
             "xpfd_en 0 vddb pfd_en_in pfd_en INVx2_ASAP7_75t_R", "",
             "* static codes from kit inverters",
             "xhigh 0 vddb 0 high INVx2_ASAP7_75t_R",
             "xlow 0 vddb vddb low INVx2_ASAP7_75t_R"]
    lines += [f"Rcode_{name} {'high' if value else 'low'} {name} 10" for name, value in codes.items()]
    lines += ["", "* start near lock",
              f".ic v(xtop.vctrl)={control:.6g} v(xtop.xfilter.zero)={control:.6g}",
              "" if "vco" in standins else ".ic v(xtop.xvco.xp.node1)=0.5 v(xtop.xvco.xn.node1)=0.4",
              "* the divider's state nodes low, without which the operating point does not converge",
              "" if "divider" in standins else (".ic v(xtop.xdivider.xprescaler.q1_bar)=0 v(xtop.xdivider.xprescaler.q2)=0 "
                                                "v(xtop.xdivider.xprescaler.q3_bar)=0 v(xtop.xdivider.xprogram_counter.a)=0 "
                                                "v(xtop.xdivider.xprogram_counter.b_bar)=0 v(xtop.xdivider.xswallow_counter.first_bar)=0 "
                                                "v(xtop.xdivider.xswallow_counter.second)=0"), "",
              "* rshunt gives every node a 10 Gohm path to ground, so the operating point converges at every corner",
              ".options method=trap klu rshunt=1e10",
              ".control",
              "save ref_in xtop.fb_clk xtop.vctrl i(vsupply)",
              f"tran 4p {stop:.6g}",
              "wrdata loop.txt v(ref_in) v(xtop.fb_clk) v(xtop.vctrl) i(vsupply)",
              f'echo "{spicerun.DONE}"',
              ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--standin", default="", help="comma-separated blocks to replace by behavioural stand-ins")
    arguments = parser.parse_args()
    standins = [name for name in arguments.standin.split(",") if name]
    unknown = set(standins) - set(STANDINS)
    if unknown:
        parser.error(f"no stand-in for {', '.join(sorted(unknown))}")

    corner = spicerun.corner_from_environment()
    folder = corner.folder
    kit = spicerun.kit_cells(["INVx2_ASAP7_75t_R", "BUFx12f_ASAP7_75t_R"], folder)
    if "vco" in standins:
        band, control, gain = 7, 0.35, 2e9
        print("behavioural oscillator: preset band 7 and its centre, 0.35 V")
    else:
        band, control, gain = operating_point(corner, folder)

    # find where the feedback edges fall with the PFD held in reset, and trim vctrl once
    # so that the free-running feedback clock sits on the reference frequency
    first = 24e-9
    for attempt in range(2):
        text = loop_deck(corner, kit, band, control, first + 100e-9, first, standins)
        spicerun.run(text, f"free_run{attempt}", folder)
        free = measure.read_table(folder / "loop.txt", ["ref_in", "fb_clk", "vctrl", "supply"])
        feedback = measure.crossings(free["time"], free["fb_clk"], corner.vdd / 2, "rise")
        late = feedback[feedback > first - 9e-9]
        if late.size < 2:
            raise measure.MeasureError(f"the divider gave {feedback.size} feedback edges in {first * 1e9:.0f} ns")
        period = float(np.diff(late).mean())
        print(f"free-running feedback period {period * 1e9:.4f} ns ({RATIO / period / 1e9:.4f} GHz at the VCO) at vctrl {control:.4f} V")
        if attempt == 0:
            control += (TARGET - RATIO / period) / gain
            print(f"vctrl trimmed to {control:.4f} V")
    next_edge = late[-1] + period
    reference_start = next_edge - PHASE_STEP

    # close the loop with the reference leading the next feedback edge
    stop = reference_start + SETTLE_RUN
    spicerun.run(loop_deck(corner, kit, band, control, reference_start, stop, standins), "closed_loop", folder)
    run = measure.read_table(folder / "loop.txt", ["ref_in", "fb_clk", "vctrl", "supply"])
    level = corner.vdd / 2
    reference = measure.crossings(run["time"], run["ref_in"], level, "rise")
    feedback = measure.crossings(run["time"], run["fb_clk"], level, "rise")
    reference = reference[reference < stop - 2e-9]
    errors = measure.phase_errors(reference, feedback)
    lock_error = measure.lock_error(reference, feedback, LOCK_CYCLES)
    window = (reference[-LOCK_CYCLES], reference[-1])
    power = measure.average_power(run["time"], -run["supply"], corner.vdd, *window)

    (folder / "phase_error.csv").write_text("reference_edge_ns,phase_error_ps,vctrl_v\n" + "".join(
        f"{edge * 1e9:.4f},{error * 1e12:.3f},{np.interp(edge, run['time'], run['vctrl']):.5f}\n"
        for edge, error in zip(reference, errors)))
    print(f"initial phase error {errors[0] * 1e12:.1f} ps, final {errors[-1] * 1e12:.1f} ps over {len(reference)} reference cycles")
    print(f"vctrl from {control:.4f} V to {np.interp(reference[-1], run['time'], run['vctrl']):.4f} V")
    if standins:
        print(f"stand-ins in this run: {', '.join(standins)}; its figures are not the transistor loop's")
    print(f"bench cpu seconds: {spicerun.cpu_seconds():.1f}")
    print(f"lock_error_ps = {lock_error * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    main()
