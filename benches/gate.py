"""Clock gate bench."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import clock_measure, measure, spicerun  # noqa: E402

FREQUENCY = 4.75e9
CEILING = 7.5e9           # the prescaler's rating at fast, above any band the search tries there
CYCLES = 6                # whole clock periods between clk_en toggles
TOGGLES = 16              # eight openings and eight closings
SETTLE = 2e-9             # converter bias and gate state after the start
LATENCY = 4               # periods after a clk_en edge by which the gate must have followed it
AMPLITUDE = 0.04          # oscillator swing at each converter input, as the VCO gives at typical
SOURCE = 1e3              # oscillator output resistance


def toggle_times(period):
    """clk_en edges, each a sixteenth of a period later in the clock's phase than the one before."""
    step = (CYCLES + 1 / TOGGLES) * period
    return [SETTLE + index * step for index in range(TOGGLES)]


def deck(corner, kit, frequency, name):
    vdd = corner.vdd
    period = 1 / frequency
    edges = toggle_times(period)
    stop = edges[-1] + (CYCLES + 2) * period
    points = [(0.0, 0.0)]
    for index, edge in enumerate(edges):
        level = vdd if index % 2 == 0 else 0.0
        points += [(edge - 10e-12, points[-1][1]), (edge + 10e-12, level)]
    wave = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    lines = [f"* clock gate at {frequency / 1e9:.2f} GHz, {corner.name}", spicerun.includes(corner), f'.include "{kit}"', "",
             "* supplies, the blocks' own and the bench's",
             f"vsupply vdd 0 {vdd}", f"vbench vddb 0 {vdd}", "",
             "* bias, with its oscillator and pump references loaded",
             "xbias high icp_ref ivco_ref vbn vmid vdd 0 bias",
             "Ricp vdd icp_ref 20k", "Rivco vdd ivco_ref 5k", "",
             "* oscillator output, a sine behind its output resistance",
             f"vosc_p osc_p 0 sin({vdd / 2} {AMPLITUDE} {frequency})",
             f"vosc_n osc_n 0 sin({vdd / 2} {-AMPLITUDE} {frequency})",
             f"Rosc_p osc_p outp {SOURCE}", f"Rosc_n osc_n outn {SOURCE}", "",
             "* converter at mid-trim, the detector on its two outputs, the gate on the first",
             "xout outp outn low low low high vbn converter_out converter_outb vdd 0 cml_to_cmos",
             "xdetector converter_out converter_outb high low vbn duty_hi vdd 0 duty_detector",
             "xgate converter_out clk_en clk_out vdd 0 clock_gate", "",
             "* output load: the kit's BUFx12f and 1 fF",
             "xload 0 vddb clk_out clk_out_buffered BUFx12f_ASAP7_75t_R",
             "Cload clk_out 0 1f", "",
             "* clk_en from the logic, through two kit inverters",
             f"venable enable_source 0 pwl({wave})",
             "xenable_bar 0 vddb enable_source enable_bar INVx2_ASAP7_75t_R",
             "xenable 0 vddb enable_bar clk_en INVx2_ASAP7_75t_R", "",
             "* wire loads between blocks"]
    for net in ("outp", "outn", "converter_out", "converter_outb", "clk_out", "clk_en", "duty_hi", "vbn", "icp_ref", "ivco_ref", "vmid"):
        lines.append(f"Cw_{net} {net} 0 {{1f*wire_scale*cscale}}")
    lines += ["", "* codes from kit inverters",
              "xhigh 0 vddb 0 high INVx2_ASAP7_75t_R",
              "xlow 0 vddb vddb low INVx2_ASAP7_75t_R", "",
              "* start with the synchroniser cleared, without which the operating point does not converge",
              ".ic v(xgate.second_q)=0 v(xgate.enable)=0 v(xgate.first_precharge)=0", "",
              ".options method=trap klu rshunt=1e10",
              ".control",
              "save converter_out clk_out clk_en",
              f"tran 4p {stop:.6g}",
              f"wrdata {name}.txt v(converter_out) v(clk_out) v(clk_en)",
              f'echo "{spicerun.DONE}"',
              ".endc", ".end", ""]
    return "\n".join(lines), stop


def check(corner, table, frequency):
    """Runt pulses, pulses while closed, missing pulses while open, and the duty shift through the gate."""
    vdd = corner.vdd
    period = 1 / frequency
    time = table["time"]
    clock_rises, clock_falls, _ = clock_measure.swings(time, table["converter_out"], vdd)
    half = clock_measure.narrower_half_period(time, table["converter_out"], vdd)
    if abs(1 / np.median(np.diff(clock_rises)) - frequency) > 0.01 * frequency:
        raise measure.MeasureError(f"the converter does not follow the {frequency / 1e9:.2f} GHz input")
    enable_rises = measure.crossings(time, table["clk_en"], vdd / 2, "rise")
    enable_falls = measure.crossings(time, table["clk_en"], vdd / 2, "fall")
    if enable_rises.size != TOGGLES // 2 or enable_falls.size != TOGGLES // 2:
        raise measure.MeasureError(f"clk_en rose {enable_rises.size} and fell {enable_falls.size} times, not {TOGGLES // 2} each")

    # phases of clk_en against the next clock edge
    phases = [((edge - clock_rises[clock_rises <= edge][-1]) / period) % 1 for edge in np.sort(np.concatenate((enable_rises, enable_falls)))]
    print(f"clk_en edges at clock phases {' '.join(f'{phase:.3f}' for phase in phases)}")

    out = table["clk_out"]
    rises, falls, partial = clock_measure.swings(time, out, vdd)
    runts = clock_measure.runt_pulses(time, out, vdd, half, SETTLE, time[-1])

    # closed: from LATENCY periods after a fall to the next rise, and before the first opening
    closed_starts = np.concatenate(([SETTLE / 2], enable_falls + LATENCY * period))
    closed_stops = np.concatenate((enable_rises, [time[-1]]))
    closed = 0
    for start, stop in zip(closed_starts, closed_stops):
        inside = measure.crossings(time[(time >= start) & (time <= stop)], out[(time >= start) & (time <= stop)], clock_measure.LOW * vdd, "rise")
        closed += inside.size

    # open: every clock pulse that starts LATENCY periods after a rise and ends before the fall
    missing = 0
    shifts = []
    for start, stop in zip(enable_rises + LATENCY * period, enable_falls):
        expected = clock_rises[(clock_rises >= start) & (clock_rises <= stop - period)]
        passed = rises[(rises >= start) & (rises <= stop)]
        missing += max(0, expected.size - passed.size)
        if passed.size >= 2:
            shifts.append(clock_measure.window_duty(passed, falls, start, stop) - clock_measure.window_duty(clock_rises, clock_falls, start, stop))
    if not shifts:
        raise measure.MeasureError("the gate passed no whole clock period while open")
    print(f"{frequency / 1e9:.2f} GHz: {rises.size} pulses at clk_out, {partial.size} partial swings, "
          f"narrower clock half-period {half * 1e12:.1f} ps")
    return runts, closed, missing, float(np.mean(shifts))



def main():
    corner = spicerun.corner_from_environment()
    folder = corner.folder
    kit = spicerun.kit_cells(["INVx2_ASAP7_75t_R", "BUFx12f_ASAP7_75t_R"], folder)
    frequencies = [FREQUENCY] + ([CEILING] if corner.process == "ff" else [])
    totals = np.zeros(3, dtype=int)
    shifts = []
    for frequency in frequencies:
        name = f"gate_{frequency / 1e9:.2f}ghz".replace(".", "p")
        text, _ = deck(corner, kit, frequency, name)
        spicerun.run(text, name, folder)
        table = measure.read_table(folder / f"{name}.txt", ["converter_out", "clk_out", "clk_en"])
        runts, closed, missing, shift = check(corner, table, frequency)
        print(f"{frequency / 1e9:.2f} GHz: runts {runts}, pulses while closed {closed}, pulses missing while open {missing}, "
              f"duty shift through the gate {shift:+.3f} %")
        totals += (runts, closed, missing)
        shifts.append(shift)
    print(f"bench cpu seconds: {spicerun.cpu_seconds():.1f}")
    print(f"runt_pulses = {totals[0]}")
    print(f"closed_pulses = {totals[1]}")
    print(f"missing_pulses = {totals[2]}")
    print(f"gate_duty_shift_pct = {shifts[0]:.4f}")


if __name__ == "__main__":
    main()
