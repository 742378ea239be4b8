"""Noise bench"""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import edge_noise, loop_model, measure, model, noise_budget, spicerun  # noqa: E402

CARRIER = 4.5e9
RATIO = 18
REFERENCE = 250e6
REFERENCE_NOISE = -150.0     # dBc/Hz, flat, taken for the reference clock
BAND = (1e4, 1e8)            # integration band of the jitter row
KIT_CELLS = ["INVx2_ASAP7_75t_R", "BUFx12f_ASAP7_75t_R"]

KICKS = 20                   # kicks spread over one cycle
KICK_CHARGE = 0.5e-15        # shifts the edges by about a picosecond, under 1 % of the swing
KICK_RISE = 1e-12
KICK_FLAT = 2e-12
FIRST_KICK = 4e-9            # after start-up and the first amplitude settling
FIT = 4                      # crossings fitted each side of a kick
SETTLE = 3                   # cycles left after a kick before its later crossings are fitted
SPACING = SETTLE + FIT       # the crossings after one kick are the crossings before the next
STEPS = 200                  # time steps a cycle
PHASES = 8                   # frozen bias points a cycle
STEP_CURRENT = 5e-6          # steady current into outp after the kicks, in the pattern below
STEP_PATTERN = (0, 1, -1, 1, -1)
STEP_LEAD = 1.5e-9           # settling after each current step
STEP_WINDOW = 2.5e-9         # edges counted in each step
PER_DECADE = 5               # noise analysis points a decade

# inner nodes of each cell fed at their transient voltage through a choke, so that the frozen
# operating point keeps their bias while they stay free at every analysis frequency
PINNED = ("node1", "node2", "load_gate", "bank", "x_top", "x_tap", "tap")
CHOKE = "1e6"


def probe_cells(gyrator_text, vco_text):
    """Copies of the gyrator and vco subcircuits whose ports add the pinned inner nodes, the devices unchanged."""
    cell = re.search(r"^\.subckt gyrator (.*?)$(.*?)^\.ends gyrator\b", gyrator_text, re.M | re.S | re.I)
    pair = re.search(r"^\.subckt vco (.*?)$(.*?)^\.ends vco\b", vco_text, re.M | re.S | re.I)
    if not cell or not pair:
        raise measure.MeasureError("the netlists hold no gyrator or vco subcircuit")
    extra = " ".join(PINNED)
    lines = [f".subckt gyrator_probe {cell.group(1).strip()} {extra}", cell.group(2).strip("\n"), ".ends gyrator_probe", "",
             f".subckt vco_probe {pair.group(1).strip()} " + " ".join(f"{side}_{name}" for side in "pn" for name in PINNED)]
    cells = 0
    for line in pair.group(2).strip("\n").splitlines():
        fields = line.split()
        if fields and fields[0].lower() in ("xp", "xn") and fields[-1].lower() == "gyrator":
            side = fields[0][1].lower()
            line = " ".join(fields[:-1] + [f"{side}_{name}" for name in PINNED] + ["gyrator_probe"])
            cells += 1
        lines.append(line)
    if cells != 2:
        raise measure.MeasureError(f"the vco subcircuit holds {cells} gyrator cells named xp and xn, not 2")
    lines += [".ends vco_probe", ""]
    return "\n".join(lines)


def _pinned_nodes():
    return [f"{side}_{name}" for side in "pn" for name in PINNED]


def _core(corner, kit, probes, title, band, control):
    """Bias, oscillator with its inner nodes brought out, both converters and their loads, the code and vctrl."""
    vdd = corner.vdd
    lines = [title, spicerun.includes(corner, "vco.sp"), f'.include "{kit}"', f'.include "{probes}"', "",
             "* supplies, the block's own and the bench's", f"vsupply vdd 0 {vdd}", f"vbench vddb 0 {vdd}", "",
             "* bias, oscillator and both converters at mid-trim",
             "xbias high icp_ref ivco_ref vbn vmid vdd 0 bias",
             "Ricp vdd icp_ref 20k",
             "xvco outp outn vctrl band0 band1 band2 band3 ivco_ref high vdd 0 " + " ".join(_pinned_nodes()) + " vco_probe",
             "xout outp outn low low low high vbn clk_out clk_outb vdd 0 cml_to_cmos",
             "xfeed outp outn low low low high vbn div_clk div_clkb vdd 0 cml_to_cmos", "",
             "* next stages: the output buffer, and the prescaler's input as a capacitor",
             "xload 0 vddb clk_out clk_out_buffered BUFx12f_ASAP7_75t_R",
             "Cload clk_out 0 1f", "Cload_feed div_clk 0 2f", "",
             "* wire loads between blocks"]
    lines += [f"Cw_{net} {net} 0 {{1f*wire_scale*cscale}}"
              for net in ("outp", "outn", "clk_out", "clk_outb", "div_clk", "div_clkb", "icp_ref", "ivco_ref", "vbn", "vmid",
                          "vctrl", "band0", "band1", "band2", "band3")]
    lines += ["", *model._static_codes(band), "",
              "* control voltage", f"vcontrol vctrl_source 0 {control:.6g}", "Rcontrol vctrl_source vctrl 1k", ""]
    return lines


NOISE_INPUT = ["* input of the noise analyses, apart from the circuit", "vnoise_input noise_input 0 dc 0 ac 1",
               "Rnoise_input noise_input 0 1"]


def _noise_lines(sweep, path):
    # each analysis starts from no plots, so its spectra are always plot noise1
    return [f"noise v(sense) vnoise_input {sweep} 1", "setplot noise1", f"write {path}", "destroy all"]


def kick_times(period):
    """Time and charge of each kick, one every SPACING cycles, a KICKS-th of a cycle further each time.

    The sign alternates, so that the edge shifts do not add up to move the later
    kicks' phases.
    """
    times = np.array([FIRST_KICK + (number * SPACING + number / KICKS) * period for number in range(KICKS)])
    return times, KICK_CHARGE * (-1.0) ** np.arange(KICKS)


def kick_deck(corner, kit, probes, band, control, period):
    """The oscillator running free, with small charge kicks into outp, and its waveforms."""
    kicks, charges = kick_times(period)
    windows, currents = step_windows(kicks[-1] + (SETTLE + FIT + 2) * period)
    stop = windows[-1][1] + 2 * period
    steps = [(0.0, 0.0)]
    for (begin, _), current in zip(windows, currents):
        steps += [(begin - STEP_LEAD, steps[-1][1]), (begin - STEP_LEAD + KICK_RISE, current)]
    pulses = []
    for time, charge in zip(kicks, charges):
        current = charge / (KICK_RISE + KICK_FLAT)
        pulses.append(f"{time:.6g} 0 {time + KICK_RISE:.6g} {current:.6g} {time + KICK_RISE + KICK_FLAT:.6g} {current:.6g} "
                      f"{time + 2 * KICK_RISE + KICK_FLAT:.6g} 0")
    pulses = " ".join(pulses)
    step = period / STEPS
    nodes = ["outp", "outn"] + _pinned_nodes()
    lines = [*_core(corner, kit, probes, f"* oscillator kicks, band {band}, {corner.name}", band, control),
             "* start-up kick, then the charge kicks into outp",
             "ikick outn outp pwl(0 0 20p 0 30p 200u 60p 200u 70p 0)",
             f"icharge 0 outp pwl(0 0 {pulses})",
             "* then steady currents into outp, for the sensitivity to slow noise",
             "isteady 0 outp pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in steps) + ")", "",
             "* guide the operating point of the bias loops, which KLU otherwise loses in some runs",
             ".nodeset v(xbias.unit)=0.21 v(xbias.wide)=0.21 v(xbias.pgate)=0.33 v(xbias.core_drive)=0.28",
             ".nodeset v(xbias.tail)=0.47 v(xbias.drive)=0.3 v(ivco_ref)=0.38", "",
             ".options method=trap klu rshunt=1e10",
             ".control",
             "save " + " ".join(nodes),
             f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
             "wrdata kicks.txt " + " ".join(f"v({node})" for node in nodes),
             f'echo "{spicerun.DONE}"',
             ".endc", ".end", ""]
    return "\n".join(lines), kicks, charges, windows, currents


def step_windows(start):
    """Counting windows of the steady-current steps after start, and the current of each."""
    windows = [(start + STEP_LEAD + number * (STEP_LEAD + STEP_WINDOW), start + (number + 1) * (STEP_LEAD + STEP_WINDOW))
               for number in range(len(STEP_PATTERN))]
    return windows, [STEP_CURRENT * sign for sign in STEP_PATTERN]


def frozen_deck(corner, kit, probes, band, control, points, weights, mean, steady):
    """The oscillator frozen at bias points of its cycle, with the noise into outp and outn weighted by their sensitivity.

    points holds, for each bias point, the voltage of outp, outn and every pinned
    node; weights the edge shift per coulomb of outp and of outn there, mean its
    average over the cycle, and steady the sensitivity to a steady current. The
    output sense is the rate of timing error, sum of weight times the noise
    current into each held node.

    Noise near the carrier and its harmonics moves the edges through the kicked
    sensitivity less its mean, at each bias point, and is taken at the carrier.
    Noise at the offset itself moves them through the steady sensitivity, with
    the circuit at its average bias, and is swept over the offsets.
    """
    average = {node: float(np.mean([point[node] for point in points])) for node in points[0]}
    lines = [*_core(corner, kit, probes, f"* oscillator frozen at {len(points)} bias points, band {band}, {corner.name}", band,
                    control),
             "* outputs held, inner nodes fed through chokes",
             f"vhold_p outp 0 {average['outp']:.6g}", f"vhold_n outn 0 {average['outn']:.6g}"]
    for node in _pinned_nodes():
        lines += [f"vpin_{node} pin_{node} 0 {average[node]:.6g}", f"Lpin_{node} pin_{node} {node} {CHOKE}"]
    lines += ["", "* sensitivity weights as DC levels, and the weighted sum",
              f"vweight_p weight_p 0 {steady:.6g}", f"vweight_n weight_n 0 {steady:.6g}",
              "bsense sense 0 v=v(weight_p)*i(vhold_p)+v(weight_n)*i(vhold_n)", "", *NOISE_INPUT, "",
              ".nodeset v(xbias.unit)=0.21 v(xbias.wide)=0.21 v(xbias.pgate)=0.33 v(xbias.core_drive)=0.28",
              ".nodeset v(xbias.tail)=0.47 v(xbias.drive)=0.3 v(ivco_ref)=0.38", "",
              "* no KLU here, since it breaks the noise analysis",
              ".options rshunt=1e10",
              ".control", "set filetype=ascii",
              *_noise_lines(f"dec {PER_DECADE} {BAND[0]:g} {BAND[1]:g}", "frozen_offset.raw")]
    for index, (point, (weight_p, weight_n)) in enumerate(zip(points, weights)):
        lines += [f"alter vhold_p dc={point['outp']:.6g}", f"alter vhold_n dc={point['outn']:.6g}"]
        lines += [f"alter vpin_{node} dc={point[node]:.6g}" for node in _pinned_nodes()]
        lines += [f"alter vweight_p dc={weight_p - mean:.6g}", f"alter vweight_n dc={weight_n - mean:.6g}",
                  *_noise_lines(f"lin 1 {CARRIER:g} {CARRIER:g}", f"frozen_carrier_{index}.raw")]
    lines += [f'echo "{spicerun.DONE}"', ".endc", ".end", ""]
    return "\n".join(lines)


def pump_deck(corner, kit, band, control):
    """Pump, dummy buffer, filter and bias with vctrl held at the lock point, both switches off, then both on.

    The output sense is the noise current into vctrl, which the holding source takes.
    """
    vdd = corner.vdd
    lines = [f"* pump and filter noise, band {band}, {corner.name}", spicerun.includes(corner), f'.include "{kit}"', "",
             "* supplies, the blocks' own and the bench's", f"vsupply vdd 0 {vdd}", f"vbench vddb 0 {vdd}", "",
             *model._pump_and_bias(),
             "xfilter vctrl low vmid vdd 0 loop_filter", "",
             "* switch drivers, two kit inverters each",
             "vup up_in 0 0", "xup_first 0 vddb up_in upb INVx2_ASAP7_75t_R", "xup_second 0 vddb upb up INVx2_ASAP7_75t_R",
             "vdn dn_in 0 0", "xdn_first 0 vddb dn_in dnb INVx2_ASAP7_75t_R", "xdn_second 0 vddb dnb dn INVx2_ASAP7_75t_R", "",
             *model._static_codes(band), "",
             *model._wires(model.BLOCK_WIRES), "",
             "* vctrl held at the lock point, and its current as the output",
             f"vhold vctrl 0 {control:.6g}", "bsense sense 0 v=i(vhold)", "", *NOISE_INPUT, "",
             "* no KLU here, since it breaks the noise analysis",
             ".options rshunt=1e10",
             ".control", "set filetype=ascii",
             *_noise_lines(f"dec {PER_DECADE} {BAND[0]:g} {BAND[1]:g}", "pump_off.raw"),
             f"alter vup dc={vdd}", f"alter vdn dc={vdd}",
             *_noise_lines(f"dec {PER_DECADE} {BAND[0]:g} {BAND[1]:g}", "pump_on.raw"),
             f'echo "{spicerun.DONE}"', ".endc", ".end", ""]
    return "\n".join(lines)


GROUPS = (("xvco", "oscillator"), ("xbias", "bias"), ("xout", "output path"), ("xfeed", "output path"), ("xload", "output path"),
          ("xpump", "pump"), ("xbuffer", "pump"), ("xfilter", "filter"))


def group_of(device):
    """Block of a device from its instance path; devices of the bench's own drivers and sources are "bench"."""
    parts = device.lower().split(".")
    for prefix, group in GROUPS:
        if prefix in parts:
            return group
    return "bench"


def grouped(spectra, kind):
    """Sum of the flicker or white densities of each group's devices."""
    index = {"flicker": 0, "white": 1}[kind]
    found = {}
    for device, parts in spectra.items():
        group = group_of(device)
        found[group] = found.get(group, 0.0) + parts[index]
    return found


def find_lock(corner, folder):
    """Band that the search picks for N = 18, and the vctrl and gain where that band runs at the carrier."""
    controls = (model.CONTROL_LOW, 0.25, corner.vdd / 2, 0.45, model.CONTROL_HIGH)
    middle = model.middle_counts(corner, folder, controls[2])
    band = model.search_choices(middle, RATIO)[0]
    curve = model.scan_curves(corner, folder, [band], controls)[band]
    control = curve.lock(CARRIER)
    return band, control, curve.slope(control)


def sensitivity(corner, folder, kit, probes, band, control):
    """Edge shift per coulomb into outp at each kick's phase, the period, and the node voltages over one cycle."""
    deck, kicks, charges, windows, currents = kick_deck(corner, kit, probes, band, control, 1 / CARRIER)
    spicerun.run(deck, "kicks", folder)
    nodes = ["outp", "outn"] + _pinned_nodes()
    table = measure.read_table(folder / "kicks.txt", nodes)
    rises = measure.crossings(table["time"], table["outp"] - table["outn"], 0.0, "rise")
    phases, shifts = noise_budget.kick_shifts(rises, kicks, FIT, SETTLE)
    steady, residual = noise_budget.step_sensitivity(rises, windows, currents)
    print(f"steady current into outp: {steady * 1e-15 * 1e12:+.4f} ps per fC, frequency fit within {residual * 1e6:.1f} ppm")
    # the cycle before the first kick gives the bias points
    start = rises[rises < kicks[0]][-2]
    period = rises[rises < kicks[0]][-1] - start
    times = start + period * np.arange(PHASES) / PHASES
    points = [{node: float(np.interp(time, table["time"], table[node])) for node in nodes} for time in times]
    return phases, shifts / charges, steady, period, points


def main():
    corner = spicerun.corner_from_environment()
    folder = corner.folder
    kit = spicerun.kit_cells(KIT_CELLS, folder)
    probes = folder / "probe_cells.sp"
    probes.write_text(probe_cells(corner.netlist.read_text(), (spicerun.ROOT / "spice" / "vco.sp").read_text()))

    # pick the band and vctrl of 4.5 GHz
    clock = spicerun.cpu_seconds()
    band, control, kvco = find_lock(corner, folder)
    clock = spicerun.cpu_since("band counts and curve", clock)
    print(f"carrier at N = {RATIO}: band {band}, vctrl {control:.4f} V for {CARRIER / 1e9:g} GHz, Kvco {kvco / 1e9:.3f} GHz/V")

    # kick the running oscillator to get its sensitivity
    phases, weights, steady, period, points = sensitivity(corner, folder, kit, probes, band, control)
    clock = spicerun.cpu_since("kicks", clock)
    order = np.argsort(phases)
    print(f"period {period * 1e12:.2f} ps; edge shift per fC at outp by phase: " + " ".join(
        f"{phase:.2f}:{weight * 1e-15 * 1e12:+.4f}ps" for phase, weight in zip(phases[order], weights[order])))
    at = np.arange(PHASES) / PHASES
    frozen_weights = [(float(noise_budget.periodic_interpolate(phases, weights, phase)),
                       float(noise_budget.periodic_interpolate(phases, weights, phase + 0.5))) for phase in at]
    mean = float(np.mean(noise_budget.periodic_interpolate(phases, weights, np.arange(1000) / 1000)))
    print(f"mean edge shift over the cycle {mean * 1e-15 * 1e12:+.4f} ps per fC; slow noise takes the steady sensitivity")

    # freeze the oscillator at each bias point and take its weighted noise
    spicerun.run(frozen_deck(corner, kit, probes, band, control, points, frozen_weights, mean, steady), "frozen",
                 folder)
    clock = spicerun.cpu_since("frozen bias points", clock)
    rate, frequency = frozen_rate(folder)
    # the bench's vctrl resistor and code drivers are left out; the loop's own vctrl noise is the pump's and the filter's
    free = sum(value for group, value in rate.items() if group != "bench") / (2 * math.pi * frequency) ** 2
    level = 10 * math.log10(np.interp(1e6, frequency, noise_budget.phase_noise(free, CARRIER)))
    print("oscillator rate noise by group at 1 MHz (1/Hz): " + ", ".join(
        f"{group} {np.interp(1e6, frequency, np.broadcast_to(value, frequency.shape)):.3g}" for group, value in sorted(rate.items())))
    print(f"free-running phase noise at 1 MHz: {level:.1f} dBc/Hz, against the -80 dBc/Hz of the budget")

    # pump, buffer and filter at the two bias points of a locked cycle
    pump_noise, icp, on_share, filter_network = pump_and_filter(corner, folder, kit, band, control)
    clock = spicerun.cpu_since("PFD, pump and filter", clock)
    loop = loop_model.Loop(icp, *filter_network, kvco, RATIO, REFERENCE)
    print(f"loop at the lock point: Icp {icp * 1e6:.2f} uA, R {loop.resistance / 1e3:.2f} kOhm, C1 {loop.c_zero * 1e12:.3f} pF, "
          f"C2 {loop.c_pole * 1e15:.1f} fF, bandwidth {loop_model.bandwidth(loop) / 1e6:.2f} MHz, "
          f"phase margin {loop_model.phase_margin(loop):.1f} deg, both switches on {100 * on_share:.2f} % of the cycle")

    # edges of the divider, PFD and output path
    edges = edge_noise.edge_noise(corner, folder)
    spicerun.cpu_since("divider, PFD and output path edges", clock)

    # the budget at the output
    reference_path, own_path = noise_budget.loop_transfers(loop, frequency)
    pump_path = noise_budget.pump_timing_transfer(loop, frequency, CARRIER)
    sources = {
        "oscillator": (rate.get("oscillator", 0.0) + rate.get("output path", 0.0)) / (2 * math.pi * frequency) ** 2
        * np.abs(own_path) ** 2,
        "bias": rate.get("bias", 0.0) / (2 * math.pi * frequency) ** 2 * np.abs(own_path) ** 2,
        "pump": pump_noise["pump"] * np.abs(pump_path) ** 2,
        "filter resistor": pump_noise["filter"] * np.abs(pump_path) ** 2,
        "divider and PFD": edges["divider_pfd"].psd(frequency) * np.abs(reference_path) ** 2,
        "output path": edges["output"].psd(frequency),
        "reference": noise_budget.reference_timing_psd(REFERENCE_NOISE, REFERENCE) * np.abs(reference_path) ** 2,
    }
    total = sum(sources.values())
    write_budget(folder / "phase_noise.csv", frequency, free, sources, total)
    for name, density in sources.items():
        print(f"{name}: {noise_budget.integrated_jitter(frequency, np.maximum(density, 1e-60), *BAND) * 1e12:.3f} ps rms")
    jitter = noise_budget.integrated_jitter(frequency, total, *BAND)
    print(f"bench cpu seconds: {spicerun.cpu_seconds():.1f}")
    print("estimate from the simulated sensitivity and device noise, not from a noisy transient; the reference is taken as "
          f"{REFERENCE_NOISE:g} dBc/Hz")
    print(f"vco_phase_noise_1mhz_dbc = {level:.2f}")
    print(f"jitter_ps = {jitter * 1e12:.4f}")


def frozen_rate(folder):
    """Rate of timing error by group: the offset sweep's density plus the carrier runs' white density, averaged over the cycle."""
    offset = noise_budget.read_raw(folder / "frozen_offset.raw")
    frequency = offset["frequency"]
    rate = {}
    for kind in ("flicker", "white"):
        for group, density in grouped(noise_budget.device_spectra(offset), kind).items():
            rate[group] = rate.get(group, 0.0) + density
    for index in range(PHASES):
        carrier = noise_budget.device_spectra(noise_budget.read_raw(folder / f"frozen_carrier_{index}.raw"))
        for group, density in grouped(carrier, "white").items():
            rate[group] = rate.get(group, 0.0) + float(density[0]) / PHASES
    return rate, frequency


def pump_and_filter(corner, folder, kit, band, control):
    """Noise current into vctrl by block, averaged over the locked cycle, with the loop's pump current and filter."""
    _, reset = model.pfd_timing(corner, folder, kit, band)
    on_share = reset * REFERENCE
    # the loop's gain is the pump's net charge per second of phase offset at the lock point
    filter_network = model.vctrl_impedance(corner, folder, kit, band, control)
    varactors = model.oscillator_capacitance(corner, folder, kit, band, control, filter_network)
    (_, _, icp), = model.pump_gains(corner, folder, kit, band, (control,), varactors)
    spicerun.run(pump_deck(corner, kit, band, control), "pump_noise", folder)
    found = {}
    for state, share in (("off", 1 - on_share), ("on", on_share)):
        spectra = noise_budget.device_spectra(noise_budget.read_raw(folder / f"pump_{state}.raw"))
        for kind in ("flicker", "white"):
            for group, density in grouped(spectra, kind).items():
                found[group] = found.get(group, 0.0) + share * density
    for name in ("pump", "filter"):
        if name not in found:
            raise measure.MeasureError(f"the pump noise run shows no device of the {name}")
    # the bias block's reference and the bench's drivers act through the pump's switches and mirrors
    found["pump"] = found["pump"] + found.pop("bias", 0.0) + found.pop("bench", 0.0)
    return found, icp, on_share, filter_network


def write_budget(path, frequency, free, sources, total):
    """Phase noise by source at the output, in dBc/Hz, with the oscillator running free beside them."""
    names = list(sources)
    with open(path, "w") as handle:
        handle.write(",".join(["frequency_hz", "free_running"] + [name.replace(" ", "_") for name in names] + ["total"]) + "\n")
        for index, value in enumerate(frequency):
            columns = [free[index]] + [sources[name][index] for name in names] + [total[index]]
            levels = [10 * math.log10(max(noise_budget.phase_noise(density, CARRIER), 1e-30)) for density in columns]
            handle.write(",".join([f"{value:.6g}"] + [f"{level:.3f}" for level in levels]) + "\n")


if __name__ == "__main__":
    main()
