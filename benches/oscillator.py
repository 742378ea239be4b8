"""Oscillator runs with both converters and their next stages."""

import dataclasses
import itertools

import numpy as np

from benches import measure, mismatch, spicerun

START = 1.5e-9           # start-up from the kick, before the first window
SETTLE = 0.4e-9          # after a small control step
BAND_SETTLE = 1.0e-9     # after a band step or a large control step, while the cell's bias follows
RUNNING_SETTLE = 0.8e-9  # after a band step that leaves the pair running, without a kick
BIG_STEP = 0.15          # control steps above this, in volts, count as large
DAMP = 0.3e-9            # pair held still before a restart
WINDOW = 1.0e-9          # edges counted in each step, two or more down to 2 GHz
EDGE = 20e-12            # band and control edges
STEP = "4p"              # about 50 steps a cycle at 5 GHz
WEAK_FINS = 29           # beside the cells' 40 fins of reference diode, leaves the core 59% of its bias
SWING_MIN = 0.02         # smallest differential swing, in volts, counted as oscillating
INSTANCES = (("xbias", "bias"), ("xvco", "vco"))   # blocks that get threshold offsets in the start check
SWEEP = (1.5e9, 12e9)    # start check, around every band's resonance at every corner
BANDS = range(16)        # every band code of the cell
SOURCE_STEPPING = " gminsteps=0 srcsteps=1"                # operating point, with gmin stepping behind it
SOURCE_STEPPING_FAILED = "source stepping failed"          # ngspice's log line when that route misses


@dataclasses.dataclass
class Step:
    band: int
    control: float
    restart: bool = False   # stop the pair and start it again from a kick, to see it start
    kick: bool = True       # kick the pair at a band change into this step


@dataclasses.dataclass
class Reading:
    frequency: float     # Hz, nan when the step has no clean clock
    swing: float         # peak-to-peak of outp - outn over the first half of the window, volts
    later: float         # the same over the second half

    @property
    def alive(self):
        return measure.oscillating(self.frequency, self.swing, self.later, SWING_MIN)

    @property
    def settled(self):
        # a kick at a band change can land against the running pair and leave its swing still growing
        return self.alive and measure.settled(self.swing, self.later)


def _bias_cut():
    # a diode of the reference diodes' kind beside them takes its share of ivco_ref from the core
    return ["* bias cut",
            f"Nweak ivco_ref ivco_ref vddb vddb pmos_lvt l=40n nfin={WEAK_FINS} asej={{junction_area({WEAK_FINS})}} "
            f"adej={{junction_area({WEAK_FINS})}} psej={{junction_perimeter({WEAK_FINS})}} pdej={{junction_perimeter({WEAK_FINS})}}"]


def _pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def lead(steps, index):
    """Time from a step's start to its window."""
    step = steps[index]
    if index == 0:
        return START
    if step.restart:
        return DAMP + START
    before = steps[index - 1]
    large = abs(step.control - before.control) > BIG_STEP
    if step.band != before.band and not step.kick and not large:
        return RUNNING_SETTLE
    return BAND_SETTLE if step.band != before.band or large else SETTLE


def schedule(steps):
    """Start and counting window of each step of one run."""
    starts, windows, time = [], [], 0.0
    for index in range(len(steps)):
        starts.append(time)
        begin = time + lead(steps, index)
        windows.append((begin, begin + WINDOW))
        time = begin + WINDOW
    return starts, windows, time


def _staircase(starts, values):
    points = [(0.0, values[0])]
    for start, before, after in zip(starts[1:], values[:-1], values[1:]):
        if after != before:
            points += [(start - EDGE, before), (start, after)]
    return points


def next_stages():
    """Output buffer, prescaler at S = 0, the wire loads between blocks and the code levels, after _core."""
    lines = ["* next stages: the output buffer and the prescaler",
             "xload 0 vddb clk_out clk_out_buffered BUFx12f_ASAP7_75t_R",
             "Cload clk_out 0 1f",
             "xprescaler div_clk low pre_clk vdd 0 prescaler", "",
             "* wire loads between blocks"]
    for net in ("outp", "outn", "clk_out", "clk_outb", "div_clk", "div_clkb", "pre_clk", "icp_ref", "ivco_ref", "vbn", "vmid", "vctrl",
                "band0", "band1", "band2", "band3"):
        lines.append(f"Cw_{net} {net} 0 {{1f*wire_scale*cscale}}")
    lines += ["", "* codes from kit inverters",
              "xhigh 0 vddb 0 high INVx2_ASAP7_75t_R",
              "xlow 0 vddb vddb low INVx2_ASAP7_75t_R"]
    return lines


def _core(corner, kit, title, vdd, override=()):
    """Title, supplies, bias, oscillator and both converters at mid-trim, shared by the oscillator decks."""
    return [title, spicerun.includes(corner, "vco.sp"), f'.include "{kit}"', *override, "",
            "* supplies, the block's own and the bench's",
            f"vsupply vdd 0 {vdd}", f"vbench vddb 0 {vdd}", "",
            "* bias, oscillator and both converters at mid-trim",
            "xbias high icp_ref ivco_ref vbn vmid vdd 0 bias",
            "Ricp vdd icp_ref 20k",
            "xvco outp outn vctrl band0 band1 band2 band3 ivco_ref high vdd 0 vco",
            "xout outp outn low low low high vbn clk_out clk_outb vdd 0 cml_to_cmos",
            "xfeed outp outn low low low high vbn div_clk div_clkb vdd 0 cml_to_cmos", ""]


def deck(corner, kit, steps, temp=None, vdd=None, weak=False):
    """Deck that holds each step's band, control voltage and bias for one window and records the outputs.

    Band bits come from kit inverters driven by staircase sources. A weak-bias run adds a PMOS
    diode beside the gyrators' reference diodes, which takes part of ivco_ref away from the core.
    """
    starts, _, stop = schedule(steps)
    vdd = corner.vdd if vdd is None else vdd
    override = [] if temp is None else [f".temp {temp}"]
    lines = [*_core(corner, kit, f"* oscillator steps, {corner.name}", vdd, override), *next_stages()]
    for bit in range(4):
        levels = [0.0 if (step.band >> bit) & 1 else vdd for step in steps]
        lines += [f"vband{bit} band{bit}_in 0 {_pwl(_staircase(starts, levels))}",
                  f"xband{bit} 0 vddb band{bit}_in band{bit} INVx2_ASAP7_75t_R"]
    lines += ["", "* control voltage",
              f"vcontrol vctrl_source 0 {_pwl(_staircase(starts, [step.control for step in steps]))}",
              "Rcontrol vctrl_source vctrl 1k"]
    if weak:
        lines += ["", *_bias_cut()]
    if any(step.restart for step in steps):
        # a closed switch across the outputs stops the pair, so that it must start again from the kick
        points = [(0.0, 0.0)]
        for start, step in zip(starts, steps):
            if step.restart and start > 0:
                points += [(start, 0.0), (start + EDGE, vdd), (start + DAMP - EDGE, vdd), (start + DAMP, 0.0)]
        lines += ["", "* pair stop for the restarts",
                  f"vdamp damp_in 0 {_pwl(points)}",
                  "xdamp_driver 0 vddb damp_in damp_b INVx2_ASAP7_75t_R",
                  "xdamp_inverter 0 vddb damp_b damp INVx2_ASAP7_75t_R",
                  "Ndamp_n outp damp outn 0 nmos_slvt l=20n nfin=40 asej={junction_area(40)} adej={junction_area(40)} "
                  "psej={junction_perimeter(40)} pdej={junction_perimeter(40)}",
                  "Ndamp_p outp damp_b outn vddb pmos_slvt l=20n nfin=40 asej={junction_area(40)} adej={junction_area(40)} "
                  "psej={junction_perimeter(40)} pdej={junction_perimeter(40)}",
                  "Cw_damp damp 0 {0.15f*wire_scale*cscale}", "Cw_damp_b damp_b 0 {0.15f*wire_scale*cscale}"]
    # a differential kick at the start, at each band change that asks for one and after each stop starts the pair without
    # disturbing its bias
    kicks = [0.0]
    for start, before, after in zip(starts[1:], steps[:-1], steps[1:]):
        if after.restart:
            kicks.append(start + DAMP)
        elif before.band != after.band and after.kick:
            kicks.append(start)
    pulses = " ".join(f"{time + 20e-12:.6g} 0 {time + 30e-12:.6g} 200u {time + 60e-12:.6g} 200u {time + 70e-12:.6g} 0"
                      for time in kicks)
    lines += ["", "* start-up kick", f"ikick outn outp pwl(0 0 {pulses})", "",
              "* start the prescaler's dynamic state nodes low, without which the operating point does not converge",
              ".ic v(xprescaler.q1_bar)=0 v(xprescaler.q2)=0 v(xprescaler.q3_bar)=0", "",
              "* guide the operating point of the bias loops, which KLU otherwise loses in some runs",
              ".nodeset v(xbias.unit)=0.21 v(xbias.wide)=0.21 v(xbias.pgate)=0.33 v(xbias.core_drive)=0.28",
              ".nodeset v(xbias.tail)=0.47 v(xbias.drive)=0.3 v(ivco_ref)=0.38", "",
              "* rshunt gives every node a 10 Gohm path to ground, so the operating point converges at every corner",
              f".options method=trap klu rshunt=1e10{SOURCE_STEPPING}",
              ".control",
              "save clk_out outp outn",
              f"tran {STEP} {stop:.6g}",
              "wrdata scan.txt v(clk_out) v(outp) v(outn)",
              f'echo "{spicerun.DONE}"',
              ".endc", ".end", ""]
    return "\n".join(lines)


def readings(path, steps, level):
    """Frequency and swing of each step from a wrdata file of one run."""
    table = measure.read_table(path, ["clk_out", "outp", "outn"])
    time = table["time"]
    difference = table["outp"] - table["outn"]
    rises = measure.crossings(time, table["clk_out"], level, "rise")
    _, windows, _ = schedule(steps)
    found = []
    for begin, end in windows:
        edges = rises[(rises >= begin) & (rises <= end)]
        middle = (begin + end) / 2
        first = (time >= begin) & (time < middle)
        second = (time >= middle) & (time <= end)
        if first.sum() < 2 or second.sum() < 2:
            raise measure.MeasureError(f"{path}: too few samples in the window at {begin * 1e9:.2f} ns")
        frequency = measure.frequency(edges) if edges.size >= 2 else np.nan
        found.append(Reading(frequency, float(np.ptp(difference[first])), float(np.ptp(difference[second]))))
    return found


def transient(text, name, folder):
    """Run an oscillator deck, trying the slower operating-point routes when one fails; return the log of the run that ended."""
    # source stepping lands on the operating point that gmin stepping finds, in about a third of the iterations
    # a failed source stepping falls through to a short transient, whose end is not trusted as the operating point
    try:
        log = spicerun.run(text, name, folder)
        if SOURCE_STEPPING_FAILED not in log.lower():
            return log
        print(f"note: {name}: source stepping missed the operating point; running it again with gmin stepping")
    except spicerun.SimulationError as error:
        print(f"note: {error}; running it again with gmin stepping")
    text = text.replace(SOURCE_STEPPING, "")
    try:
        return spicerun.run(text, f"{name}_gmin", folder)
    except spicerun.SimulationError:
        if "operating point could not be simulated" not in (folder / f"{name}_gmin.log").read_text():
            raise

    # KLU loses the operating point in a few runs where the sparse solver finds it, so such a run goes once more without it
    print(f"note: {name}: no operating point with KLU, running it again with the sparse solver")
    return spicerun.run(text.replace("method=trap klu", "method=trap"), f"{name}_sparse", folder)


def run(corner, folder, steps, name, temp=None, vdd=None, weak=False):
    """Simulate the steps in one run and return a Reading for each."""
    kit = spicerun.kit_cells(["INVx2_ASAP7_75t_R", "BUFx12f_ASAP7_75t_R"], folder)
    transient(deck(corner, kit, steps, temp, vdd, weak), name, folder)
    level = (corner.vdd if vdd is None else vdd) / 2
    return readings(folder / "scan.txt", steps, level)


def frequencies(corner, folder, plan, name="scan", temp=None, vdd=None, dead_ok=False):
    """Frequency of clk_out at each (band, vctrl) of plan, one run a band.

    A step with no steady oscillation raises, or with dead_ok gives nan and a note.
    """
    found = []
    for band, steps in itertools.groupby(plan, key=lambda step: step[0]):
        controls = [control for _, control in steps]
        results = run(corner, folder, [Step(band, control) for control in controls], f"{name}_band{band}", temp, vdd)
        for index, (control, reading) in enumerate(zip(controls, results)):
            if reading.alive and not reading.settled:
                print(f"note: band {band} at {control:.3f} V: swing {reading.swing * 1e3:.1f} then {reading.later * 1e3:.1f} mV, "
                      "not settled after the step; running it alone")
                reading = run(corner, folder, [Step(band, control)], f"{name}_band{band}_alone{index}", temp, vdd)[0]
            if reading.alive:
                found.append(reading.frequency)
                continue
            message = (f"band {band} at {control:.3f} V: swing {reading.swing * 1e3:.1f} then {reading.later * 1e3:.1f} mV, "
                       f"frequency {reading.frequency / 1e9:.3f} GHz")
            if not dead_ok:
                raise measure.MeasureError(message)
            print(f"note: {message}, no oscillation counted")
            found.append(np.nan)
    return np.array(found)


def mismatch_alters(corner, seed):
    """delvtrand lines for the bias and the pair, each instance drawn on its own from "SEED/INSTANCE"."""
    circuits = mismatch.subcircuits([corner.netlist, spicerun.ROOT / "spice" / "vco.sp"])
    lines = []
    for instance, name in INSTANCES:
        lines += mismatch.alter_lines(mismatch.transistors(circuits, [(instance, name)]), f"{seed}/{instance}")
    return lines


def start_deck(corner, kit, bands, control, alters=(), weak=True):
    """Deck that solves the pair's operating point at each band and writes its differential impedance.

    The file impedance_bandN.txt holds the real and imaginary parts of v(outp) - v(outn) for a
    differential test current of one ampere.
    """
    vdd = corner.vdd
    lines = [*_core(corner, kit, f"* oscillator start at each band, {corner.name}", vdd)[:-1],
             "Cload_out clk_out 0 2f", "Cload_feed div_clk 0 2f", "",
             "* wire loads between blocks"]
    for net in ("outp", "outn", "clk_out", "div_clk", "icp_ref", "ivco_ref", "vbn", "vmid", "vctrl", "band0", "band1", "band2", "band3"):
        lines.append(f"Cw_{net} {net} 0 {{1f*wire_scale*cscale}}")
    lines += ["", "* codes from kit inverters, set for each band below",
              "xhigh 0 vddb 0 high INVx2_ASAP7_75t_R",
              "xlow 0 vddb vddb low INVx2_ASAP7_75t_R"]
    for bit in range(4):
        lines += [f"vband{bit} band{bit}_in 0 {vdd}", f"xband{bit} 0 vddb band{bit}_in band{bit} INVx2_ASAP7_75t_R"]
    lines += ["", "* control voltage", f"vcontrol vctrl_source 0 {control}", "Rcontrol vctrl_source vctrl 1k"]
    if weak:
        lines += ["", *_bias_cut()]
    lines += ["", "* differential test current, half an ampere into each side",
              "iinp 0 outp dc 0 ac 0.5", "iinn 0 outn dc 0 ac -0.5", "",
              "* guide the operating point of the bias loops, which KLU otherwise loses in some runs",
              ".nodeset v(xbias.unit)=0.21 v(xbias.wide)=0.21 v(xbias.pgate)=0.33 v(xbias.core_drive)=0.28",
              ".nodeset v(xbias.tail)=0.47 v(xbias.drive)=0.3 v(ivco_ref)=0.38", "",
              ".options klu rshunt=1e10",
              ".control", *alters]
    for band in bands:
        lines += [f"alter vband{bit} dc = {0.0 if (band >> bit) & 1 else vdd}" for bit in range(4)]
        lines += [f"ac dec 40 {SWEEP[0]:g} {SWEEP[1]:g}",
                  f"wrdata impedance_band{band}.txt real(v(outp)-v(outn)) imag(v(outp)-v(outn))"]
    lines += [f'echo "{spicerun.DONE}"', ".endc", ".end", ""]
    return "\n".join(lines)


def start_readings(folder, bands):
    """Resonance and conductance at resonance of each band, from the files of start_deck."""
    found = []
    for band in bands:
        table = measure.read_table(folder / f"impedance_band{band}.txt", ["real", "imag"])
        found.append(measure.resonance_conductance(table["time"], table["real"] + 1j * table["imag"]))
    return np.array(found).reshape(len(found), 2)


def start_conductances(corner, folder, bands, control, alters, name, weak=True):
    """Resonance and conductance at resonance of the pair at each band, in one run."""
    kit = spicerun.kit_cells(["INVx2_ASAP7_75t_R"], folder)
    for band in bands:
        (folder / f"impedance_band{band}.txt").unlink(missing_ok=True)
    text = start_deck(corner, kit, bands, control, alters, weak)
    try:
        spicerun.run(text, name, folder)
    except spicerun.SimulationError as error:
        # KLU loses a few operating points that the sparse solver finds, as in the transient runs
        print(f"note: {error}; running it again with the sparse solver")
        spicerun.run(text.replace(".options klu rshunt", ".options rshunt"), f"{name}_sparse", folder)
    return start_readings(folder, bands)
