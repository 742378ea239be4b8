"""Pump bench"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure, mismatch, oscillator, pump_measure, spicerun  # noqa: E402

REFERENCE = 250e6
PERIOD = 1 / REFERENCE
TARGET = 19 * REFERENCE
LEVELS = (0.15, 0.35, 0.55)
SCAN = (0.15, 0.25, 0.35, 0.45, 0.55)
OFFSETS = (-10e-12, 10e-12)
WARM_CYCLES = 1
MEASURED_CYCLES = 1
FIRST_EDGE = 1e-9
SAMPLE_LEAD = 0.5e-9
EDGE = 20e-12
HOLD_FEEDBACK = 283e6
HOLD_TIME = 20e-9
BLOCKS = (("xbias", "bias"), ("xpfd", "pfd"), ("xpump", "charge_pump"), ("xbuffer", "cp_buffer"), ("xfilter", "loop_filter"))
KIT_CELLS = ["INVx2_ASAP7_75t_R", "BUFx12f_ASAP7_75t_R"]
WIRES = ("ref_in", "fb_clk", "up", "upb", "dn", "dnb", "icp_ref", "ivco_ref", "vbn", "vmid", "vctrl", "dummy")
COLUMNS = ["ref_in", "fb_clk", "up", "upb", "dn", "dnb", "vctrl", "dummy", "charge"]


def pick_band(corner, folder):
    """The band that the logic's search takes for 4.75 GHz, and its tuning scan.

    The search sets the bits from the top at vmid, keeps a bit while the count is
    at or below the target, and takes the nearer of the last code kept and the next.
    When no band reaches the target it ends on code 15, which is still the band
    that runs at the top of the range. A band that does not oscillate counts
    nothing, as it would in the logic's counter.
    """
    middle = corner.vdd / 2
    counted = {}

    def count(band):
        if band not in counted:
            found = oscillator.frequencies(corner, folder, [(band, middle)], "search", dead_ok=True)[0]
            counted[band] = 0.0 if np.isnan(found) else found
        return counted[band]

    band = 0
    for bit in (8, 4, 2, 1):
        if count(band | bit) <= TARGET:
            band |= bit
    if band == 0 and count(1) > TARGET:
        count(0)
    nearest = [band] + [band + 1] * (band < 15)
    band = min(nearest, key=lambda code: abs(count(code) - TARGET))
    print("search at vmid (GHz): " + " ".join(f"{code}:{value / 1e9:.3f}" for code, value in sorted(counted.items())))
    curve = oscillator.frequencies(corner, folder, [(band, control) for control in SCAN], "gain")
    print(f"band {band} from {SCAN[0]} to {SCAN[-1]} V (GHz): " + " ".join(f"{value / 1e9:.3f}" for value in curve))
    if not curve.min() <= TARGET <= curve.max():
        print(f"note: band {band} does not hold {TARGET / 1e9:.2f} GHz at this corner; its own gain is used")
    return band, curve


def _pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def clock_source(edges, vdd, period):
    """Complement of a clock that rises at each edge time, for a kit inverter to drive."""
    points = [(0.0, vdd)]
    for edge in edges:
        points += [(edge - EDGE / 2, vdd), (edge + EDGE / 2, 0.0),
                   (edge + period / 2 - EDGE / 2, 0.0), (edge + period / 2 + EDGE / 2, vdd)]
    return _pwl(points)


def schedule():
    """Reference and feedback edge times, and the charge sample times of each offset."""
    per_offset = WARM_CYCLES + MEASURED_CYCLES
    reference = FIRST_EDGE + PERIOD * np.arange(per_offset * len(OFFSETS))
    feedback = reference + np.repeat(OFFSETS, per_offset)
    samples = []
    for index in range(len(OFFSETS)):
        first = index * per_offset + WARM_CYCLES
        samples.append(FIRST_EDGE - SAMPLE_LEAD + PERIOD * np.arange(first, first + MEASURED_CYCLES + 1))
    return reference, feedback, samples


def _codes(band, extra=()):
    lines = ["* static codes from kit inverters",
             "xhigh 0 vddb 0 high INVx2_ASAP7_75t_R",
             "xlow 0 vddb vddb low INVx2_ASAP7_75t_R"]
    codes = {f"band{bit}": (band >> bit) & 1 for bit in range(4)} | dict(extra)
    return lines + [f"Rcode_{name} {'high' if value else 'low'} {name} 10" for name, value in codes.items()]


def reference_load(text, cells=2):
    """Lines that load ivco_ref as the oscillator's cells do, copied from the gyrator in the netlist.

    Every transistor of the cell with a terminal on ivco_ref is repeated once
    for each cell. Its other nets go to the supply, which leaves a mirror with
    its gate load and no current, and holds the disable switch off.
    """
    lines = []
    for words in measure.subckt_devices(text, "gyrator"):
        if len(words) < 6 or not words[0].lower().startswith("n") or "ivco_ref" not in [word.lower() for word in words[1:5]]:
            continue
        nets = ["ivco_ref" if word.lower() == "ivco_ref" else "0" if word.lower() == "vss" else "vdd" for word in words[1:5]]
        for cell in range(cells):
            lines.append(" ".join([f"{words[0]}_cell{cell}", *nets, *words[5:]]))
    if not any(line.split()[1] == line.split()[2] == "ivco_ref" for line in lines):
        raise measure.MeasureError("the gyrator has no reference diode on ivco_ref")
    return lines


BIAS_NODESET = [".nodeset v(xbias.unit)=0.21 v(xbias.wide)=0.21 v(xbias.pgate)=0.33 v(xbias.core_drive)=0.28",
                ".nodeset v(xbias.tail)=0.47 v(xbias.drive)=0.3 v(ivco_ref)=0.38"]


def _blocks(load):
    return ["* blocks under test, connected as in the top",
            "xbias high icp_ref ivco_ref vbn vmid vdd 0 bias",
            "xpfd ref_in fb_clk pfd_en up upb dn dnb vdd 0 pfd",
            "xpump up upb dn dnb icp_ref band0 band1 band2 band3 vctrl dummy vdd 0 charge_pump",
            "xbuffer vctrl dummy vbn vdd 0 cp_buffer",
            "xfilter vctrl preset vmid vdd 0 loop_filter", "",
            "* the oscillator's reference input, both cells", *load, "",
            "* wire loads between blocks"] + [f"Cw_{net} {net} 0 {{1f*wire_scale*cscale}}" for net in WIRES]


def lock_deck(corner, kit, band, level, seeds, devices, load):
    """PFD, pump, buffer and filter started at vctrl = level, one run a seed, each offset in turn."""
    vdd = corner.vdd
    reference, feedback, _ = schedule()
    stop = reference[-1] + PERIOD - SAMPLE_LEAD / 2
    lines = [f"* pump in lock at {level} V, band {band}, {corner.name}", spicerun.includes(corner), f'.include "{kit}"', "",
             "* supplies, the blocks' own and the bench's", f"vsupply vdd 0 {vdd}", f"vbench vddb 0 {vdd}", "",
             "* reference and feedback clocks through kit inverters",
             f"vreference ref_source 0 {clock_source(reference, vdd, PERIOD)}",
             "xreference 0 vddb ref_source ref_in INVx2_ASAP7_75t_R",
             f"vfeedback fb_source 0 {clock_source(feedback, vdd, PERIOD)}",
             "xfeedback 0 vddb fb_source fb_clk INVx2_ASAP7_75t_R", "",
             *_codes(band, {"pfd_en": 1, "preset": 0}), "", *_blocks(load), "", *spicerun.pfd_idle("xpfd"), "",
             "* start in lock",
             f".ic v(vctrl)={level} v(xfilter.zero)={level}", "",
             "* guide the operating point of the bias loops, which some mismatch seeds otherwise lose at fast",
             *BIAS_NODESET, "",
             "* rshunt gives every node a 10 Gohm path to ground, so the operating point converges at every corner.",
             "* chgtol is cut because the default lets the solver step over the 0.15 fF wire loads.",
             ".options method=trap rshunt=1e10 chgtol=1e-16",
             ".control",
             "let c_zero = @c.xfilter.czero[capacitance]",
             "let c_pole = @c.xfilter.cpole[capacitance]"]
    for seed in seeds:
        lines += [f"* seed {seed}", *mismatch.alter_lines(devices, seed),
                  f"tran 1p {stop:.6g} 0 20p",
                  "let charge = c_zero*v(xfilter.zero) + c_pole*v(vctrl)",
                  f"wrdata lock_{seed}.txt v(ref_in) v(fb_clk) v(up) v(upb) v(dn) v(dnb) v(vctrl) v(dummy) charge",
                  "destroy all"]
    lines += [f'echo "{spicerun.DONE}"', ".endc", ".end", ""]
    return "\n".join(lines)


def match_deck(corner, kit, band, seeds, devices, load):
    """UP and DN held on with vctrl forced at each level, for the current ratio of each seed."""
    vdd = corner.vdd
    lines = [f"* pump UP and DN match, band {band}, {corner.name}", spicerun.includes(corner), f'.include "{kit}"', "",
             "* supplies, the blocks' own and the bench's", f"vsupply vdd 0 {vdd}", f"vbench vddb 0 {vdd}", "",
             *_codes(band, {"pfd_en": 0, "preset": 0}), "",
             "* both switches held on from the code inverters",
             "xbias high icp_ref ivco_ref vbn vmid vdd 0 bias",
             "xpump high low high low icp_ref band0 band1 band2 band3 vctrl dummy vdd 0 charge_pump",
             "xbuffer vctrl dummy vbn vdd 0 cp_buffer",
             "xfilter vctrl preset vmid vdd 0 loop_filter", *load, "",
             "* vctrl held by the bench", f"vforce vctrl 0 {LEVELS[0]}", "",
             "* guide the operating point of the bias loops, lost at fast with doubled wire loads without it",
             *BIAS_NODESET, "",
             ".options rshunt=1e10",
             ".control"]
    for seed in seeds:
        lines += [f"* seed {seed}", *mismatch.alter_lines(devices, seed)]
        for level in LEVELS:
            lines += [f"alter vforce dc={level}", "op",
                      "let up_current = -@n.xpump.nup_top[ids]",
                      "let dn_current = @n.xpump.ndn_top[ids]",
                      f'echo "match {seed} {level} $&up_current $&dn_current"']
    lines += [f'echo "{spicerun.DONE}"', ".endc", ".end", ""]
    return "\n".join(lines)


def hold_deck(corner, kit, band, load):
    """PFD held by pfd_en low while the feedback clock runs off frequency."""
    vdd = corner.vdd
    reference = FIRST_EDGE + PERIOD * np.arange(int(HOLD_TIME / PERIOD))
    feedback = FIRST_EDGE + 0.4e-9 + np.arange(int(HOLD_TIME * HOLD_FEEDBACK)) / HOLD_FEEDBACK
    lines = [f"* PFD hold, band {band}, {corner.name}", spicerun.includes(corner), f'.include "{kit}"', "",
             "* supplies, the blocks' own and the bench's", f"vsupply vdd 0 {vdd}", f"vbench vddb 0 {vdd}", "",
             "* reference and a feedback clock off frequency, through kit inverters",
             f"vreference ref_source 0 {clock_source(reference, vdd, PERIOD)}",
             "xreference 0 vddb ref_source ref_in INVx2_ASAP7_75t_R",
             f"vfeedback fb_source 0 {clock_source(feedback, vdd, 1 / HOLD_FEEDBACK)}",
             "xfeedback 0 vddb fb_source fb_clk INVx2_ASAP7_75t_R", "",
             *_codes(band, {"pfd_en": 0, "preset": 0}), "", *_blocks(load), "",
             f".ic v(vctrl)={vdd / 2} v(xfilter.zero)={vdd / 2}", "",
             "* guide the operating point of the bias loops, as in the lock runs",
             *BIAS_NODESET, "",
             ".options method=trap rshunt=1e10 chgtol=1e-16",
             ".control",
             f"tran 1p {HOLD_TIME:.6g} 0 20p",
             "wrdata hold.txt v(up) v(dn) v(vctrl)",
             f'echo "{spicerun.DONE}"', ".endc", ".end", ""]
    return "\n".join(lines)


def lock_figures(table, vdd):
    """Static phase, complex ripple at the lock point, reset pulse and switch timing of one run."""
    time = table["time"]
    half = vdd / 2
    reference = measure.crossings(time, table["ref_in"], half, "rise")
    feedback = measure.crossings(time, table["fb_clk"], half, "rise")
    _, _, samples = schedule()
    offsets, charges, ripples = [], [], []
    for window in samples:
        inside = (reference > window[0]) & (reference < window[-1])
        if inside.sum() != MEASURED_CYCLES:
            raise measure.MeasureError(f"{inside.sum()} reference edges in a window of {MEASURED_CYCLES} cycles")
        offsets.append(float(np.mean(pump_measure.edge_offsets(reference[inside], feedback, PERIOD))))
        charges.append(float(np.mean(pump_measure.cycle_charges(time, table["charge"], window))))
        ripples.append(pump_measure.fundamental(time, table["vctrl"], REFERENCE, window[0], MEASURED_CYCLES))
    phase = pump_measure.static_phase(offsets, charges)
    share = (phase - offsets[0]) / (offsets[1] - offsets[0])
    ripple = ripples[0] + (ripples[1] - ripples[0]) * share

    # take the PFD's edges at the pump's pins after the first cycle
    begin = samples[0][0]
    edges = {}
    for name in ("up", "upb", "dn", "dnb"):
        for edge in ("rise", "fall"):
            found = measure.crossings(time, table[name], half, edge)
            edges[name, edge] = found[found > begin]
    overlaps = pump_measure.pulse_overlaps(edges["up", "rise"], edges["up", "fall"], edges["dn", "rise"], edges["dn", "fall"])
    skews = []
    for switch, complement in (("up", "upb"), ("dn", "dnb")):
        skews += list(measure.phase_errors(edges[switch, "rise"], edges[complement, "fall"]))
        skews += list(measure.phase_errors(edges[switch, "fall"], edges[complement, "rise"]))
    swing = min(pump_measure.smallest_swing(time, table[name], window, 0.0, vdd)
                for name in ("up", "upb", "dn", "dnb") for window in samples)

    # compare dummy with vctrl while the pump is idle
    idle = np.concatenate(samples)
    offset = pump_measure.largest_magnitude(np.interp(idle, time, table["dummy"] - table["vctrl"]))
    return {"phase": phase, "ripple": ripple, "offsets": offsets, "charges": charges, "reset": float(overlaps.max()),
            "skew": pump_measure.largest_magnitude(skews), "swing": swing, "buffer": offset}


def read_match(text, seeds):
    found = {}
    for seed, level, up, down in re.findall(r"(?m)^match (\d+) (\S+) (\S+) (\S+)\s*$", text):
        found[(int(seed), float(level))] = (float(up), float(down))
    missing = [(seed, level) for seed in seeds for level in LEVELS if (seed, level) not in found]
    if missing:
        raise measure.MeasureError(f"the match deck gave no currents for {missing}")
    return found


def phase_statistics(phases, seeds):
    """Spread over the seeds at each level, and the lowest mean - 3 sigma and highest mean + 3 sigma of all levels.

    phases maps each level to {seed: static phase}. Returns rows of (level,
    mean, sigma, low, high, worst seed, its phase) and the two extremes.
    """
    if not phases:
        raise measure.MeasureError("no level has static phases")
    rows = []
    for level, values in phases.items():
        mean, sigma, low, high = pump_measure.seed_spread(values, seeds)
        worst = max(seeds, key=lambda seed: abs(values[seed]))
        rows.append((level, mean, sigma, low, high, worst, float(values[worst])))
    return rows, min(row[3] for row in rows), max(row[4] for row in rows)


def main():
    corner = spicerun.corner_from_environment()
    folder = corner.folder
    kit = spicerun.kit_cells(KIT_CELLS, folder)
    seeds = mismatch.SEEDS
    circuits = mismatch.subcircuits([corner.netlist])
    devices = mismatch.transistors(circuits, BLOCKS)
    load = reference_load(corner.netlist.read_text())
    print(f"{len(devices)} transistors of {', '.join(name for _, name in BLOCKS)} get threshold offsets of "
          f"{mismatch.SIGMA_ONE_FIN * 1e3:.0f} mV/sqrt(nfin) sigma, seeds {', '.join(map(str, seeds))}")

    # measure the oscillator's gain at the lock points on transistors
    clock = spicerun.cpu_seconds()
    band, curve = pick_band(corner, folder)
    clock = spicerun.cpu_since("band search and gain", clock)
    gains = pump_measure.slopes(SCAN, curve, LEVELS)
    print("VCO gain at " + ", ".join(f"{level} V: {gain / 1e9:.3f} GHz/V" for level, gain in zip(LEVELS, gains)))

    # hold both switches on and compare UP with DN
    unclocked = [device for device in devices if not device[0].startswith("xpfd.")]
    text = spicerun.run(match_deck(corner, kit, band, seeds, unclocked, load), "match", folder)
    currents = read_match(text, seeds)
    clock = spicerun.cpu_since("match", clock)
    ratios = {key: up / down for key, (up, down) in currents.items()}
    strong_over_weak = max(max(ratio, 1 / ratio) for ratio in ratios.values())
    spreads = [np.std([ratios[(seed, level)] for seed in seeds], ddof=1) for level in LEVELS]
    for level in LEVELS:
        up = np.array([currents[(seed, level)][0] for seed in seeds])
        print(f"vctrl {level} V: UP {up.mean() * 1e6:.1f} uA, UP/DN " + " ".join(f"{ratios[(seed, level)]:.3f}" for seed in seeds))

    # run every seed at each lock point; the static phase is the offset where the net charge a cycle is zero
    results = []
    phases = {level: {} for level in LEVELS}
    for level, gain in zip(LEVELS, gains):
        name = f"lock_{int(round(level * 100)):02d}"
        try:
            spicerun.run(lock_deck(corner, kit, band, level, seeds, devices, load), name, folder)
        except spicerun.SimulationError as error:
            # A seed's operating point can fail from the state that the seeds before it left, and pass in a run of its own
            print(f"note: {error}; running each seed in a run of its own")
            for seed in seeds:
                spicerun.run(lock_deck(corner, kit, band, level, [seed], devices, load), f"{name}_seed{seed}", folder)
        for seed in seeds:
            found = lock_figures(measure.read_table(folder / f"lock_{seed}.txt", COLUMNS), corner.vdd)
            found["spur"] = pump_measure.spur_dbc(found["ripple"], gain, REFERENCE)
            results.append(found)
            phases[level][seed] = found["phase"]
            print(f"vctrl {level} V seed {seed}: static phase {found['phase'] * 1e12:+.2f} ps, "
                  f"net charge {found['charges'][0] * 1e15:+.3f} and {found['charges'][1] * 1e15:+.3f} fC a cycle at "
                  f"{found['offsets'][0] * 1e12:+.1f} and {found['offsets'][1] * 1e12:+.1f} ps, "
                  f"ripple {abs(found['ripple']) * 1e3:.3f} mV, spur {found['spur']:.1f} dBc, reset {found['reset'] * 1e12:.1f} ps, "
                  f"switch swing {found['swing'] * 100:.0f} %", flush=True)

    clock = spicerun.cpu_since("lock runs", clock)

    # hold the PFD with pfd_en low
    spicerun.run(hold_deck(corner, kit, band, load), "hold", folder)
    spicerun.cpu_since("hold", clock)
    hold = measure.read_table(folder / "hold.txt", ["up", "dn", "vctrl"])
    held = max(hold["up"].max(), hold["dn"].max())
    print(f"pfd_en low for {HOLD_TIME * 1e9:.0f} ns with the feedback at {HOLD_FEEDBACK / 1e6:.0f} MHz: "
          f"vctrl moved {(hold['vctrl'][-1] - hold['vctrl'][0]) * 1e3:+.2f} mV")

    def worst(key):
        return abs(pump_measure.largest_magnitude([found[key] for found in results]))

    # spread of the static phase over the seeds at each lock point
    rows, low, high = phase_statistics(phases, seeds)
    for level, mean, sigma, level_low, level_high, seed, phase in rows:
        print(f"vctrl {level} V, {len(seeds)} seeds: static phase mean {mean * 1e12:+.2f} ps, sigma {sigma * 1e12:.2f} ps, "
              f"mean - 3 sigma {level_low * 1e12:+.2f} ps, mean + 3 sigma {level_high * 1e12:+.2f} ps, "
              f"worst seed {seed} at {phase * 1e12:+.2f} ps")

    print(f"bench cpu seconds: {spicerun.cpu_seconds():.1f}")
    print("figures from transistors: PFD, pump, buffer, filter and bias with mismatch; the VCO gain from the transistor "
          f"oscillator at this corner, band {band}")
    print(f"static_phase_ps = {worst('phase') * 1e12:.3f}")
    print(f"static_phase_low3_ps = {low * 1e12:.3f}")
    print(f"static_phase_high3_ps = {high * 1e12:.3f}")
    print(f"spur_dbc = {max(found['spur'] for found in results):.2f}")
    print(f"reset_pulse_ps = {max(found['reset'] for found in results) * 1e12:.2f}")
    print(f"updn_ratio = {strong_over_weak:.4f}")
    print(f"mirror_sigma_pct = {max(spreads) * 100:.3f}")
    print(f"switch_skew_ps = {worst('skew') * 1e12:.2f}")
    print(f"switch_swing_pct = {min(found['swing'] for found in results) * 100:.1f}")
    print(f"buffer_offset_mv = {worst('buffer') * 1e3:.3f}")
    print(f"held_pulse_mv = {held * 1e3:.2f}")


if __name__ == "__main__":
    main()
