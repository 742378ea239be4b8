"""Oscillator runs: the VCO with both converters, stepped through band codes and control voltages."""

import numpy as np

from benches import measure, spicerun

BAND_SETTLE = 1.2e-9     # after a band step, before counting edges
CONTROL_SETTLE = 0.6e-9  # after a control step alone
WINDOW = 0.9e-9          # edges counted in each step
START = 2.0e-9           # oscillator start-up from enable
EDGE = 20e-12            # code and control edges


def _pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def _steps_pwl(levels, starts):
    """A waveform that holds each level from its start, moving in EDGE at each start."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        points += [(starts[index] - EDGE, levels[index - 1]), (starts[index], levels[index])]
    return _pwl(points)


def schedule(plan):
    """Start and counting window of each (band, vctrl) step."""
    starts, windows, time, previous = [], [], START, None
    for band, _ in plan:
        settle = BAND_SETTLE if band != previous else CONTROL_SETTLE
        starts.append(time)
        windows.append((time + settle, time + settle + WINDOW))
        time += settle + WINDOW
        previous = band
    return starts, windows, time


def deck(corner, kit, plan, extra=""):
    """Deck that holds each (band, vctrl) of plan for one step and records clk_out."""
    starts, _, stop = schedule(plan)
    vdd = corner.vdd
    lines = [f"* oscillator scan at {corner.name}", spicerun.includes(corner, "vco.sp"), f'.include "{kit}"', "",
             "* supplies, the block's own and the bench's",
             f"vsupply vdd 0 {vdd}", f"vbench vddb 0 {vdd}", "",
             "* bias, oscillator and both converters at mid-trim",
             "xbias enable icp_ref ivco_ref vbn vmid vdd 0 bias",
             "xvco outp outn vctrl band0 band1 band2 band3 ivco_ref enable vdd 0 vco",
             "xout outp outn low low low high vbn clk_out clk_outb vdd 0 cml_to_cmos",
             "xfeed outp outn low low low high vbn div_clk div_clkb vdd 0 cml_to_cmos", "",
             "* next stages: the output buffer and the prescaler",
             "xload 0 vddb clk_out clk_out_buffered BUFx12f_ASAP7_75t_R",
             "Cload clk_out 0 1f",
             "xprescaler div_clk low pre_clk vdd 0 prescaler", "",
             "* wire loads between blocks"]
    for net in ("outp", "outn", "clk_out", "clk_outb", "div_clk", "div_clkb", "pre_clk", "icp_ref", "ivco_ref", "vbn", "vmid",
                "vctrl", "band0", "band1", "band2", "band3"):
        lines.append(f"Cw_{net} {net} 0 {{1f*wire_scale*cscale}}")
    lines += ["", "* codes through kit inverters; each source is the complement of its code"]
    for bit in range(4):
        levels = [vdd * (1 - ((band >> bit) & 1)) for band, _ in plan]
        lines.append(f"vband{bit}_in band{bit}_in 0 {_steps_pwl(levels, starts)}")
        lines.append(f"xband{bit} 0 vddb band{bit}_in band{bit} INVx2_ASAP7_75t_R")
    lines += [f"venable_in enable_in 0 {_pwl([(0, vdd), (0.2e-9, vdd), (0.2e-9 + EDGE, 0)])}",
              "xenable 0 vddb enable_in enable INVx2_ASAP7_75t_R",
              "xhigh 0 vddb 0 high INVx2_ASAP7_75t_R",
              "xlow 0 vddb vddb low INVx2_ASAP7_75t_R", "",
              "* control voltage",
              f"vcontrol vctrl_source 0 {_steps_pwl([level for _, level in plan], starts)}",
              "Rcontrol vctrl_source vctrl 1k", extra, "",
              ".options method=trap klu",
              ".control",
              "save clk_out",
              f"tran 4p {stop:.6g}",
              "wrdata scan.txt v(clk_out)",
              f'echo "{spicerun.DONE}"',
              ".endc", ".end", ""]
    return "\n".join(lines), stop


def frequencies(corner, folder, plan, name="scan"):
    """Run the plan and return the clk_out frequency of each step; a step with no clean clock raises."""
    kit = spicerun.kit_cells(["INVx2_ASAP7_75t_R", "BUFx12f_ASAP7_75t_R"], folder)
    text, stop = deck(corner, kit, plan)
    spicerun.run(text, name, folder)
    table = measure.read_table(folder / "scan.txt", ["clk_out"])
    rises = measure.crossings(table["time"], table["clk_out"], corner.vdd / 2, "rise")
    _, windows, _ = schedule(plan)
    found = []
    for (band, control), (begin, end) in zip(plan, windows):
        edges = rises[(rises >= begin) & (rises <= end)]
        if edges.size < 3:
            raise measure.MeasureError(f"band {band} at {control} V: only {edges.size} clock edges in {WINDOW * 1e9:.1f} ns")
        found.append(measure.frequency(edges))
    return np.array(found)
