"""Model bench"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import divider, logic_sim, loop, loop_model, measure, model_blocks, oscillator, pump_measure, spicerun  # noqa: E402

REFERENCE = 250e6
RATIOS = (16, 17, 18, 19)
CONTROL_LOW, CONTROL_HIGH = 0.15, 0.55
SEARCH_CYCLES = 64
KIT_CELLS = ["INVx2_ASAP7_75t_R", "BUFx12f_ASAP7_75t_R"]
LOCK_CYCLES = 20
STEP_CYCLES = 30
PHASE_STEP = loop.PHASE_STEP
SMALL_STEP = loop.SMALL_STEP
SMALL_CYCLES = loop.SMALL_CYCLES
SMALL_BASELINE = 4
DELAY_CYCLES = 2.6
BLOCK_WIRES = ("icp_ref", "ivco_ref", "vbn", "vmid", "up", "upb", "dn", "dnb", "vctrl", "dummy")
# feedback edge less reference edge of each pair in the charge runs, each held for a warm-up cycle and a measured one;
# the fit reads those within GAIN_SPAN of the zero, which lay within 4 ps of coincidence at every corner and level
GAIN_OFFSETS = (-6e-12, -2e-12, 2e-12, 6e-12)
GAIN_SPAN = 6e-12
GAIN_LEAD = 0.5e-9
# preset climbs: preset rises with vctrl and the filter's zero node at a rail, as after a stopped reference
PRESET_RISE = 5e-9
PRESET_RUN = 4e-6
PRESET_GRID = 1e-9
PRESET_FLOOR = 0.3e-3
SEQUENCER = Path(__file__).resolve().parent.parent / "rtl" / "sequencer.sv"
PRESET_WAIT = re.compile(r"localparam\b[^;]*\bPRESET_CYCLES\s*=\s*(?:\d+'d)?(\d+)")


def _static_codes(band, extra=()):
    """Code nets tied through 10 ohm to kit inverter outputs."""
    lines = ["* static codes from kit inverters",
             "xhigh 0 vddb 0 high INVx2_ASAP7_75t_R",
             "xlow 0 vddb vddb low INVx2_ASAP7_75t_R"]
    codes = {f"band{bit}": (band >> bit) & 1 for bit in range(4)} | dict(extra)
    lines += [f"Rcode_{name} {'high' if value else 'low'} {name} 10" for name, value in codes.items()]
    return lines


def _wires(names):
    return ["* wire loads between blocks"] + [f"Cw_{net} {net} 0 {{1f*wire_scale*cscale}}" for net in names]


def _pump_and_bias():
    return ["* bias, pump and dummy buffer",
            "xbias high icp_ref ivco_ref vbn vmid vdd 0 bias",
            "Rivco vdd ivco_ref 2k",
            "xpump up upb dn dnb icp_ref band0 band1 band2 band3 vctrl dummy vdd 0 charge_pump",
            "xbuffer vctrl dummy vbn vdd 0 cp_buffer"]


def _code_sources():
    """Band bits from bench sources through kit inverters, so that a sweep can step the code."""
    lines = ["* band bits through kit inverters, each from its complement"]
    for bit in range(4):
        lines += [f"vband{bit} band{bit}_in 0 0", f"xband{bit} 0 vddb band{bit}_in band{bit} INVx2_ASAP7_75t_R"]
    return lines


def pump_deck(corner, kit, bands, step=0.01):
    """For each band, UP alone, DN alone and both off, swept from ground to the supply with vctrl held by the bench."""
    vdd = corner.vdd
    lines = [f"* pump current against vctrl, {corner.name}", spicerun.includes(corner), f'.include "{kit}"', "",
             "* supplies, the block's own and the bench's", f"vsupply vdd 0 {vdd}", f"vbench vddb 0 {vdd}", "",
             *_pump_and_bias(), "",
             "* switch drivers, two kit inverters each",
             "vup up_in 0 0", "xup_first 0 vddb up_in upb INVx2_ASAP7_75t_R", "xup_second 0 vddb upb up INVx2_ASAP7_75t_R",
             "vdn dn_in 0 0", "xdn_first 0 vddb dn_in dnb INVx2_ASAP7_75t_R", "xdn_second 0 vddb dnb dn INVx2_ASAP7_75t_R", "",
             *_code_sources(), "",
             "* enable from a kit inverter",
             "xhigh 0 vddb 0 high INVx2_ASAP7_75t_R", "",
             *_wires(BLOCK_WIRES), "",
             "* vctrl held by the bench", f"vforce vctrl 0 {vdd / 2}", "",
             "* On a 10 mV grid each point converges from the one before, where a 25 mV grid sent many into gmin",
             "* stepping. Source stepping missed a point at fast, and gmin stepping alone is quicker on this grid.",
             ".options rshunt=1e10",
             ".control"]
    sweep = f"dc vforce 0 {vdd:.6g} {step}"
    for band in bands:
        lines += [f"alter vband{bit} dc={0 if (band >> bit) & 1 else vdd}" for bit in range(4)]
        lines += [f"alter vup dc={vdd}", sweep, f"wrdata pump_up_{band}.txt i(vforce)", "alter vup dc=0",
                  f"alter vdn dc={vdd}", sweep, f"wrdata pump_dn_{band}.txt i(vforce)", "alter vdn dc=0",
                  sweep, f"wrdata pump_off_{band}.txt i(vforce) v(vmid)"]
    lines += [f'echo "{spicerun.DONE}"', ".endc", ".end", ""]
    return "\n".join(lines)


def pump_currents(corner, folder, kit, bands):
    """vctrl grid, vmid and, for each band, the UP and DN output currents with the leakage removed."""
    spicerun.run(pump_deck(corner, kit, bands), "pump", folder)
    found, control, middle = {}, None, None
    for band in bands:
        tables = {name: measure.read_table(folder / f"pump_{name}_{band}.txt", ["current"] + (["vmid"] if name == "off" else []))
                  for name in ("up", "dn", "off")}
        control = tables["off"]["time"]
        for name, table in tables.items():
            if not np.allclose(table["time"], control):
                raise measure.MeasureError(f"pump sweep {name} of band {band} does not share the vctrl grid")
        middle = float(np.mean(tables["off"]["vmid"]))
        leak = tables["off"]["current"]
        # the bench's source takes the current that the pump pushes into vctrl
        up = tables["up"]["current"] - leak
        down = leak - tables["dn"]["current"]
        inside = (control >= CONTROL_LOW - 1e-9) & (control <= CONTROL_HIGH + 1e-9)
        if np.any(up[inside] <= 0) or np.any(down[inside] <= 0):
            raise measure.MeasureError(f"band {band}: the pump gives no UP or DN current somewhere in the control range")
        found[band] = (up, down)
    return control, middle, found


def headroom(control, current, rail, inside):
    """Distance from a rail over which a straight fade to zero matches the source's fall to half.

    A sweep whose grid stops short of the rail gets the rail's own point, where
    the source has no voltage left and gives no current.
    """
    control = np.asarray(control, dtype=float)
    current = np.asarray(current, dtype=float)
    distance = np.abs(control - rail)
    order = np.argsort(distance)
    distance = distance[order]
    share = current[order] / np.interp(inside, control, current)
    if distance[0] > 1e-9:
        distance = np.concatenate([[0.0], distance])
        share = np.concatenate([[0.0], share])
    reached = np.nonzero(share >= 0.5)[0]
    if reached.size == 0 or reached[0] == 0:
        raise measure.MeasureError("the sweep does not show the pump current falling to half toward the rail")
    index = reached[0]
    half = np.interp(0.5, share[index - 1:index + 1], distance[index - 1:index + 1])
    return 2 * float(half)


def clock_complement(rises, vdd, edge=20e-12, high=2e-9):
    """PWL of a clock's complement that falls at each rise time and rises high later, for a kit inverter to drive."""
    points = [(0.0, vdd)]
    for time in rises:
        points += [(time - edge / 2, vdd), (time + edge / 2, 0.0), (time + high - edge / 2, 0.0), (time + high + edge / 2, vdd)]
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def pfd_deck(corner, kit, band, offset, offset_check=True):
    """Reference and feedback edges together, then the reference ahead by offset, then behind by offset.

    Without offset_check the deck holds the first pair alone and stops 3.4 ns after it.
    """
    vdd = corner.vdd
    rises = [(2e-9, 2e-9), (6e-9, 6e-9 + offset), (10e-9 + offset, 10e-9)]
    if not offset_check:
        rises = rises[:1]
    stop = max(max(pair) for pair in rises) + 3.4e-9

    lines = [f"* PFD delay and reset pulse, {corner.name}", spicerun.includes(corner), f'.include "{kit}"', "",
             "* supplies, the block's own and the bench's", f"vsupply vdd 0 {vdd}", f"vbench vddb 0 {vdd}", "",
             "* PFD into the pump", "xpfd ref_in fb_clk pfd_en up upb dn dnb vdd 0 pfd", *_pump_and_bias(),
             f"vforce vctrl 0 {vdd / 2}", "",
             "* reference and feedback through kit inverters, each from its complement",
             f"vreference ref_source 0 {clock_complement([r for r, _ in rises], vdd)}",
             "xreference 0 vddb ref_source ref_in INVx2_ASAP7_75t_R",
             f"vfeedback fb_source 0 {clock_complement([f for _, f in rises], vdd)}",
             "xfeedback 0 vddb fb_source fb_clk INVx2_ASAP7_75t_R", "",
             *_static_codes(band, {"pfd_en": 1}), "", *spicerun.pfd_idle("xpfd"), "", *_wires(BLOCK_WIRES + ("ref_in", "fb_clk", "pfd_en")), "",
             ".options method=trap rshunt=1e10",
             ".control",
             f"tran 2p {stop:.6g} 0 4p",
             "wrdata pfd.txt v(ref_in) v(fb_clk) v(up) v(dn)",
             f'echo "{spicerun.DONE}"',
             ".endc", ".end", ""]
    return "\n".join(lines), rises


def pulses(time, value, level, starts, span=1.5e-9):
    """Rise time and width of the one pulse that rises within span after each start."""
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    found = []
    for start in starts:
        rise = rises[(rises > start) & (rises < start + span)]
        fall = falls[(falls > start) & (falls < start + span)]
        if rise.size != 1 or fall.size != 1 or fall[0] <= rise[0]:
            raise measure.MeasureError(f"{rise.size} rises and {fall.size} falls within {span * 1e9:.1f} ns of {start * 1e9:.2f} ns")
        found.append((float(rise[0]), float(fall[0] - rise[0])))
    return found


def pfd_figures(time, ref_in, up, dn, level, rises):
    """PFD delay, reset pulse and the extra UP and DN widths from the edge pairs of pfd_deck.

    The first pair arrives together, the second with the reference ahead and
    the third with the feedback ahead. With the first pair alone, both extras
    are None.
    """
    if len(rises) not in (1, 3):
        raise measure.MeasureError(f"the PFD deck has {len(rises)} edge pairs, not 1 or 3")
    starts = [min(pair) - 0.2e-9 for pair in rises]
    up_pulses = pulses(time, up, level, starts)
    dn_pulses = pulses(time, dn, level, starts)
    reference = measure.crossings(time, ref_in, level, "rise")
    first = reference[(reference > starts[0]) & (reference < starts[0] + 1e-9)]
    if first.size != 1:
        raise measure.MeasureError("the reference gave no single rising edge at the first pair")
    reset = (up_pulses[0][1] + dn_pulses[0][1]) / 2
    delay = up_pulses[0][0] - first[0]
    if len(rises) == 1:
        return delay, reset, None, None
    extra_up = up_pulses[1][1] - dn_pulses[1][1]
    extra_dn = dn_pulses[2][1] - up_pulses[2][1]
    return delay, reset, extra_up, extra_dn


def pfd_timing(corner, folder, kit, band, offset=100e-12, offset_check=True):
    """PFD delay from ref_in to up and reset pulse, with a check that an offset turns into pulse width.

    The loop bench leaves the offset check out, because the step comparison
    reads only the delay and the reset pulse, and the model bench checks the
    offset at the same corner.
    """
    deck, rises = pfd_deck(corner, kit, band, offset, offset_check)
    spicerun.run(deck, "pfd", folder)
    table = measure.read_table(folder / "pfd.txt", ["ref_in", "fb_clk", "up", "dn"])
    delay, reset, extra_up, extra_dn = pfd_figures(table["time"], table["ref_in"], table["up"], table["dn"], corner.vdd / 2, rises)
    if not offset_check:
        print(f"PFD: delay {delay * 1e12:.1f} ps, reset pulse {reset * 1e12:.1f} ps, offset not checked in this mode")
        return delay, reset
    print(f"PFD: delay {delay * 1e12:.1f} ps, reset pulse {reset * 1e12:.1f} ps, "
          f"{offset * 1e12:.0f} ps offset gives {extra_up * 1e12:.1f} ps more UP and {extra_dn * 1e12:.1f} ps more DN")
    if not (0.5 * offset < extra_up < 1.5 * offset and 0.5 * offset < extra_dn < 1.5 * offset):
        raise measure.MeasureError("the PFD does not turn a phase offset into the matching pulse width")
    return delay, reset


def gain_schedule():
    """Reference and feedback rise times and the start of each measured cycle, a warm-up cycle ahead of each."""
    period = 1 / REFERENCE
    reference = 1e-9 + period * np.arange(2 * len(GAIN_OFFSETS))
    feedback = reference + np.repeat(GAIN_OFFSETS, 2)
    return reference, feedback, reference[1::2] - GAIN_LEAD


def charge_deck(corner, kit, band, levels, varactors):
    """PFD into the pump with vctrl on the filter and the varactors' capacitance, the feedback edge stepped against the reference."""
    vdd = corner.vdd
    reference, feedback, starts = gain_schedule()
    stop = starts[-1] + 1 / REFERENCE
    pump = [line.replace(" vctrl dummy ", " pump_out dummy ") if line.startswith("xpump") else line for line in _pump_and_bias()]
    lines = [f"* net charge against phase offset, band {band}, {corner.name}", spicerun.includes(corner), f'.include "{kit}"', "",
             "* supplies, the block's own and the bench's", f"vsupply vdd 0 {vdd}", f"vbench vddb 0 {vdd}", "",
             "* PFD into the pump", "xpfd ref_in fb_clk pfd_en up upb dn dnb vdd 0 pfd", *pump,
             "vmeasure pump_out vctrl 0", "",
             "* vctrl free on the filter, as in the loop. Held at its level by a source, it took 10 to 25 % more charge",
             "* per ps at lock than the loop sees, because the switches' transients then draw on a stiff node.",
             "xfilter vctrl low vmid vdd 0 loop_filter", f"Cvaractors vctrl 0 {varactors:.6g}",
             "* the level through a choke that carries the operating point's current and is open over the run",
             f"vhold hold 0 {levels[0]}", "Lhold hold vctrl 1e6", "",
             "* reference and feedback through kit inverters, each from its complement",
             f"vreference ref_source 0 {clock_complement(reference, vdd)}",
             "xreference 0 vddb ref_source ref_in INVx2_ASAP7_75t_R",
             f"vfeedback fb_source 0 {clock_complement(feedback, vdd)}",
             "xfeedback 0 vddb fb_source fb_clk INVx2_ASAP7_75t_R", "",
             *_static_codes(band, {"pfd_en": 1}), "", *spicerun.pfd_idle("xpfd"), "", *_wires(BLOCK_WIRES + ("ref_in", "fb_clk", "pfd_en")), "",
             "* chgtol is cut because the default lets the solver step over the 0.15 fF wire loads. A step",
             "* cap of 20 ps read the charge per ps at lock 3 to 4 % high, and 4 ps agrees with 1 ps within 1 %.",
             ".options method=trap rshunt=1e10 chgtol=1e-16",
             ".control"]
    for index, level in enumerate(levels):
        lines += [f"alter vhold dc={level:.6g}", f"tran 1p {stop:.6g} 0 4p",
                  f"wrdata charge_{index}.txt v(ref_in) v(fb_clk) i(vmeasure)", "destroy all"]
    lines += [f'echo "{spicerun.DONE}"', ".endc", ".end", ""]
    return "\n".join(lines)


def cycle_charges(time, current, starts, period):
    """Charge that the source takes from vctrl over one period from each start."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    found = []
    for start in starts:
        if start < time[0] or start + period > time[-1] * (1 + 1e-12):
            raise measure.MeasureError(f"the cycle from {start * 1e9:.3f} ns lies outside the run")
        inside = (time > start) & (time < start + period)
        grid = np.concatenate([[start], time[inside], [start + period]])
        found.append(float(np.trapezoid(np.interp(grid, time, current), grid)))
    return np.array(found)


def pump_gains(corner, folder, kit, band, levels, varactors):
    """Lock offset and net charge per second of offset near it at each level, from the PFD and pump on transistors."""
    spicerun.run(charge_deck(corner, kit, band, levels, varactors), "charge", folder)
    reference, _, starts = gain_schedule()
    period = 1 / REFERENCE
    found = []
    for index, level in enumerate(levels):
        table = measure.read_table(Path(folder) / f"charge_{index}.txt", ["ref_in", "fb_clk", "current"])
        half = corner.vdd / 2
        rises = measure.crossings(table["time"], table["ref_in"], half, "rise")
        falls = measure.crossings(table["time"], table["fb_clk"], half, "rise")
        offsets = []
        for start in starts:
            inside = rises[(rises > start) & (rises < start + period)]
            if inside.size != 1:
                raise measure.MeasureError(f"{inside.size} reference edges in the measured cycle from {start * 1e9:.3f} ns")
            offsets.append(float(pump_measure.edge_offsets(inside, falls, period)[0]))
        # the current runs from the pump's output through the zero-volt source into vctrl
        charges = cycle_charges(table["time"], table["current"], starts, period)
        zero, slope = pump_measure.lock_gain(offsets, charges, GAIN_SPAN)
        print(f"band {band} at vctrl {level:.4f} V: net charge (fC) at offsets (ps) " + " ".join(
            f"{offset * 1e12:+.1f}:{charge * 1e15:+.3f}" for offset, charge in zip(offsets, charges))
            + f"; zero at {zero * 1e12:+.2f} ps, {slope * 1e6:.2f} uA near it")
        found.append((float(level), zero, slope))
    return found


def gain_ratios(pumps, control, band, gains):
    """Levels, and the pump's gain at lock over its weaker source's DC current there, from pump_gains of one band."""
    levels = np.array([level for level, _, _ in gains])
    ratios = np.array([slope / weaker_current(pumps, control, band, level) for level, _, slope in gains])
    order = np.argsort(levels)
    return levels[order], ratios[order]


def weaker_current(pumps, control, band, level):
    """DC current of the weaker source of a band at level, both switches held on."""
    up, down = pumps[band]
    return float(min(np.interp(level, control, up), np.interp(level, control, down)))


def lock_current(pumps, control, gain, band, level):
    """The pump's gain at lock for a band at level: its weaker source's DC current times the measured ratio there.

    gain holds the levels and ratios of gain_ratios; between them the ratio is
    interpolated, and beyond them the nearest one is taken.
    """
    levels, values = gain
    return weaker_current(pumps, control, band, level) * float(np.interp(level, levels, values))


def write_gains(path, band, gains, gain):
    """The charge runs' figures, for tools that rebuild the loop from a run folder."""
    levels, values = gain
    rows = [f"{band},{level:.6g},{zero:.6g},{slope:.6g},{float(np.interp(level, levels, values)):.6g}\n"
            for level, zero, slope in gains]
    Path(path).write_text("band,vctrl_v,zero_s,gain_a_per_s,over_weaker_dc\n" + "".join(rows))


def impedance_deck(corner, kit, band, control, oscillator=True):
    """AC impedance at vctrl with the filter, the pump switched off, the buffer and, unless left out, the VCO's varactors."""
    vdd = corner.vdd
    name = "impedance" if oscillator else "impedance_local"
    blocks = ["xvco outp outn vctrl band0 band1 band2 band3 ivco_ref high vdd 0 vco",
              "xout outp outn low low low high vbn clk_out clk_outb vdd 0 cml_to_cmos",
              "xfeed outp outn low low low high vbn div_clk div_clkb vdd 0 cml_to_cmos"] if oscillator else []
    wires = ("outp", "outn", "clk_out", "clk_outb", "div_clk", "div_clkb") if oscillator else ()
    lines = [f"* vctrl impedance, band {band}, {corner.name}" + ("" if oscillator else ", without the oscillator"),
             spicerun.includes(corner, *(("vco.sp",) if oscillator else ())), f'.include "{kit}"', "",
             "* supplies, the block's own and the bench's", f"vsupply vdd 0 {vdd}", f"vbench vddb 0 {vdd}", "",
             "* blocks on vctrl",
             "xbias high icp_ref ivco_ref vbn vmid vdd 0 bias",
             *blocks,
             "xpump low high low high icp_ref band0 band1 band2 band3 vctrl dummy vdd 0 charge_pump",
             "xbuffer vctrl dummy vbn vdd 0 cp_buffer",
             "xfilter vctrl low vmid vdd 0 loop_filter", "",
             *_static_codes(band), "",
             *_wires(("icp_ref", "ivco_ref", "vbn", "vmid", "vctrl", "dummy") + wires), "",
             "* DC feed through a choke that is open over the sweep, and the AC probe current",
             f"vhold hold 0 {control:.6g}", "Lfeed hold vctrl 1e6", "iprobe 0 vctrl dc 0 ac 1", "",
             ".options rshunt=1e10",
             ".control",
             "ac dec 20 100k 2g",
             "let resistance = real(v(vctrl))",
             "let reactance = imag(v(vctrl))",
             f"wrdata {name}.txt resistance reactance",
             f'echo "{spicerun.DONE}"',
             ".endc", ".end", ""]
    return "\n".join(lines)


def edge_delay(clock_rises, output_rises):
    """Median time from each output edge back to the latest clock edge before it."""
    clock_rises = np.asarray(clock_rises, dtype=float)
    output_rises = np.asarray(output_rises, dtype=float)
    if clock_rises.size < 2 or output_rises.size < 1:
        raise measure.MeasureError("an edge delay needs two clock edges and one output edge")
    index = np.searchsorted(clock_rises, output_rises) - 1
    if np.any(index < 0):
        raise measure.MeasureError("an output edge comes before the first clock edge")
    return float(np.median(output_rises - clock_rises[index]))


def divider_figures(corner, folder):
    """Ratio errors for S = 0 to 3 and the delay from the clock edge to fb_clk, at 4.75 GHz with S = 3."""
    found = divider.check_ratios(corner, folder)
    deck, table_name, runs = divider.deck_groups(divider.runs_for(corner))[0]
    names = [f"{net}_{name}" for name, _, _ in runs for net in ("clk", "fb_clk")] + [f"mc_{name}" for name, _, _ in runs]
    table = measure.read_table(Path(folder) / "divider" / table_name, names)
    level = corner.vdd / 2
    clock = measure.crossings(table["time"], table["clk_s3"], level, "rise")
    feedback = measure.crossings(table["time"], table["fb_clk_s3"], level, "rise")
    delay = edge_delay(clock, feedback[1:])
    print(f"divider: {found.errors} ratio errors, {delay * 1e12:.1f} ps from the clock edge to fb_clk")
    return found.errors, delay


def divider_delay_only(corner, folder):
    """Delay from the clock edge to fb_clk of the divider at 4.75 GHz with S = 3, from a copy of its own.

    The run ends after DELAY_CYCLES division cycles, the first of which starts from the power-up state.
    """
    folder = Path(folder) / "divider"
    folder.mkdir(exist_ok=True)
    kit = spicerun.kit_cells(divider.KIT_CELLS, folder)
    deck = divider.ratio_deck(corner, kit, [("s3", divider.CLOCK, 3)])
    old = f"tran 1p {divider.RUN_TIME:.6g} 0 4p"
    if deck.count(old) != 1:
        raise measure.MeasureError("the divider bench's ratio deck no longer holds its tran line")
    spicerun.run(deck.replace(old, f"tran 1p {DELAY_CYCLES * RATIOS[-1] / divider.CLOCK:.6g} 0 4p"), "divider_delay", folder)
    table = measure.read_table(folder / "ratio.txt", ["clk_s3", "fb_clk_s3", "mc_s3"])
    level = corner.vdd / 2
    clock = measure.crossings(table["time"], table["clk_s3"], level, "rise")
    feedback = measure.crossings(table["time"], table["fb_clk_s3"], level, "rise")
    delay = edge_delay(clock, feedback[1:])
    print(f"divider: {delay * 1e12:.1f} ps from the clock edge to fb_clk, ratios not checked in this mode")
    return delay


def admittance(parameters, omega):
    resistance, c_zero, c_pole = parameters
    return 1j * omega * c_pole + 1j * omega * c_zero / (1 + 1j * omega * resistance * c_zero)


def fit_filter(frequency, impedance, start=(25e3, 2.74e-12, 0.098e-12)):
    """R, C1 and C2 of the series R-C1 and shunt C2 whose admittance best matches the measured one."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape or frequency.size < 4:
        raise measure.MeasureError("the impedance needs four frequencies at least")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))) or np.any(impedance == 0):
        raise measure.MeasureError("the impedance holds a value that is not a finite, non-zero number")
    omega = 2 * np.pi * frequency
    measured = 1 / impedance

    def residual(logs):
        error = (admittance(np.exp(logs), omega) - measured) / np.abs(measured)
        return np.concatenate([error.real, error.imag])

    found = optimize.least_squares(residual, np.log(start), x_scale=1.0)
    worst = float(np.max(np.abs(residual(found.x))))
    return tuple(float(value) for value in np.exp(found.x)), worst


def vctrl_impedance(corner, folder, kit, band, control):
    (resistance, c_zero, c_pole), worst = _fitted_impedance(corner, folder, kit, band, control, True)
    print(f"vctrl impedance fitted: R {resistance / 1e3:.2f} kOhm, C1 {c_zero * 1e12:.3f} pF, C2 {c_pole * 1e15:.1f} fF, "
          f"largest admittance error {100 * worst:.1f} %")
    return resistance, c_zero, c_pole


def _fitted_impedance(corner, folder, kit, band, control, oscillator):
    """Run the impedance deck with or without the oscillator and fit the filter network to it."""
    name = "impedance" if oscillator else "impedance_local"
    spicerun.run(impedance_deck(corner, kit, band, control, oscillator), name, folder)
    table = measure.read_table(Path(folder) / f"{name}.txt", ["resistance", "reactance"])
    return fit_filter(table["time"], table["resistance"] + 1j * table["reactance"])


def oscillator_capacitance(corner, folder, kit, band, control, network):
    """The oscillator's share of the capacitance at vctrl: the fitted C2 less that of the same network without it."""
    (_, _, c_local), _ = _fitted_impedance(corner, folder, kit, band, control, False)
    share = network[2] - c_local
    if not share > 0:
        raise measure.MeasureError(f"C2 is {network[2] * 1e15:.1f} fF with the oscillator and {c_local * 1e15:.1f} fF without it")
    print(f"C2 without the oscillator {c_local * 1e15:.1f} fF, so the varactors bring {share * 1e15:.1f} fF")
    return share


def preset_deck(corner, kit, start, varactors):
    """Bias and filter with the pump off and the varactors' share of C2, preset raised with vctrl and the zero node at start."""
    vdd = corner.vdd
    lines = [f"* preset climb from {start:.4g} V, {corner.name}", spicerun.includes(corner), f'.include "{kit}"', "",
             "* supplies, the block's own and the bench's", f"vsupply vdd 0 {vdd}", f"vbench vddb 0 {vdd}", "",
             "* bias, pump held off, buffer and filter",
             "xbias high icp_ref ivco_ref vbn vmid vdd 0 bias",
             "Rivco vdd ivco_ref 2k",
             "xpump low high low high icp_ref band0 band1 band2 band3 vctrl dummy vdd 0 charge_pump",
             "xbuffer vctrl dummy vbn vdd 0 cp_buffer",
             "xfilter vctrl preset vmid vdd 0 loop_filter", f"Cvaractors vctrl 0 {varactors:.6g}", "",
             "* preset from a kit inverter, as the logic drives it",
             f"vpreset preset_in 0 pwl(0 {vdd} {PRESET_RISE:.6g} {vdd} {PRESET_RISE + 20e-12:.6g} 0)",
             "xpreset 0 vddb preset_in preset INVx2_ASAP7_75t_R", "",
             *_static_codes(0), "",
             *_wires(("icp_ref", "ivco_ref", "vbn", "vmid", "vctrl", "dummy", "preset")), "",
             "* the filter starts at the rail and is released at the operating point",
             f".ic v(vctrl)={start:.6g} v(xfilter.zero)={start:.6g}", "",
             "* reltol is cut so that the last millivolt of the climb lies well above the solver's error",
             ".options rshunt=1e10 reltol=1e-5",
             ".control",
             f"tran 0.2n {PRESET_RUN:.6g} 0 {PRESET_GRID:.6g}",
             "wrdata preset.txt v(vctrl) v(vmid)",
             f'echo "{spicerun.DONE}"',
             ".endc", ".end", ""]
    return "\n".join(lines)


def preset_time_constant(time, vctrl, target, start, rise, floor=PRESET_FLOOR):
    """Time constant of one exponential from start toward target that best fits the climb's tail.

    The fit takes the climb from a tenth of its first error down to floor, on a grid of PRESET_GRID,
    as ln(first error / error) against the time since rise, through the origin, so that the model's
    climb starts where the transistors' does.
    """
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if time.ndim != 1 or time.shape != vctrl.shape or time.size < 4:
        raise measure.MeasureError("a preset climb needs four samples at least, a vctrl for each time")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vctrl))) or np.any(np.diff(time) <= 0):
        raise measure.MeasureError("a preset climb holds a value that is not a finite number, or its time does not rise")
    first = abs(start - target)
    if not first > 10 * floor:
        raise measure.MeasureError(f"the climb starts {first * 1e3:.2f} mV from its target, too near to fit")
    grid = np.arange(rise, time[-1], PRESET_GRID)
    error = np.abs(np.interp(grid, time, vctrl) - target)
    inside = np.nonzero((error <= 0.1 * first) & (error >= floor))[0]
    if inside.size < 3 or error[-1] > floor:
        raise measure.MeasureError(f"the climb does not come within {floor * 1e3:.2f} mV of {target:.4f} V in the run")
    since = grid[inside] - rise
    logs = np.log(first / error[inside])
    return float(np.sum(since ** 2) / np.sum(since * logs))


def preset_settling(time, vctrl, target, tolerance, rise):
    """Time from rise until vctrl last lies further than tolerance from target."""
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if time.ndim != 1 or time.shape != vctrl.shape or time.size < 2 or not tolerance > 0:
        raise measure.MeasureError("a settling time needs a vctrl for each time and a positive tolerance")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vctrl))):
        raise measure.MeasureError("a preset climb holds a value that is not a finite number")
    outside = np.nonzero((np.abs(vctrl - target) > tolerance) & (time >= rise))[0]
    if outside.size and outside[-1] == time.size - 1:
        raise measure.MeasureError(f"vctrl is still {abs(vctrl[-1] - target) * 1e3:.2f} mV from {target:.4f} V at the end of the run")
    if not outside.size:
        return 0.0
    last = outside[-1]
    # where the error crosses the tolerance between the last sample outside and the next
    before, after = abs(vctrl[last] - target), abs(vctrl[last + 1] - target)
    share = (before - tolerance) / (before - after)
    return float(time[last] + share * (time[last + 1] - time[last]) - rise)


def preset_path(corner, folder, kit, varactors, network, tolerance):
    """Resistance of the preset path from the climbs off both rails, the slower one, and the longer settling time."""
    capacitance = network[1] + network[2]
    found = []
    for name, start in (("preset_low", 0.0), ("preset_high", corner.vdd)):
        spicerun.run(preset_deck(corner, kit, start, varactors).replace("preset.txt", f"{name}.txt"), name, folder)
        table = measure.read_table(Path(folder) / f"{name}.txt", ["vctrl", "vmid"])
        target = float(table["vmid"][-1])
        tau = preset_time_constant(table["time"], table["vctrl"], target, start, PRESET_RISE)
        settle = preset_settling(table["time"], table["vctrl"], target, tolerance, PRESET_RISE)
        model_settle = tau * math.log(abs(start - target) / tolerance)
        print(f"preset from {start:.3f} V to {target:.4f} V: time constant {tau * 1e9:.1f} ns, "
              f"{tolerance * 1e3:.2f} mV reached after {settle * 1e9:.1f} ns (model {model_settle * 1e9:.1f} ns)")
        found.append((tau, settle))
    tau = max(tau for tau, _ in found)
    settle = max(settle for _, settle in found)
    if not settle > 0:
        raise measure.MeasureError("vctrl started within the tolerance of vmid, so the climb gives no settling time")
    print(f"preset path {tau / capacitance / 1e3:.2f} kOhm into C1 + C2 = {capacitance * 1e12:.3f} pF")
    return tau / capacitance, settle


def preset_cycles(path=SEQUENCER):
    """The sequencer's wait from the rise of preset to a search, in reference cycles, as its source gives it."""
    found = PRESET_WAIT.findall(Path(path).read_text())
    if len(found) != 1 or int(found[0]) <= 0:
        raise measure.MeasureError(f"{path} must give one positive PRESET_CYCLES, found {found}")
    return int(found[0])


def preset_tolerance(curves, middle):
    """vctrl offset from vmid that moves the steepest scanned band by 1/1024 of its frequency there."""
    return min(curve(middle) / (1024 * curve.slope(middle)) for curve in curves.values())


def search_band(middle, ratio, reference=REFERENCE):
    """Band that the logic's search picks from the frequency of each code at vmid.

    The bits are set from the top and kept while the count is at most the
    target. The search then takes the nearer of the last code kept and the
    next one up; when every trial was rejected, code 0 is counted first.
    Returns the band and the codes counted.
    """
    middle = [float(value) for value in middle]
    if len(middle) != 16 or any(not math.isfinite(value) or value <= 0 for value in middle):
        raise measure.MeasureError("the search needs a positive frequency for each of the 16 codes")
    target = 16 * ratio
    counted = []

    def count(code):
        counted.append(code)
        return SEARCH_CYCLES * middle[code] / (4 * reference)

    band = 0
    for bit in (8, 4, 2, 1):
        if count(band | bit) <= target:
            band |= bit
    candidates = [band] + ([band + 1] if band < 15 else [])
    band = min(candidates, key=lambda code: abs(count(code) - target))
    return band, sorted(set(counted))


def search_choices(middle, ratio, reference=REFERENCE):
    """Bands that the logic's search can end on, the nearer one first.

    A count may come out one higher or lower with the phase of the window,
    so when the two last candidates lie within one count of a tie, either
    can be chosen and both are returned.
    """
    band, _ = search_band(middle, ratio, reference)
    target = 16 * ratio
    count = [SEARCH_CYCLES * float(value) / (4 * reference) for value in middle]
    other = band + 1 if band == 0 or count[band] <= target else band - 1
    if other <= 15 and abs(abs(count[other] - target) - abs(count[band] - target)) <= 1:
        return [band, other]
    return [band]


class Curve:
    """Tuning curve of one band, straight between its measured points, as the block models read it."""

    def __init__(self, controls, frequencies):
        self.controls = np.asarray(controls, dtype=float)
        self.frequencies = np.asarray(frequencies, dtype=float)
        if self.controls.ndim != 1 or self.controls.shape != self.frequencies.shape or self.controls.size < 2:
            raise measure.MeasureError("a tuning curve needs two points at least, a frequency for each vctrl")
        if not (np.all(np.isfinite(self.controls)) and np.all(np.isfinite(self.frequencies))):
            raise measure.MeasureError("a tuning curve holds a value that is not a finite number")
        if np.any(np.diff(self.controls) <= 0) or np.any(np.diff(self.frequencies) <= 0):
            raise measure.MeasureError("the frequency must rise with vctrl over the scan")

    def __call__(self, level):
        return float(np.interp(level, self.controls, self.frequencies))

    def slope(self, level):
        """Gain in Hz/V of the segment that holds level; an end point takes its own end segment."""
        if not self.controls[0] <= level <= self.controls[-1]:
            raise measure.MeasureError(f"vctrl {level:.3f} V lies outside the scan")
        index = min(max(int(np.searchsorted(self.controls, level, side="right")) - 1, 0), self.controls.size - 2)
        return float((self.frequencies[index + 1] - self.frequencies[index]) / (self.controls[index + 1] - self.controls[index]))

    def segment_slopes(self):
        return np.diff(self.frequencies) / np.diff(self.controls)

    def geometric_slope(self):
        """Geometric mean of the segment slopes."""
        return float(np.exp(np.mean(np.log(self.segment_slopes()))))

    def slope_ratio(self):
        slopes = self.segment_slopes()
        return float(slopes.max() / slopes.min())

    def lock(self, target):
        """vctrl where the curve meets target."""
        if not self.frequencies[0] <= target <= self.frequencies[-1]:
            raise measure.MeasureError(f"the band spans {self.frequencies[0] / 1e9:.3f} to {self.frequencies[-1] / 1e9:.3f} GHz, "
                                       f"not {target / 1e9:.3f} GHz")
        return float(np.interp(target, self.frequencies, self.controls))


def middle_counts(corner, folder, middle):
    """Frequency of every band at vmid from one run that steps the code upward.

    Each band is read 1 ns after its step. Against a run of its own for each
    band, the stepped run read within 0.06% at typical and fast and up to 0.5%
    low at slow, where the cell's bias still creeps. That is a fifth of the
    smallest band step, and the picks are checked again against each picked
    band's own curve run.
    """
    steps = [oscillator.Step(band, middle) for band in range(16)]
    found = []
    for band, reading in enumerate(oscillator.run(corner, folder, steps, "vmid")):
        if not reading.alive:
            raise measure.MeasureError(f"band {band} at vmid: swing {reading.swing * 1e3:.1f} then {reading.later * 1e3:.1f} mV, "
                                       f"no steady oscillation")
        found.append(reading.frequency)
    return np.array(found)


def sweep_plan(controls):
    """A settling step at the middle, then down the controls and back up, so a steady drift cancels in the mean."""
    middle = controls[len(controls) // 2]
    return [middle] + list(controls[::-1]) + list(controls[1:])


def sweep_mean(controls, found):
    """Mean of the down and up readings at each control of sweep_plan."""
    count = len(controls)
    found = np.asarray(found, dtype=float)
    if found.size != 2 * count:
        raise measure.MeasureError(f"a sweep of {count} controls gives {2 * count} readings, not {found.size}")
    down = found[1:count + 1][::-1]
    up = found[count:]
    return (down + up) / 2, up - down


def scan_curves(corner, folder, bands, controls):
    """Tuning curve of each band from one oscillator run a band."""
    plan = sweep_plan(controls)
    found = oscillator.frequencies(corner, folder, [(band, control) for band in bands for control in plan], "curve")
    curves = {}
    for band, row in zip(bands, found.reshape(len(bands), len(plan))):
        mean, drift = sweep_mean(controls, row)
        curves[band] = Curve(controls, mean)
        print(f"band {band} (GHz at {', '.join(f'{c:.4g}' for c in controls)} V): " + " ".join(f"{v / 1e9:.4f}" for v in mean)
              + f", up less down sweep at most {np.max(np.abs(drift)) / 1e6:.1f} MHz")
    return curves


def sv_parameters(corner, middle, middle_band, curves, control, pumps, pump_headroom, pfd, divider_delay, filter_network,
                  blocks=None):
    """Parameter file of the block models, from this run's measurements and the design targets for the rest.

    Every table uses the scan's controls as its grid. A band whose curve was
    not scanned takes the nearest scanned band's curve, scaled by its own
    count at vmid against that band's, and a band whose pump was not swept
    takes the nearest swept band's currents. blocks holds the other measured
    keys of the parameter file.
    """
    from tb import typical_params

    grid = next(iter(curves.values())).controls
    measured = {"vdd": corner.vdd, "vmid": middle, "vctrl_points": grid.size}
    measured |= {f"vctrl_{index}": float(level) for index, level in enumerate(grid)}
    for band in range(16):
        nearest = min(curves, key=lambda code: abs(code - band))
        scale = middle_band[band] / middle_band[nearest]
        up, down = pumps[min(pumps, key=lambda code: abs(code - band))]
        for index, level in enumerate(grid):
            measured[f"vco_hz_{band}_{index}"] = scale * curves[nearest](level)
            dn_amps = float(np.interp(level, control, down))
            measured[f"pump_dn_amps_{band}_{index}"] = dn_amps
            measured[f"pump_up_ratio_{band}_{index}"] = float(np.interp(level, control, up)) / dn_amps
    delay, reset = pfd
    resistance, c_zero, c_pole = filter_network
    measured |= {"pump_headroom_v": pump_headroom, "pfd_delay_ps": delay * 1e12, "pfd_reset_ps": reset * 1e12,
                 "divider_delay_ps": divider_delay * 1e12,
                 "filter_r_ohm": resistance, "filter_c1_farad": c_zero, "filter_c2_farad": c_pole}
    measured |= blocks or {}

    # take the targets' scalars and duty table, never their grid or band tables
    tables = re.compile(r"^(vctrl_\d+|vco_hz_\d+_\d+|pump_dn_amps_\d+_\d+|pump_up_ratio_\d+_\d+)$")
    targets = {name: value for name, value in typical_params.parameters().items() if not tables.match(name)}
    unknown = {name for name in measured if not tables.match(name)} - set(targets)
    if unknown:
        raise measure.MeasureError(f"the block models take no {', '.join(sorted(unknown))}")
    return targets | measured, sorted(set(targets) - set(measured))


def transistor_loop(corner, folder, kit, params, band, ratio, control, linear, curve):
    """Whole transistor deck: lock from a 20 ps error, then a small and a 200 ps reference step in lock, against the models."""
    # record only the reference cycles that the step comparisons read
    plan = loop.Plan(after_step=STEP_CYCLES)
    log = loop.run(loop.deck(corner, kit, band, ratio, control, plan), folder)
    times = loop.read_times(log)
    free = ratio / times["free_period"]
    print(f"free run at vctrl {control:.4f} V: {free / 1e9:.4f} GHz, {100 * (free / (ratio * REFERENCE) - 1):+.3f} % from the target")
    run = measure.read_table(folder / "loop.txt", ["ref_in", "fb_clk", "vctrl", "supply", "clk_out"])
    loop.check_length(times, run["time"][-1])
    level = corner.vdd / 2
    reference = measure.crossings(run["time"], run["ref_in"], level, "rise")
    feedback = measure.crossings(run["time"], run["fb_clk"], level, "rise")
    reference = reference[(reference > times["release_time"] - 1e-9) & (reference < run["time"][-1] - 2e-9)]
    errors = -measure.phase_errors(reference, feedback)
    (folder / "phase_error.csv").write_text("reference_edge_ns,reference_less_feedback_ps,vctrl_v\n" + "".join(
        f"{edge * 1e9:.4f},{error * 1e12:.3f},{np.interp(edge, run['time'], run['vctrl']):.5f}\n"
        for edge, error in zip(reference, errors)))

    # measure lock, power and spurs over the cycles before the small step
    before = reference[reference < times["small_step_time"]]
    if before.size < LOCK_CYCLES + SMALL_BASELINE:
        raise measure.MeasureError(f"only {before.size} reference edges between the release and the small step")
    start, stop = before[-LOCK_CYCLES - 1], before[-1]
    settled = measure.lock_error(before, feedback, LOCK_CYCLES)
    power = measure.average_power(run["time"], -run["supply"], corner.vdd, start, stop)
    inside = (run["time"] >= start) & (run["time"] <= stop)
    mean_control = float(np.trapezoid(run["vctrl"][inside], run["time"][inside]) / (stop - start))
    gain = curve.slope(mean_control)
    ripple_spur = pump_measure.reference_spur(run["time"], run["vctrl"], gain, REFERENCE, start, LOCK_CYCLES)
    edges = measure.crossings(run["time"], run["clk_out"], level, "rise")
    edge_spur = pump_measure.spur_from_edges(edges[(edges >= start) & (edges <= stop)], REFERENCE)
    print(f"in lock before the steps: largest error {settled * 1e12:.2f} ps, mean vctrl {mean_control:.4f} V "
          f"(model lock point {control:.4f} V), spur {ripple_spur:.1f} dBc from the vctrl ripple, "
          f"{edge_spur:.1f} dBc from the clk_out edges")

    # run the block models through the same two steps
    stepped = logic_sim.phase_step(params, ratio - 16, folder / "logic", SMALL_STEP * 1e12, SMALL_CYCLES)
    if stepped["failures"]:
        raise measure.MeasureError(f"the models' step run had {stepped['failures']} failures")

    # compare the small step's response, each trace from its own level ahead of the step
    around = reference[(reference > times["small_step_time"] - SMALL_BASELINE / REFERENCE - 1e-9)
                       & (reference < times["step_time"])]
    if around.size != SMALL_BASELINE + SMALL_CYCLES:
        raise measure.MeasureError(f"{around.size} reference edges around the small step, {SMALL_BASELINE + SMALL_CYCLES} "
                                   f"expected")
    small = loop.small_step_errors(-measure.phase_errors(around, feedback), SMALL_BASELINE)
    small_model = loop.small_step_errors(np.array(stepped["small_error_ps"]) * 1e-12, SMALL_BASELINE)
    small_linear = loop_model.phase_step(linear, SMALL_STEP, SMALL_CYCLES + STEP_CYCLES)
    (folder / "small_step.csv").write_text("cycle,transistor_ps,model_ps,linear_ps\n" + "".join(
        f"{cycle},{a * 1e12:.3f},{b * 1e12:.3f},{c * 1e12:.3f}\n"
        for cycle, (a, b, c) in enumerate(zip(small, small_model, small_linear))))
    print(f"{SMALL_STEP * 1e12:.0f} ps step response, reference less feedback less its level ahead (ps), "
          "transistors / models / linear:")
    for cycle in range(0, SMALL_CYCLES, 3):
        print(f"  cycle {cycle:2d}: {small[cycle] * 1e12:7.2f} {small_model[cycle] * 1e12:7.2f} {small_linear[cycle] * 1e12:7.2f}")

    # compare the 200 ps step's response; the linear model adds what is left of the small step
    transistor = loop.step_errors(reference, feedback, times["step_time"], STEP_CYCLES)
    model = np.array(stepped["phase_error_ps"]) * 1e-12
    linear_errors = loop_model.phase_step(linear, PHASE_STEP, STEP_CYCLES) + small_linear[SMALL_CYCLES:]
    (folder / "step.csv").write_text("cycle,transistor_ps,model_ps,linear_ps\n" + "".join(
        f"{cycle},{a * 1e12:.3f},{b * 1e12:.3f},{c * 1e12:.3f}\n"
        for cycle, (a, b, c) in enumerate(zip(transistor, model, linear_errors))))
    print("200 ps step response, reference less feedback (ps), transistors / models / linear:")
    for cycle in range(0, STEP_CYCLES, 3):
        print(f"  cycle {cycle:2d}: {transistor[cycle] * 1e12:7.1f} {model[cycle] * 1e12:7.1f} {linear_errors[cycle] * 1e12:7.1f}")
    print(f"wrote {folder / 'phase_error.csv'}, {folder / 'small_step.csv'} and {folder / 'step.csv'}")
    return {"lock_error_ps": settled * 1e12,
            "power_mw": power * 1e3,
            "step_agreement_pct": loop_model.step_agreement(transistor, model, PHASE_STEP, STEP_CYCLES),
            "step_agreement_linear_pct": loop_model.step_agreement(transistor, linear_errors, PHASE_STEP, STEP_CYCLES),
            "small_step_agreement_pct": loop_model.step_agreement(small, small_model, SMALL_STEP, SMALL_CYCLES),
            "small_step_agreement_linear_pct": loop_model.step_agreement(small, small_linear, SMALL_STEP, SMALL_CYCLES),
            "spur_ripple_dbc": ripple_spur, "spur_edges_dbc": edge_spur}


def parse_arguments(argv=None):
    parser = argparse.ArgumentParser(description="model bench; with --loop, then the transistor loop; with --gain, the loop "
                                                 "figures alone")
    modes = parser.add_mutually_exclusive_group()
    modes.add_argument("--loop", action="store_true", help="go on to the whole transistor deck")
    modes.add_argument("--gain", action="store_true", help="measure only what the loop's bandwidth and phase margin need")
    return parser.parse_args(argv)


def pick_bands(corner, folder, controls, ratios):
    """Count every band at vmid, pick the band of each ratio and scan the picked bands' curves."""
    middle_band = middle_counts(corner, folder, controls[2])
    print("bands at vmid (GHz): " + " ".join(f"{band}:{value / 1e9:.3f}" for band, value in enumerate(middle_band)))
    choices = {ratio: search_choices(middle_band, ratio) for ratio in ratios}

    # scan the picked bands, and again if their later readings move a pick
    curves = {}
    while True:
        curves |= scan_curves(corner, folder, sorted({band for options in choices.values() for band in options} - set(curves)), controls)
        nearest = [min(curves, key=lambda code: abs(code - band)) for band in range(16)]
        counted = [middle_band[band] / middle_band[near] * curves[near](controls[2]) for band, near in enumerate(nearest)]
        rechosen = {ratio: search_choices(counted, ratio) for ratio in ratios}
        if rechosen == choices:
            break
        print(f"picks moved from {choices} to {rechosen} with the scanned readings")
        choices = rechosen
    print("picked bands: " + ", ".join(f"N = {ratio}: {' or '.join(map(str, options))}" for ratio, options in choices.items())
          + "; where two are given, their counts lie within one of a tie, and the figures cover both")
    return middle_band, choices, curves


def measure_pumps(corner, folder, kit, bands, swept, controls):
    """Pump currents of the swept bands, and the headroom of the picked bands toward both rails."""
    control, middle, pumps = pump_currents(corner, folder, kit, swept)
    pump_headroom = max(max(headroom(control, pumps[band][1], 0.0, CONTROL_LOW),
                            headroom(control, pumps[band][0], corner.vdd, CONTROL_HIGH)) for band in bands)
    for band in bands:
        up, down = pumps[band]
        print(f"band {band} pump (uA at 0.15, vmid, 0.55 V): UP " + " ".join(
            f"{np.interp(v, control, up) * 1e6:.2f}" for v in controls[::2]) + ", DN " + " ".join(
            f"{np.interp(v, control, down) * 1e6:.2f}" for v in controls[::2]))
    print(f"vmid {middle:.4f} V, pump headroom {pump_headroom:.3f} V")
    return control, middle, pumps, pump_headroom


def loop_at(pumps, control, gain, filter_network, curve, band, ratio, level):
    """Small-signal loop of one band and ratio with vctrl at level, with the pump's gain at lock."""
    icp = lock_current(pumps, control, gain, band, level)
    return loop_model.Loop(icp, *filter_network, curve.slope(level), ratio, REFERENCE)


def loop_figures(ratios, choices, picked, curves, pumps, control, gain, filter_network):
    """Bandwidth and phase margin of every picked band at its lock point and at the ends of the control range."""
    widths, margins, ends, locks = [], [], [], {}
    for ratio, band in ((ratio, band) for ratio in ratios for band in choices[ratio]):
        lock = curves[band].lock(ratio * REFERENCE)
        if band == picked[ratio]:
            locks[ratio] = lock
        for level in (lock, CONTROL_LOW, CONTROL_HIGH):
            loop = loop_at(pumps, control, gain, filter_network, curves[band], band, ratio, level)
            width, margin = loop_model.bandwidth(loop) / 1e6, loop_model.phase_margin(loop)
            print(f"lock point N = {ratio}, band {band} at {level:.4f} V{' (lock)' if level == lock else ''}: "
                  f"Kvco {loop.kvco / 1e9:.3f} GHz/V, Icp {loop.icp * 1e6:.2f} uA, bandwidth {width:.2f} MHz, "
                  f"phase margin {margin:.1f} deg")
            if level == lock:
                widths.append(width)
                margins.append(margin)
            else:
                ends.append((width, margin))
        geometric = curves[band].geometric_slope()
        needed = loop_model.pump_current_for(loop_model.Loop(1e-6, *filter_network, geometric, ratio, REFERENCE), 12.5e6)
        print(f"pump for N = {ratio}, band {band}: geometric-mean gain {geometric / 1e9:.3f} GHz/V wants Icp {needed * 1e6:.1f} uA "
              f"for 12.5 MHz, largest over smallest slope {curves[band].slope_ratio():.2f}")
    return widths, margins, ends, locks


def print_loop_figures(widths, margins, ends):
    print(f"bandwidth_mhz = {loop_model.worst_of(widths, low=8, high=16):.3f}")
    print(f"phase_margin_deg = {min(margins):.2f}")
    print(f"bandwidth_ends_low_mhz = {min(width for width, _ in ends):.3f}")
    print(f"bandwidth_ends_high_mhz = {max(width for width, _ in ends):.3f}")
    print(f"phase_margin_ends_deg = {min(margin for _, margin in ends):.2f}")


def main(argv=None):
    arguments = parse_arguments(argv)
    corner = spicerun.corner_from_environment()
    folder = corner.folder
    kit = spicerun.kit_cells(KIT_CELLS, folder)
    controls = (CONTROL_LOW, 0.25, corner.vdd / 2, 0.45, CONTROL_HIGH)
    # the loop bench needs only the band of the highest ratio scanned
    ratios = RATIOS[-1:] if arguments.loop else RATIOS
    clock = spicerun.cpu_seconds()

    # count every band at vmid and pick the band of each ratio
    middle_band, choices, curves = pick_bands(corner, folder, controls, ratios)
    picked = {ratio: options[0] for ratio, options in choices.items()}
    bands = sorted({band for options in choices.values() for band in options})
    clock = spicerun.cpu_since("band counts and curves", clock)

    # Sweep the pump of every band for the block models' tables. The loop figures read the picked bands
    # alone, so the loop and gain modes sweep only those.
    swept = bands if arguments.loop or arguments.gain else range(16)
    control, middle, pumps, pump_headroom = measure_pumps(corner, folder, kit, bands, swept, controls)
    clock = spicerun.cpu_since("pump currents", clock)

    # Time the PFD, check the divider (only its delay in the loop bench) and fit the impedance at vctrl. The loop
    # figures read the impedance alone, so the gain mode leaves the PFD and the divider out.
    top = picked[RATIOS[-1]]
    if not arguments.gain:
        pfd = pfd_timing(corner, folder, kit, top, offset_check=not arguments.loop)
        if arguments.loop:
            ratio_errors, divider_delay = None, divider_delay_only(corner, folder)
        else:
            ratio_errors, divider_delay = divider_figures(corner, folder)
    filter_network = vctrl_impedance(corner, folder, kit, top, curves[top].lock(RATIOS[-1] * REFERENCE))
    clock = spicerun.cpu_since("PFD, divider and vctrl impedance", clock)

    # Step the phase offset through the lock point with vctrl on the filter, for the pump's gain in lock. The loop bench's
    # linear model needs it at its one lock point; the other modes take both ends of the control range and vmid.
    levels = (curves[top].lock(RATIOS[-1] * REFERENCE),) if arguments.loop else (CONTROL_LOW, middle, CONTROL_HIGH)
    varactors = oscillator_capacitance(corner, folder, kit, top, curves[top].lock(RATIOS[-1] * REFERENCE), filter_network)
    gains = pump_gains(corner, folder, kit, top, levels, varactors)
    gain = gain_ratios(pumps, control, top, gains)
    write_gains(folder / "pump_gain.csv", top, gains, gain)
    print("pump gain at lock over the weaker source's DC current: " + ", ".join(
        f"{value:.3f} at {level:.4f} V" for level, value in zip(*gain)))
    clock = spicerun.cpu_since("charge against phase offset", clock)

    # work out the loop at each lock point and at the ends of the control range
    widths, margins, ends, locks = loop_figures(ratios, choices, picked, curves, pumps, control, gain, filter_network)
    if arguments.gain:
        print(f"bench cpu seconds: {spicerun.cpu_seconds():.1f}")
        print_loop_figures(widths, margins, ends)
        return

    # measure the output path, the detector, the oscillator's start and the prescaler, except in the loop bench
    blocks = {}
    if not arguments.loop:
        blocks = model_blocks.block_parameters(corner, folder, kit, top, curves[top].lock(RATIOS[-1] * REFERENCE))
        clock = spicerun.cpu_since("output path, detector, start and prescaler", clock)

        # raise preset with vctrl at each rail, for the model's preset path and the sequencer's wait
        tolerance = preset_tolerance(curves, middle)
        blocks["filter_preset_ohm"], preset_settle = preset_path(corner, folder, kit, varactors, filter_network, tolerance)
        preset_wait = preset_cycles() / REFERENCE
        print(f"the sequencer waits {preset_wait * 1e9:.0f} ns from the rise of preset, and vctrl comes within "
              f"{tolerance * 1e3:.2f} mV of vmid after {preset_settle * 1e9:.1f} ns")
        clock = spicerun.cpu_since("preset climbs", clock)

    # write the block models' parameters
    params, targets = sv_parameters(corner, middle, middle_band, curves, control, pumps, pump_headroom, pfd, divider_delay,
                                    filter_network, blocks)
    logic_sim.write_params(params, folder / "model.params")
    if arguments.loop:
        print(f"wrote {folder / 'model.params'}; the loop bench measures only what the step comparison uses, and takes "
              f"from the design targets in tb/typical_params.py: {', '.join(targets)}")
    else:
        print(f"wrote {folder / 'model.params'}; taken from the design targets in tb/typical_params.py, not measured at "
              f"this corner: {', '.join(targets) or 'none'}")

    if arguments.loop:
        ratio = RATIOS[-1]
        linear = loop_at(pumps, control, gain, filter_network, curves[picked[ratio]], picked[ratio], ratio, locks[ratio])
        figures = transistor_loop(corner, folder, kit, params, picked[ratio], ratio, locks[ratio], linear,
                                  curves[picked[ratio]])
        spicerun.cpu_since("transistor loop", clock)
        print(f"bench cpu seconds: {spicerun.cpu_seconds():.1f}")
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")
        return

    # run the logic's start-up around the models, both end bands searched
    startups = {}
    for ratio in (RATIOS[0], RATIOS[-1]):
        result = startups[ratio] = logic_sim.startup(params, ratio - 16, folder / "logic")
        print(f"start-up N = {ratio}: band {result['band']}, vctrl at lock {result['vctrl_at_lock']:.4f} V, locked at "
              f"{result['lock_time_us']:.3f} us, gate open at {result['gate_open_us']:.3f} us, "
              f"{result['failures']} failures of {result['checks']} checks")
        if result["band"] not in choices[ratio]:
            raise measure.MeasureError(f"the logic picked band {result['band']} for N = {ratio}, the bench's search "
                                       f"{' or '.join(map(str, choices[ratio]))}")

    print(f"bench cpu seconds: {spicerun.cpu_seconds():.1f}")
    print_loop_figures(widths, margins, ends)
    print(f"lock_time_us = {max(result['lock_time_us'] for result in startups.values()):.4f}")
    print(f"gate_open_us = {max(result['gate_open_us'] for result in startups.values()):.4f}")
    print(f"startup_failures = {sum(result['failures'] for result in startups.values())}")
    print(f"preset_margin_pct = {100 * (preset_wait / preset_settle - 1):.2f}")
    print(f"ratio_errors = {ratio_errors}")


if __name__ == "__main__":
    main()
