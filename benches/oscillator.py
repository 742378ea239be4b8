"""Oscillator runs: the VCO with both converters, one run a band, stepped through control voltages."""

import itertools

import numpy as np

from benches import measure, spicerun

START = 5.0e-9           # start-up, and the level shift into node2 settling (about 5 ns)
SETTLE = 0.6e-9          # after a control step, before counting edges
WINDOW = 1.5e-9          # edges counted in each step, three or more at 2 GHz
EDGE = 20e-12            # control edges


def _pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def schedule(count):
    """Start and counting window of each control step of one run."""
    starts = [START + index * (SETTLE + WINDOW) for index in range(count)]
    windows = [(start + SETTLE, start + SETTLE + WINDOW) for start in starts]
    return starts, windows, starts[-1] + SETTLE + WINDOW


def deck(corner, kit, band, controls, temp=None, vdd=None):
    """Deck that holds one band and each control voltage for one step, and records clk_out.

    temp and vdd move the run away from the corner's own temperature and supply. Each
    run starts from its own operating point, because the cell's level shift into node2
    settles with a time constant of about 10 ns after a band change.
    """
    starts, _, stop = schedule(len(controls))
    vdd = corner.vdd if vdd is None else vdd
    override = [] if temp is None else [f".temp {temp}"]
    bits = " ".join("high" if (band >> bit) & 1 else "low" for bit in range(4))
    points = [(0.0, controls[0])]
    for index in range(1, len(controls)):
        points += [(starts[index] - EDGE, controls[index - 1]), (starts[index], controls[index])]
    lines = [f"* oscillator at band {band}, {corner.name}", spicerun.includes(corner, "vco.sp"), f'.include "{kit}"', *override, "",
             "* supplies, the block's own and the bench's",
             f"vsupply vdd 0 {vdd}", f"vbench vddb 0 {vdd}", "",
             "* bias, oscillator and both converters at mid-trim",
             "xbias high icp_ref ivco_ref vbn vmid vdd 0 bias",
             "Ricp vdd icp_ref 20k",
             f"xvco outp outn vctrl {bits} ivco_ref high vdd 0 vco",
             "xout outp outn low low low high vbn clk_out clk_outb vdd 0 cml_to_cmos",
             "xfeed outp outn low low low high vbn div_clk div_clkb vdd 0 cml_to_cmos", "",
             "* next stages: the output buffer and the prescaler",
             "xload 0 vddb clk_out clk_out_buffered BUFx12f_ASAP7_75t_R",
             "Cload clk_out 0 1f",
             "xprescaler div_clk low pre_clk vdd 0 prescaler", "",
             "* wire loads between blocks"]
    for net in ("outp", "outn", "clk_out", "clk_outb", "div_clk", "div_clkb", "pre_clk", "icp_ref", "ivco_ref", "vbn", "vmid", "vctrl"):
        lines.append(f"Cw_{net} {net} 0 {{1f*wire_scale*cscale}}")
    lines += ["", "* codes from kit inverters",
              "xhigh 0 vddb 0 high INVx2_ASAP7_75t_R",
              "xlow 0 vddb vddb low INVx2_ASAP7_75t_R", "",
              "* control voltage",
              f"vcontrol vctrl_source 0 {_pwl(points)}",
              "Rcontrol vctrl_source vctrl 1k", "",
              "* start the pair off balance, and the prescaler's dynamic state nodes low,",
              "* without which the operating point does not converge",
              ".ic v(xvco.xp.node1)=0.5 v(xvco.xn.node1)=0.4",
              ".ic v(xprescaler.q1_bar)=0 v(xprescaler.q2)=0 v(xprescaler.q3_bar)=0", "",
              "* rshunt gives every node a 10 Gohm path to ground, so the operating point converges at every corner",
              ".options method=trap klu rshunt=1e10",
              ".control",
              "save clk_out",
              f"tran 4p {stop:.6g}",
              "wrdata scan.txt v(clk_out)",
              f'echo "{spicerun.DONE}"',
              ".endc", ".end", ""]
    return "\n".join(lines)


def frequencies(corner, folder, plan, name="scan", temp=None, vdd=None, dead_ok=False):
    """Frequency of clk_out at each (band, vctrl) of plan.

    A step with no clean clock raises, or with dead_ok gives nan and a note.
    """
    kit = spicerun.kit_cells(["INVx2_ASAP7_75t_R", "BUFx12f_ASAP7_75t_R"], folder)
    level = (corner.vdd if vdd is None else vdd) / 2
    found = []
    for band, steps in itertools.groupby(plan, key=lambda step: step[0]):
        controls = [control for _, control in steps]
        spicerun.run(deck(corner, kit, band, controls, temp, vdd), f"{name}_band{band}", folder)
        table = measure.read_table(folder / "scan.txt", ["clk_out"])
        rises = measure.crossings(table["time"], table["clk_out"], level, "rise")
        _, windows, _ = schedule(len(controls))
        for control, (begin, end) in zip(controls, windows):
            edges = rises[(rises >= begin) & (rises <= end)]
            if edges.size < 3:
                message = f"band {band} at {control:.3f} V: only {edges.size} clock edges in {WINDOW * 1e9:.1f} ns"
                if not dead_ok:
                    raise measure.MeasureError(message)
                print(f"note: {message}, no oscillation counted")
                found.append(np.nan)
                continue
            found.append(measure.frequency(edges))
    return np.array(found)
