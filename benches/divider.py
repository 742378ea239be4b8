"""Divider ratio check"""

import dataclasses
import math
import sys
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure, pump_measure, spicerun  # noqa: E402

CLOCK = 4.75e9
TOP_CLOCK = 7.5e9
SWALLOWS = (0, 1, 2, 3)
RUN_TIME = 14.5e-9
EDGE = 15e-12
KIT_CELLS = ["INVx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]


@dataclasses.dataclass
class Ratios:
    """What the divider check found at one corner."""

    ratios: dict
    wrong: list
    glitches: dict
    mc_threshold: float
    mc_lowest: float
    errors: int


def runs_for(corner):
    """(name, clock frequency, S) of each divider copy in the run."""
    runs = [(f"s{swallow}", CLOCK, swallow) for swallow in SWALLOWS]
    # add the prescaler at 7.5 GHz at the fast corner, the top band that the search tries there
    if corner.process == "ff":
        runs.append(("top", TOP_CLOCK, 3))
    return runs


def ratio_deck(corner, kit, runs, table="ratio.txt"):
    """One divider a run, each with its own clock driver, S code and loads, written to table."""
    vdd = corner.vdd
    lines = [f"* divider ratio, {corner.name}", spicerun.includes(corner, "divider.sp"), f'.include "{kit}"', "",
             "* supplies, the divider's own and the bench's", f"vsupply vdd 0 {vdd}", f"vbench vddb 0 {vdd}", "",
             "* static codes from kit inverters",
             "xhigh 0 vddb 0 high INVx2_ASAP7_75t_R",
             "xlow 0 vddb vddb low INVx2_ASAP7_75t_R"]
    states = []
    for name, frequency, swallow in runs:
        period = 1 / frequency
        lines += ["", f"* {name}: {frequency / 1e9:g} GHz, S = {swallow}",
                  f"vclock_{name} source_{name} 0 pulse({vdd} 0 {period / 4:.6g} {EDGE:.4g} {EDGE:.4g} {period / 2 - EDGE:.6g} {period:.6g})",
                  f"xdriver_{name} 0 vddb source_{name} clk_{name} INVx2_ASAP7_75t_R",
                  f"Rswallow0_{name} {'high' if swallow & 1 else 'low'} swallow0_{name} 10",
                  f"Rswallow1_{name} {'high' if swallow & 2 else 'low'} swallow1_{name} 10",
                  f"xdivider_{name} clk_{name} swallow0_{name} swallow1_{name} pre_clk_{name} fb_clk_{name} vdd 0 divider",
                  f"xlogic_{name} 0 vddb pre_clk_{name} logic_{name} INVx1_ASAP7_75t_R",
                  f"Nfb_load_p_{name} pfd_{name} fb_clk_{name} vddb vddb pmos_slvt l=20n nfin=1 asej={{junction_area(1)}} "
                  "adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}",
                  f"Nfb_load_n_{name} pfd_{name} fb_clk_{name} 0 0 nmos_slvt l=20n nfin=1 asej={{junction_area(1)}} "
                  "adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}"]
        lines += [f"Cw_{net}_{name} {net}_{name} 0 {{1f*wire_scale*cscale}}" for net in ("clk", "pre_clk", "fb_clk", "swallow0", "swallow1")]
        states += [f"xdivider_{name}.xprescaler.q1_bar", f"xdivider_{name}.xprescaler.q2", f"xdivider_{name}.xprescaler.q3_bar",
                   f"xdivider_{name}.xprogram_counter.a", f"xdivider_{name}.xprogram_counter.b_bar",
                   f"xdivider_{name}.xswallow_counter.first_bar", f"xdivider_{name}.xswallow_counter.second"]
    saved = [f"{net}_{name}" for name, _, _ in runs for net in ("clk", "fb_clk")] + [f"xdivider_{name}.mc" for name, _, _ in runs]
    lines += ["", "* start the dynamic state nodes low, without which the operating point does not converge",
              ".ic " + " ".join(f"v({node})=0" for node in states), "",
              "* rshunt gives every node a 10 Gohm path to ground, so the operating point converges at every corner.",
              "* chgtol is cut because the default lets the solver step over the 0.15 fF wire loads.",
              ".options method=trap klu rshunt=1e10 chgtol=1e-16",
              ".control",
              "save " + " ".join(saved),
              f"tran 1p {RUN_TIME:.6g} 0 4p",
              f"wrdata {table} " + " ".join(f"v({net})" for net in saved),
              f'echo "{spicerun.DONE}"', ".endc", ".end", ""]
    return "\n".join(lines)


def threshold_deck(corner):
    """The modulus stage's input threshold: mc swept with the clock low and q2 high.

    The bench holds q2 with a source on the internal node, because in the divider
    it is a dynamic node that an operating point cannot set.
    """
    vdd = corner.vdd
    return "\n".join([f"* modulus input threshold, {corner.name}", spicerun.includes(corner), "",
                      f"vsupply vdd 0 {vdd}", "vclock clk 0 0", f"vmodulus mc 0 {vdd / 2}",
                      "xprescaler clk mc pre_clk vdd 0 prescaler",
                      f"vstate xprescaler.q2 0 {vdd}", "",
                      ".options rshunt=1e10",
                      ".control",
                      f"dc vmodulus 0 {vdd} {vdd / 400:.6g}",
                      "wrdata threshold.txt v(xprescaler.latch_3)",
                      f'echo "{spicerun.DONE}"', ".endc", ".end", ""])


def input_threshold(corner, folder):
    """mc level at which the modulus stage's first node crosses mid-rail."""
    spicerun.run(threshold_deck(corner), "mc_threshold", folder)
    table = measure.read_table(folder / "threshold.txt", ["latch"])
    found = measure.crossings(table["time"], table["latch"], corner.vdd / 2, "fall")
    if found.size != 1:
        raise measure.MeasureError(f"the modulus stage crosses mid-rail {found.size} times over the mc sweep")
    return float(found[0])


def deck_groups(runs):
    """(deck name, table name, runs) of each deck: the copies at CLOCK together, any other clock in a deck of its own.

    A copy at another clock would add its edges to the time steps of every copy in its deck.
    """
    groups = [("divider", "ratio.txt", [run for run in runs if run[1] == CLOCK])]
    groups += [(f"divider_{run[0]}", f"ratio_{run[0]}.txt", [run]) for run in runs if run[1] != CLOCK]
    return [group for group in groups if group[2]]


def check_ratios(corner, folder):
    """Division ratio for S = 0 to 3 on transistors, with the modulus control judged at its receiving gate.

    An S whose ratio differs from 16 + S, or whose mc crosses the modulus stage's
    input threshold more than once each way in a division cycle, counts as an error.
    """
    # work in a folder of its own, so the kit cells and tables of the calling bench stay as they are
    folder = Path(folder) / "divider"
    folder.mkdir(exist_ok=True)
    kit = spicerun.kit_cells(KIT_CELLS, folder)
    threshold = input_threshold(corner, folder)
    print(f"divider: the modulus stage switches at mc = {threshold:.3f} V")
    half = corner.vdd / 2
    ratios, glitches, wrong = {}, {}, []
    lowest = corner.vdd
    for deck, table_name, runs in deck_groups(runs_for(corner)):
        spicerun.run(ratio_deck(corner, kit, runs, table_name), deck, folder)
        names = [f"{net}_{name}" for name, _, _ in runs for net in ("clk", "fb_clk")] + [f"mc_{name}" for name, _, _ in runs]
        table = measure.read_table(folder / table_name, names)
        time = table["time"]
        for name, frequency, swallow in runs:
            target = 16 + swallow
            clock = measure.crossings(time, table[f"clk_{name}"], half, "rise")
            feedback = measure.crossings(time, table[f"fb_clk_{name}"], half, "rise")
            # leave out the first division cycle, which starts from the power-up state
            feedback = feedback[1:]
            if feedback.size < 3:
                raise measure.MeasureError(f"{name}: {feedback.size + 1} feedback edges in {RUN_TIME * 1e9:.1f} ns, four needed")
            counts = pump_measure.division_ratios(clock, feedback)
            worst = int(pump_measure.farthest_from(counts, target))
            mc = table[f"mc_{name}"]
            extra = pump_measure.extra_crossings(time, mc, threshold, feedback, 2 if swallow else 0)
            if swallow:
                late = time >= feedback[0]
                dip = pump_measure.lowest_while_high(time[late], mc[late], threshold, 0.9 * corner.vdd)
                if math.isnan(dip):
                    raise measure.MeasureError(f"{name}: mc never settles high")
                lowest = min(lowest, dip)
            ratios[name], glitches[name] = worst, extra
            if worst != target or extra:
                wrong.append(name)
            print(f"divider {name}: {frequency / 1e9:g} GHz, S = {swallow}, ratios {' '.join(map(str, counts))}, "
                  f"mc crossings beyond the expected {extra}")
    print(f"divider: mc stays above {lowest:.3f} V while high, against the threshold of {threshold:.3f} V")
    return Ratios(ratios, wrong, glitches, threshold, lowest, len(wrong))
