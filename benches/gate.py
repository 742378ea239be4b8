"""Clock gate bench."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import clock_measure, measure, model_blocks, spicerun  # noqa: E402

FREQUENCY = 4.75e9
CEILING = 7.5e9           # the prescaler's rating at fast, above any band the search tries there
CYCLES = 6                # whole clock periods between clk_en toggles
TOGGLES = 16              # eight openings and eight closings
SETTLE = 2e-9             # converter bias and gate state after the start
LATENCY = 4               # periods after a clk_en edge by which the gate must have followed it
AMPLITUDE = 0.04          # oscillator swing at each converter input, as the VCO gives at typical
SOURCE = 1e3              # oscillator output resistance
EDGE = 10e-12             # edges of the driven clock and clk_en, before their kit inverters
REST = 0.5e-9             # clock standing still in the stored-state runs before it starts
RUN_CYCLES = 6            # clock periods after it starts
OPEN_CYCLES = 8           # clock periods with clk_en high before the clock stops in the standing runs
STAND = 8e-9              # clock standing with clk_en low, longer than the clear's delay at slow
STALL = 3e-9              # clock standing with clk_en high, longer than the clock timer's delay at slow
STATE_NODES = ["first_input", "first_precharge", "first_q", "second_input", "second_precharge", "second_q",
               "latch_input", "enable"]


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

    # closed: from LATENCY periods after a fall to the next rise, and from time zero to the first opening
    closed_starts = np.concatenate(([0.0], enable_falls + LATENCY * period))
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



def stored_state(vdd, synchroniser, latch, rest):
    """Levels of the gate's storage nodes for a synchroniser set or cleared and a latch open or closed.

    Each group takes the levels that it holds after clk_en stayed high (set, open) or low (cleared,
    closed) with the clock stopped at rest, "high" or "low". A precharge node is low only where its
    stage evaluated a high input with the clock high.
    """
    high = rest == "high"
    levels = {}
    if synchroniser == "set":
        levels.update(first_input=0.0, first_precharge=vdd, first_q=0.0, second_input=vdd,
                      second_precharge=0.0 if high else vdd, second_q=vdd)
    elif synchroniser == "cleared":
        levels.update(first_input=vdd, first_precharge=0.0 if high else vdd, first_q=vdd, second_input=0.0,
                      second_precharge=vdd, second_q=0.0)
    else:
        raise ValueError(f"the synchroniser is set or cleared, not {synchroniser!r}")
    if latch == "open":
        levels.update(latch_input=0.0, enable=vdd)
    elif latch == "closed":
        levels.update(latch_input=vdd, enable=0.0)
    else:
        raise ValueError(f"the latch is open or closed, not {latch!r}")
    if rest not in ("high", "low"):
        raise ValueError(f"the clock rests high or low, not {rest!r}")
    return levels


def clock_points(vdd, rest, runs, frequency):
    """A clock that stands at its rest level and runs over each (start, stop) of runs, ending at rest."""
    level = vdd if rest == "high" else 0.0
    half = 0.5 / frequency
    points = [(0.0, level)]
    edges = []
    for start, stop in runs:
        time = start
        while time < stop - half / 2:
            edges.append(time)
            time += half
        if len(edges) % 2:
            edges.append(time)
    for time in edges:
        level = vdd - level
        if time > points[-1][0]:
            points.append((time, points[-1][1]))
        points.append((time + EDGE, level))
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def driven_deck(corner, kit, name, clock, enable, stop, initial):
    """The gate alone, its clock and clk_en each from a source through two kit inverters."""
    vdd = corner.vdd
    lines = [f"* clock gate from a stored state, {name}, {corner.name}", spicerun.includes(corner), f'.include "{kit}"', "",
             "* supplies, the block's own and the bench's",
             f"vsupply vdd 0 {vdd}", f"vbench vddb 0 {vdd}", "",
             "* clock in place of the converter's output, so that its rest level can be set",
             f"vclock clock_source 0 {pwl(clock)}",
             "xclock_bar 0 vddb clock_source clock_bar INVx2_ASAP7_75t_R",
             "xclock 0 vddb clock_bar clk INVx2_ASAP7_75t_R", "",
             "* the gate", "xgate clk clk_en clk_out vdd 0 clock_gate", "",
             "* output load: the kit's BUFx12f and 1 fF",
             "xload 0 vddb clk_out clk_out_buffered BUFx12f_ASAP7_75t_R",
             "Cload clk_out 0 1f", "",
             "* clk_en from the logic, through two kit inverters",
             f"venable enable_source 0 {pwl(enable)}",
             "xenable_bar 0 vddb enable_source enable_bar INVx2_ASAP7_75t_R",
             "xenable 0 vddb enable_bar clk_en INVx2_ASAP7_75t_R", "",
             "* wire loads between blocks"]
    lines += [f"Cw_{net} {net} 0 {{1f*wire_scale*cscale}}" for net in ("clk", "clk_out", "clk_en")]
    if initial:
        lines += ["", "* the stored state under test, at the operating point only",
                  ".ic " + " ".join(f"v(xgate.{node})={level:.6g}" for node, level in initial.items())]
    lines += ["", ".options method=trap klu rshunt=1e10",
              ".control",
              "save clk clk_out clk_en",
              f"tran 4p {stop:.6g}",
              f"wrdata {name}.txt v(clk) v(clk_out) v(clk_en)",
              f'echo "{spicerun.DONE}"',
              ".endc", ".end", ""]
    return "\n".join(lines)


def run_driven(corner, kit, name, clock, enable, stop, initial=None):
    spicerun.run(driven_deck(corner, kit, name, clock, enable, stop, initial), name, corner.folder)
    return measure.read_table(corner.folder / f"{name}.txt", ["clk", "clk_out", "clk_en"])


def state_runs(corner, kit):
    """Every stored state with clk_en low: swings of clk_out from time zero, while the clock stands and then runs."""
    vdd = corner.vdd
    period = 1 / FREQUENCY
    stop = REST + (RUN_CYCLES + 0.5) * period
    total = 0
    for rest in ("high", "low"):
        for synchroniser in ("set", "cleared"):
            for latch in ("open", "closed"):
                name = f"state_{synchroniser}_{latch}_{rest}"
                clock = clock_points(vdd, rest, [(REST, REST + RUN_CYCLES * period)], FREQUENCY)
                table = run_driven(corner, kit, name, clock, [(0.0, 0.0)], stop, stored_state(vdd, synchroniser, latch, rest))
                swings = clock_measure.closed_swings(table["time"], table["clk_out"], vdd, 0.0, REST)
                below = np.nonzero(table["clk_out"] < clock_measure.LOW * vdd)[0]
                release = table["time"][below[0]] if below.size else float("nan")
                print(f"synchroniser {synchroniser}, latch {latch}, clock resting {rest}: {swings} swings at clk_out, "
                      f"below 20% after {release * 1e12:.1f} ps", flush=True)
                total += swings
    return total


def standing_runs(corner, kit):
    """The gate opened, the clock stopped at each level, clk_en dropped: swings while the clock stands and after it resumes."""
    vdd = corner.vdd
    period = 1 / FREQUENCY
    enable_rise = 0.2e-9
    halt = enable_rise + OPEN_CYCLES * period
    enable_fall = halt + 0.1e-9
    resume = enable_fall + STAND
    stop = resume + (RUN_CYCLES + 0.5) * period
    enable = [(0.0, 0.0), (enable_rise, 0.0), (enable_rise + EDGE, vdd), (enable_fall, vdd), (enable_fall + EDGE, 0.0)]
    total = 0
    for rest in ("high", "low"):
        name = f"standing_{rest}"
        clock = clock_points(vdd, rest, [(0.0, halt), (resume, resume + RUN_CYCLES * period)], FREQUENCY)
        table = run_driven(corner, kit, name, clock, enable, stop)
        time, out = table["time"], table["clk_out"]
        passed = measure.crossings(time[time < enable_fall], out[time < enable_fall], vdd / 2, "rise")
        if passed.size < 2:
            raise measure.MeasureError(f"{name}: the gate passed {passed.size} pulses before the clock stopped, so it never opened")
        since = measure.crossings(time, table["clk_en"], vdd / 2, "fall")
        if since.size != 1:
            raise measure.MeasureError(f"{name}: clk_en fell {since.size} times, not once")
        swings = clock_measure.closed_swings(time, out, vdd, since[0], resume)
        late = (time > since[0]) & (out < clock_measure.LOW * vdd)
        held = (time[late][0] - since[0]) * 1e9 if np.any(late) else float("nan")
        print(f"clock stopped {rest} with the gate open, clk_en low: {swings} swings at clk_out, below 20% "
              f"{held:.2f} ns after clk_en fell", flush=True)
        total += swings
    return total


def opening_runs(corner, kit):
    """clk_en rising while the clock stands at each level, from the cleared state: early and missing pulses."""
    vdd = corner.vdd
    period = 1 / FREQUENCY
    enable_rise = 0.2e-9
    stop = REST + (RUN_CYCLES + 0.5) * period
    enable = [(0.0, 0.0), (enable_rise, 0.0), (enable_rise + EDGE, vdd)]
    early = missing = 0
    for rest in ("high", "low"):
        name = f"opening_{rest}"
        clock = clock_points(vdd, rest, [(REST, REST + RUN_CYCLES * period)], FREQUENCY)
        table = run_driven(corner, kit, name, clock, enable, stop, stored_state(vdd, "cleared", "closed", rest))
        time = table["time"]
        clock_rises, _, _ = clock_measure.swings(time, table["clk"], vdd)
        out_rises = measure.crossings(time, table["clk_out"], clock_measure.LOW * vdd, "rise")
        runs_early = clock_measure.early_pulses(clock_rises, out_rises)
        expected = clock_rises[LATENCY - 1:]
        passed = out_rises[out_rises > expected[0] - period / 2]
        runs_missing = max(0, expected.size - passed.size)
        print(f"clk_en rising while the clock stands {rest}: {runs_early} pulses before the third clock edge, "
              f"{runs_missing} missing from the fourth", flush=True)
        early += runs_early
        missing += runs_missing
    return early, missing


def stall_runs(corner, kit):
    """The gate open, the clock stalled high and low with clk_en high: runts, and pulses missing once it runs again."""
    vdd = corner.vdd
    period = 1 / FREQUENCY
    enable_rise = 0.2e-9
    halt = enable_rise + OPEN_CYCLES * period
    resume = halt + STALL
    stop = resume + (RUN_CYCLES + 0.5) * period
    enable = [(0.0, 0.0), (enable_rise, 0.0), (enable_rise + EDGE, vdd)]
    runts = missing = 0
    for rest in ("high", "low"):
        name = f"stall_{rest}"
        clock = clock_points(vdd, rest, [(0.0, halt), (resume, resume + RUN_CYCLES * period)], FREQUENCY)
        table = run_driven(corner, kit, name, clock, enable, stop)
        time, out = table["time"], table["clk_out"]
        clock_rises, _, _ = clock_measure.swings(time, table["clk"], vdd)
        half = 0.5 * period
        run_runts = clock_measure.runt_pulses(time, out, vdd, half, enable_rise, time[-1])
        out_rises = measure.crossings(time, out, clock_measure.LOW * vdd, "rise")
        expected = clock_rises[clock_rises > resume][LATENCY - 1:]
        passed = out_rises[out_rises > expected[0] - period / 2]
        run_missing = max(0, expected.size - passed.size)
        print(f"clock stalled {rest} with the gate open: {run_runts} runts, {run_missing} pulses missing from the fourth "
              f"edge after it runs again", flush=True)
        runts += run_runts
        missing += run_missing
    return runts, missing


def main():
    corner = spicerun.corner_from_environment()
    folder = corner.folder
    kit = spicerun.kit_cells(["INVx2_ASAP7_75t_R", "BUFx12f_ASAP7_75t_R"], folder)
    frequencies = [FREQUENCY] + ([CEILING] if corner.process == "ff" else [])
    totals = np.zeros(3, dtype=int)
    shifts = []
    delays = []
    for frequency in frequencies:
        name = f"gate_{frequency / 1e9:.2f}ghz".replace(".", "p")
        text, _ = deck(corner, kit, frequency, name)
        spicerun.run(text, name, folder)
        table = measure.read_table(folder / f"{name}.txt", ["converter_out", "clk_out", "clk_en"])
        runts, closed, missing, shift = check(corner, table, frequency)
        rise, fall = model_blocks.edge_delays(table["time"], table["converter_out"], table["clk_out"], corner.vdd, SETTLE)
        print(f"{frequency / 1e9:.2f} GHz: runts {runts}, pulses while closed {closed}, pulses missing while open {missing}, "
              f"duty shift through the gate {shift:+.3f} %, delay {rise * 1e12:.1f} ps rising and {fall * 1e12:.1f} ps falling")
        totals += (runts, closed, missing)
        shifts.append(shift)
        delays.append((rise + fall) / 2)

    # stored states, the clock standing still, and openings from a standing clock
    totals[1] += state_runs(corner, kit) + standing_runs(corner, kit)
    early, missing = opening_runs(corner, kit)
    totals[2] += missing
    runts, missing = stall_runs(corner, kit)
    totals[0] += runts
    totals[2] += missing

    print(f"bench cpu seconds: {spicerun.cpu_seconds():.1f}")
    print(f"runt_pulses = {totals[0]}")
    print(f"closed_pulses = {totals[1]}")
    print(f"missing_pulses = {totals[2]}")
    print(f"early_pulses = {early}")
    print(f"gate_duty_shift_pct = {shifts[0]:.4f}")
    print(f"gate_delay_ps = {delays[0] * 1e12:.2f}")


if __name__ == "__main__":
    main()
