"""Edge timing noise of the divider, PFD and output path"""

import dataclasses
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import gate, measure, spicerun  # noqa: E402
from benches.noise_budget import read_raw  # noqa: E402

OUTPUT_FREQUENCY = 4.5e9
REFERENCE = 250e6
SWALLOW = 2                     # N = 16 + S = 18
CLOCK_EDGE = 15e-12
REFERENCE_EDGE = 20e-12
# The reference edge is placed this long after the clock edge that ends the division cycle, so that up and dn
# rise together at typical. At other corners the two rise apart by the change in the divider delay.
REFERENCE_LEAD = 72.5e-12
KICK_CHARGE = 10e-18            # about 1 % of the charge swing of a 1.4 fF node
OUTPUT_KICK = 20e-18            # the same for the output path's larger nodes, 2.9 fF
KICK_WIDTH = 3e-12
FRACTIONS = (0.2, 0.5, 0.8)     # points of each node's own transition where it is kicked
BIAS_STEP = 2e-12               # spacing of the noise operating points along each path
NOISE_FREQUENCY = 1e6
SETTLE = 2e-9                   # converter bias after the start
MARGIN = 15e-12                 # room around a path's first and last edge for its nodes' transitions
KIT_CELLS = ["INVx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "BUFx12f_ASAP7_75t_R"]
LOOP_BANDWIDTH = 12.5e6         # the filter's design bandwidth, for the printed divider and PFD jitter


@dataclasses.dataclass
class Edge:
    """Random timing noise of one edge, for the noise budget."""

    rate: float
    white_s2: float
    flicker: float
    devices: dict = dataclasses.field(default_factory=dict)

    def psd(self, frequency):
        """One-sided timing-error PSD in s^2/Hz."""
        frequency = np.asarray(frequency, dtype=float)
        if np.any(frequency <= 0):
            raise measure.MeasureError("the PSD needs positive frequencies")
        return 2 * self.white_s2 / self.rate + self.flicker / frequency


@dataclasses.dataclass
class EdgePath:
    """Nodes kicked along one path of an edge, and how the path's own timing is read."""

    name: str
    nodes: list
    window: tuple          # first and last mark of the nominal cycle around the path's transitions
    reading: object        # (start mark, end mark), or "pump" for the net on-time of up less dn
    sign: float = 1.0      # sign of the path's timing in the pump's net on-time


def integrated_jitter(edge, low, high, corner=None, points=4001):
    """rms time error from low to high, through a first-order low-pass at corner when given."""
    if not 0 < low < high:
        raise measure.MeasureError("the band must run from a positive low to a higher high frequency")
    frequency = np.geomspace(low, high, points)
    density = edge.psd(frequency)
    if corner is not None:
        density = density / (1 + (frequency / corner) ** 2)
    return math.sqrt(np.trapezoid(density, frequency))


# netlist reading

def subckt_nodes(text, name):
    """Internal nodes of a subcircuit: every net of its devices that is not a port or a supply."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends", joined, re.M | re.S | re.I)
    if not found:
        raise measure.MeasureError(f"the netlist has no subcircuit {name}")
    ports = {word.lower() for word in found.group(1).split()}
    nodes = []
    for line in found.group(2).splitlines():
        words = line.split(";")[0].split()
        if not words or words[0][0].lower() not in "nrcx":
            continue
        count = {"n": 4, "r": 2, "c": 2}.get(words[0][0].lower())
        nets = words[1:1 + count] if count else words[1:-1]
        for net in nets:
            net = net.lower()
            if net not in ports and net not in ("0", "gnd") and net not in nodes:
                nodes.append(net)
    return nodes


def held_nodes(text, instances, top):
    """Every node of the listed instances and the top nets, as ngspice names them."""
    nodes = list(top)
    for instance, cell in instances:
        nodes += [f"{instance}.{node}" for node in subckt_nodes(text, cell)]
    return nodes


def switch_loads(text, nets):
    """The pump's switch transistors on the PFD outputs, with drain and source on one held node."""
    lines = []
    for words in measure.subckt_devices(text, "charge_pump"):
        if len(words) < 6 or not words[0].lower().startswith("n") or words[2].lower() not in nets:
            continue
        bulk = "vdd" if words[4].lower() == "vdd" else "0"
        lines.append(" ".join([f"{words[0]}_load", "switch_node", words[2], "switch_node", bulk, *words[5:]]))
    if {line.split()[2].lower() for line in lines} != set(nets):
        raise measure.MeasureError(f"the pump has no switch on each of {', '.join(nets)}")
    return lines


# waveforms

def transition_times(time, value, window, fractions=FRACTIONS):
    """Times at which a node passes the given shares of its last swing inside the window.

    The swing runs between the node's extremes over the window, and the transition is the
    last crossing of its middle. A node that moves by less than 50 mV there is an error.
    """
    start, stop = window
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise measure.MeasureError("the window holds fewer than three samples")
    low, high = value[inside].min(), value[inside].max()
    if high - low < 0.05:
        raise measure.MeasureError(f"the node moves by {1e3 * (high - low):.1f} mV only in the window")
    middle = (low + high) / 2
    candidates = [(edge, found) for edge in ("rise", "fall")
                  for found in measure.crossings(time[inside], value[inside], middle, edge)]
    if not candidates:
        raise measure.MeasureError("the node does not cross the middle of its swing in the window")
    edge, centre = max(candidates, key=lambda pair: pair[1])
    times = []
    for fraction in fractions:
        level = low + fraction * (high - low) if edge == "rise" else high - fraction * (high - low)
        found = measure.crossings(time[inside], value[inside], level, edge)
        if found.size == 0:
            raise measure.MeasureError(f"the node does not pass {fraction:.0%} of its swing")
        times.append(float(found[np.argmin(np.abs(found - centre))]))
    return times


def support(times):
    """Span over which a node's sensitivity is taken to be nonzero, half its kicked span beyond each end."""
    margin = max((times[-1] - times[0]) / 2, 1e-12)
    return times[0] - margin, times[-1] + margin


def sensitivity(kick_times, values, at):
    """Sensitivity at the times at, linear between the kicks and falling to zero at the ends of the support."""
    first, last = support(kick_times)
    return np.interp(at, [first, *kick_times, last], [0.0, *values, 0.0], left=0.0, right=0.0)


def kick_pulses(times, charge=KICK_CHARGE, width=KICK_WIDTH):
    """PWL current of triangular pulses centred on times, each carrying its charge.

    times holds (time, charge) pairs, or bare times that carry the given charge.
    """
    points = [(0.0, 0.0)]
    for entry in sorted(times, key=lambda item: item[0] if isinstance(item, tuple) else item):
        time, carried = entry if isinstance(entry, tuple) else (entry, charge)
        points += [(time - width / 2, 0.0), (time, 2 * carried / width), (time + width / 2, 0.0)]
    return "pwl(" + " ".join(f"{time:.12g} {value:.6g}" for time, value in points) + ")"


def schedule(paths, count=len(FRACTIONS), parallel=True):
    """Kicks of each cycle: every path steps through its nodes and kick points, one a cycle.

    Parallel paths share a cycle, but a node is never kicked twice in one cycle.
    Otherwise the paths take their turns, one kick a cycle.
    """
    if not parallel:
        return [[(path.name, node, point)] for path in paths for point in range(count) for node in path.nodes]
    plan = []
    cycles = max(len(path.nodes) * count for path in paths)
    for cycle in range(cycles):
        kicks = []
        for path in paths:
            pairs = [(node, point) for point in range(count) for node in path.nodes]
            if cycle < len(pairs):
                kicks.append((path.name, *pairs[cycle]))
        nodes = [node for _, node, _ in kicks]
        if len(set(nodes)) != len(nodes):
            raise measure.MeasureError(f"cycle {cycle} kicks a node twice: {nodes}")
        plan.append(kicks)
    return plan


# noise

def device_noise(vectors, frequency=NOISE_FREQUENCY):
    """White density and flicker coefficient of each device at the noise output.

    Returns {device: (white, flicker)} with white in 1/Hz and flicker such that
    the device's flicker density is flicker/f. The devices must add up to the total.
    """
    if "onoise_spectrum" not in vectors:
        raise measure.MeasureError("the noise output has no onoise_spectrum")
    found = {}
    for name, value in vectors.items():
        if not name.endswith("_1overf"):
            continue
        device = name[len("onoise_"):-len("_1overf")]
        total = vectors.get(f"onoise_{device}")
        if total is None:
            raise measure.MeasureError(f"device {device} has a flicker part and no total")
        total, flicker = float(total[0]) ** 2, float(value[0]) ** 2
        found[device] = (max(total - flicker, 0.0), flicker * frequency)
    whole = float(vectors["onoise_spectrum"][0]) ** 2
    summed = sum(white + flicker / frequency for white, flicker in found.values())
    if not found or abs(summed - whole) > 1e-3 * whole + 1e-40:
        raise measure.MeasureError(f"the devices add up to {summed:.4g}/Hz against a total of {whole:.4g}/Hz")
    return found


def combine(times, points):
    """Edge variance and flicker coefficient from the noise at each bias time.

    points holds one {device: (white, flicker)} a time, with the weights in s per C
    so that each density is that of the edge's timing rate. White noise adds in power
    over time, half its one-sided density an instant. Flicker is taken as fully
    correlated over the edge, so its amplitude adds over time for each device.
    """
    times = np.asarray(times, dtype=float)
    if times.size != len(points) or times.size < 2 or np.any(np.diff(times) <= 0):
        raise measure.MeasureError("combining needs two or more rising bias times, one noise table each")
    devices = sorted({device for point in points for device in point})
    white = np.array([[point.get(device, (0.0, 0.0))[0] for device in devices] for point in points])
    flicker = np.array([[point.get(device, (0.0, 0.0))[1] for device in devices] for point in points])
    white_s2 = 0.5 * np.trapezoid(white, times, axis=0)
    amplitude = np.trapezoid(np.sqrt(flicker), times, axis=0)
    return {device: (float(white_s2[index]), float(amplitude[index])) for index, device in enumerate(devices)}


def total(contributions):
    """Edge from per-device (white variance, flicker amplitude) summed over paths."""
    white, amplitude = {}, {}
    for path in contributions:
        for device, (variance, flicker) in path.items():
            white[device] = white.get(device, 0.0) + variance
            amplitude[device] = amplitude.get(device, 0.0) + flicker
    devices = {device: (white[device], amplitude[device] ** 2) for device in white}
    return sum(value[0] for value in devices.values()), sum(value[1] for value in devices.values()), devices


def largest(devices, rate, count=8, low=1e4, high=1e8):
    """The devices with the largest jitter over the band, each as (white variance, flicker)."""
    def share(item):
        white, flicker = item[1]
        return 2 * white / rate * (high - low) + flicker * math.log(high / low)
    return dict(sorted(devices.items(), key=share, reverse=True)[:count])


def noise_deck(title, circuit, holds, weights, name, frequency=NOISE_FREQUENCY):
    """DC noise decks of the circuit with every held node at each bias point, one run for all.

    holds is a list of {node: volts} and weights a list of {node: s/C}, one of each a bias point.
    """
    nodes = list(holds[0])
    weighted = sorted({node for point in weights for node in point})
    lines = [title, *circuit, "", "* nodes held at the transient's values"]
    lines += [f"vhold{index} {node} 0 dc {holds[0][node]:.6g}" for index, node in enumerate(nodes)]
    lines += ["", "* timing rate: the held currents weighted by the edge's sensitivity"]
    lines += [f"vweight{index} weight{index} 0 dc 0" for index in range(len(weighted))]
    terms = " + ".join(f"v(weight{index})*i(vhold{nodes.index(node)})" for index, node in enumerate(weighted))
    lines += [f"bsum timing_rate 0 v = {terms}", "vnoise_input noise_input 0 dc 0 ac 1", "rnoise_input noise_input 0 1k", "",
              "* no KLU, which breaks the noise analysis",
              ".options rshunt=1e10", ".control", "set filetype=ascii"]
    for point, (hold, weight) in enumerate(zip(holds, weights)):
        lines += [f"alter vhold{index} dc = {hold[node]:.6g}" for index, node in enumerate(nodes)]
        lines += [f"alter vweight{index} dc = {weight.get(node, 0.0):.6g}" for index, node in enumerate(weighted)]
        lines += [f"noise v(timing_rate) vnoise_input lin 1 {frequency:g} {frequency:g} 1",
                  "setplot noise1", f"write {name}_{point}.raw", "destroy all"]
    lines += [f'echo "{spicerun.DONE}"', ".endc", ".end", ""]
    return "\n".join(lines)


def path_noise(corner, folder, circuit, table, nodes, path, kicks, name):
    """Per-device white variance and flicker amplitude of one path from its kicks and noise decks.

    kicks maps each node of the path to (kick times, sensitivities) in the nominal cycle.
    """
    spans = [support(kicks[node][0]) for node in path.nodes]
    first, last = min(span[0] for span in spans), max(span[1] for span in spans)
    grid = np.linspace(first, last, max(3, math.ceil((last - first) / BIAS_STEP) + 1))
    holds = [{node: float(np.interp(time, table["time"], table[node])) for node in nodes} for time in grid]
    weights = [{node: float(sensitivity(*kicks[node], time)) for node in path.nodes} for time in grid]
    deck = noise_deck(f"* {path.name} noise along the edge, {corner.name}", circuit, holds, weights, name)
    spicerun.run(deck, name, folder)
    points = [device_noise(read_raw(Path(folder) / f"{name}_{index}.raw")) for index in range(grid.size)]
    return combine(grid, points)


def kicked_sensitivities(plan, observed, nominal, charge=KICK_CHARGE):
    """dt/dq of every kick from the observed path timing of each cycle against its nominal value.

    observed[path][cycle] and nominal[path][cycle] are the path's timing in seconds; plan[cycle]
    lists (path, node, point) as schedule gives them.
    """
    found = {}
    for cycle, kicks in enumerate(plan):
        for path, node, point in kicks:
            found[path, node, point] = (observed[path][cycle] - nominal[path][cycle]) / charge
    return found


# divider and PFD

DIVIDER_INSTANCES = (("xdivider", "divider"), ("xdivider.xprescaler", "prescaler"),
                     ("xdivider.xprogram_counter", "program_counter"),
                     ("xdivider.xswallow_counter", "swallow_counter"), ("xpfd", "pfd"))
DIVIDER_TOP = ["clk", "pre_clk", "fb_clk", "ref_in", "up", "upb", "dn", "dnb", "swallow0", "swallow1", "high", "low"]
DIVIDER_STATES = ["xdivider.xprescaler.q1_bar", "xdivider.xprescaler.q2", "xdivider.xprescaler.q3_bar",
                  "xdivider.xprogram_counter.a", "xdivider.xprogram_counter.b_bar",
                  "xdivider.xswallow_counter.first_bar", "xdivider.xswallow_counter.second"]
PFD_INSTANCES = (("xpfd", "pfd"),)
PFD_TOP = ["ref_in", "fb_clk", "up", "upb", "dn", "dnb", "high"]
PFD_FIRST = 0.5e-9


def divider_paths():
    """Kicked nodes of the divider, read from the clock edge to the edge that each path drives.

    Every pre_clk rise comes from the same prescaler stage, so the prescaler is kicked at
    the rise before the one that ends the division cycle, in the same cycles as the counter.
    """
    return [EdgePath("prescaler", ["xdivider.xprescaler.precharge_2", "xdivider.xprescaler.q2", "xdivider.xprescaler.q2_bar"],
                     ("early_clock", "early_pre_clock"), ("early_clock", "early_pre_clock")),
            EdgePath("counter", ["pre_clk", "xdivider.xprogram_counter.b_bar", "fb_clk"], ("clock", "feedback"), ("clock", "feedback"))]


def pfd_paths():
    """Kicked nodes of the PFD, each path read where it ends.

    The four readings add up to the pump's net on-time, up less dn, and every kick is read
    as the change of their sum. The both-high NAND and the delay line end both pulses alike,
    so they leave the net on-time alone and are not kicked.
    """
    return [EdgePath("reference", ["xpfd.ref_inv", "xpfd.ref_buf", "xpfd.up_edge", "xpfd.up_state", "xpfd.up_state_b",
                                   "xpfd.up_level", "xpfd.up_stage", "up"],
                     ("reference", "up_rise"), ("reference", "up_rise"), -1.0),
            EdgePath("feedback", ["xpfd.fb_inv", "xpfd.fb_buf", "xpfd.dn_edge", "xpfd.dn_state", "xpfd.dn_state_b",
                                  "xpfd.dn_level", "xpfd.dn_stage", "dn"],
                     ("feedback", "dn_rise"), ("feedback", "dn_rise")),
            EdgePath("up_end", ["xpfd.up_stage", "up"], ("end", "up_fall"), ("end", "up_fall")),
            EdgePath("dn_end", ["xpfd.dn_stage", "dn"], ("end", "dn_fall"), ("end", "dn_fall"), -1.0)]


def clock_wave(edges, vdd, period, edge):
    """PWL of the complement of a clock that rises at each edge time, for a kit inverter to drive."""
    points = [(0.0, vdd)]
    for time in edges:
        points += [(time - edge / 2, vdd), (time + edge / 2, 0.0), (time + period / 2 - edge / 2, 0.0), (time + period / 2 + edge / 2, vdd)]
    return "pwl(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def pfd_loads(text):
    """The pump's switches as the divider deck's load on up, upb, dn and dnb."""
    return ["* the pump's switches on up, upb, dn and dnb, their channels at mid-rail",
            *switch_loads(text, ("up", "upb", "dn", "dnb")), "vswitch switch_node 0 {vdd/2}"]


def divider_circuit(corner, kit, text, cycles):
    """Divider at N = 18 on a 4.5 GHz clock, loaded by the PFD in lock."""
    vdd = corner.vdd
    clock_period = 1 / OUTPUT_FREQUENCY
    period = 1 / REFERENCE
    first = clock_period / 4
    # the division cycle ends on the tenth clock edge
    references = [first + 9 * clock_period + REFERENCE_LEAD + cycle * period for cycle in range(cycles)]
    lines = [spicerun.includes(corner, "divider.sp"), f'.include "{kit}"', "",
             "* supplies, the blocks' own and the bench's", f"vsupply vdd 0 {vdd}", f"vbench vddb 0 {vdd}", "",
             "* static codes from kit inverters",
             "xhigh 0 vddb 0 high INVx2_ASAP7_75t_R", "xlow 0 vddb vddb low INVx2_ASAP7_75t_R",
             f"Rswallow0 {'high' if SWALLOW & 1 else 'low'} swallow0 10",
             f"Rswallow1 {'high' if SWALLOW & 2 else 'low'} swallow1 10", "",
             "* oscillator clock and reference through kit inverters",
             f"vclock clock_source 0 pulse({vdd} 0 {first:.6g} {CLOCK_EDGE:.4g} {CLOCK_EDGE:.4g} "
             f"{clock_period / 2 - CLOCK_EDGE:.6g} {clock_period:.6g})",
             "xdriver 0 vddb clock_source clk INVx2_ASAP7_75t_R",
             f"vreference reference_source 0 {clock_wave(references, vdd, period, REFERENCE_EDGE)}",
             "xreference 0 vddb reference_source ref_in INVx2_ASAP7_75t_R", "",
             "* divider and PFD, the logic's input on pre_clk",
             "xdivider clk swallow0 swallow1 pre_clk fb_clk vdd 0 divider",
             "xlogic 0 vddb pre_clk logic INVx1_ASAP7_75t_R",
             "xpfd ref_in fb_clk high up upb dn dnb vdd 0 pfd", "", *pfd_loads(text), "",
             "* wire loads between blocks"]
    lines += [f"Cw_{net} {net} 0 {{1f*wire_scale*cscale}}" for net in ("clk", "pre_clk", "fb_clk", "ref_in", "up", "upb", "dn", "dnb",
                                                                     "swallow0", "swallow1")]
    return lines, references


def pfd_circuit(corner, kit, text, cycles):
    """PFD in lock, its reference and feedback clocks from kit inverters, loaded by the pump's switches.

    Returns the lines shared with an unkicked copy and the lines of the block itself.
    """
    vdd = corner.vdd
    period = 1 / REFERENCE
    edges = [PFD_FIRST + cycle * period for cycle in range(cycles)]
    wave = clock_wave(edges, vdd, period, REFERENCE_EDGE)
    shared = [spicerun.includes(corner), f'.include "{kit}"', "",
              "* supplies, the block's own and the bench's", f"vsupply vdd 0 {vdd}", f"vbench vddb 0 {vdd}", "",
              "* enable from a kit inverter", "xhigh 0 vddb 0 high INVx2_ASAP7_75t_R", "",
              "* reference and feedback clocks, edges together as in lock",
              f"vreference reference_source 0 {wave}", f"vfeedback feedback_source 0 {wave}",
              "vswitch switch_node 0 {vdd/2}"]
    block = ["", "* clocks through kit inverters",
             "xreference 0 vddb reference_source ref_in INVx2_ASAP7_75t_R",
             "xfeedback 0 vddb feedback_source fb_clk INVx2_ASAP7_75t_R", "",
             "xpfd ref_in fb_clk high up upb dn dnb vdd 0 pfd", *spicerun.pfd_idle("xpfd"), "",
             "* the pump's switches on up, upb, dn and dnb, their channels at mid-rail",
             *switch_loads(text, ("up", "upb", "dn", "dnb")), "",
             "* wire loads between blocks"]
    block += [f"Cw_{net} {net} 0 {{1f*wire_scale*cscale}}" for net in ("ref_in", "fb_clk", "up", "upb", "dn", "dnb")]
    return shared, block


PFD_SHARED = {"0", "vdd", "vddb", "high", "reference_source", "feedback_source", "switch_node"}


def observations(table, vdd, names):
    """Edge times of the watched nets, by name: (net, edge) for each name."""
    time = table["time"]
    return {name: measure.crossings(time, table[net], vdd / 2, edge) for name, (net, edge) in names.items()}


DIVIDER_EDGES = {"clock": ("clk", "rise"), "pre_clock": ("pre_clk", "rise"), "feedback": ("fb_clk", "rise")}
PFD_EDGES = {"reference": ("ref_in", "rise"), "feedback": ("fb_clk", "rise"), "up_rise": ("up", "rise"), "dn_rise": ("dn", "rise"),
             "end": ("xpfd.end_b", "fall"), "up_fall": ("up", "fall"), "dn_fall": ("dn", "fall")}


def nearest(edges, time, name):
    if edges.size == 0:
        raise measure.MeasureError(f"no {name} edge in the run")
    found = edges[np.argmin(np.abs(edges - time))]
    if abs(found - time) > 0.1e-9:
        raise measure.MeasureError(f"no {name} edge within 100 ps of {time * 1e9:.4f} ns")
    return float(found)


def path_timing(edges, marks, path, shift):
    """The path's timing in the cycle that starts shift after the nominal one.

    marks maps each name to (edge list, nominal time). A "pump" path reads the net
    on-time of up less that of dn; any other reads its end edge less its start edge,
    or less the cycle's start when it names no start edge.
    """
    def at(name):
        key, time = marks[name]
        return nearest(edges[key], time + shift, name)

    if path.reading == "pump":
        return (at("up_fall") - at("up_rise")) - (at("dn_fall") - at("dn_rise"))
    start, end = path.reading
    return path.sign * (at(end) - (at(start) if start else shift))


def run_edge(corner, folder, name, circuit, states, saved, stop, step):
    lines = [f"* {name}, {corner.name}", *circuit, ""]
    if states:
        lines += ["* start the dynamic state nodes low, without which the operating point does not converge",
                  ".ic " + " ".join(f"v({node})=0" for node in states), ""]
    lines += [".options method=trap klu rshunt=1e10 chgtol=1e-16",
              ".control", "save " + " ".join(saved),
              f"tran 1p {stop:.6g} 0 {step}",
              f"wrdata {name}.txt " + " ".join(f"v({node})" for node in saved),
              f'echo "{spicerun.DONE}"', ".endc", ".end", ""]
    spicerun.run("\n".join(lines), name, folder)
    return measure.read_table(Path(folder) / f"{name}.txt", saved)


TWIN = "_twin"


def twin(lines, shared):
    """An unkicked copy of the circuit lines, every element and net renamed but the shared nets.

    The copy takes exactly the time steps of the kicked circuit, so the solver's error
    cancels in the difference of their edges.
    """
    copied = []
    for line in lines:
        words = line.split()
        if not words or words[0][0].lower() not in "xnrcvi":
            continue
        kind = words[0][0].lower()
        if kind == "x":
            count = len([word for word in words[1:] if "=" not in word]) - 1
        else:
            count = 4 if kind == "n" else 2
        nets = [word if word.lower() in shared else word + TWIN for word in words[1:1 + count]]
        copied.append(" ".join([words[0] + TWIN, *nets, *words[1 + count:]]))
    return ["", "* unkicked copy"] + copied


def kick_sources(plan, kicks, period, cycles, charge=KICK_CHARGE, every_cycle=True):
    """Current sources for the kicks of the plan, the plan's entries going into the given cycles.

    Each kick point has a source of its own. With every_cycle, it has a pulse in every
    cycle, empty but in the cycle where it kicks. The solver then takes the same time
    steps in every cycle, which keeps its own error out of the difference between a
    kicked and an unkicked cycle.
    """
    cycles = list(cycles)
    kicked = {}
    for cycle, entries in zip(cycles, plan):
        for path, node, point in entries:
            kicked.setdefault((node, kicks[path, node][point]), set()).add(cycle)
    sources = ["", "* charge kicks, one source a kick point"]
    for index, ((node, time), chosen) in enumerate(sorted(kicked.items())):
        span = range(cycles[0] - 1, cycles[-1] + 2) if every_cycle else sorted(chosen)
        entries = [(time + cycle * period, charge if cycle in chosen else 0.0) for cycle in span]
        sources.append(f"ikick{index} 0 {node} {kick_pulses(entries)}")
    return sources


def report_paths(block, paths, node_kicks):
    for path in paths:
        print(f"{block} {path.name} dt/dq in ps/fC at {', '.join(f'{fraction:.0%}' for fraction in FRACTIONS)} of each swing: " + "; ".join(
            f"{node.split('.')[-1]} {' '.join(f'{1e-3 * value:+.2f}' for value in node_kicks[path.name][node][1])}" for node in path.nodes))


def mark_times(edges, names, anchor):
    """Nominal (edge list, time) of each name, the edge nearest the anchor."""
    return {name: (name, nearest(edges[name], anchor, name)) for name in names}


def transitions(nominal, paths, marks):
    kicks = {}
    for path in paths:
        window = (marks[path.window[0]][1] - MARGIN, marks[path.window[1]][1] + MARGIN)
        for node in path.nodes:
            try:
                kicks[path.name, node] = transition_times(nominal["time"], nominal[node], window)
            except measure.MeasureError as error:
                raise measure.MeasureError(f"{path.name} {node}: {error}") from None
    return kicks


def divider_noise(corner, folder, kit, text):
    vdd = corner.vdd
    period = 1 / REFERENCE
    paths = divider_paths()
    nodes = held_nodes(text, DIVIDER_INSTANCES, DIVIDER_TOP)
    kicked = sorted({node for path in paths for node in path.nodes})

    # run one division cycle for the transitions and the bias points
    circuit, references = divider_circuit(corner, kit, text, 1)
    nominal = run_edge(corner, folder, "divider_nominal", circuit, DIVIDER_STATES, nodes, references[0] + 0.3e-9, "4p")
    edges = observations(nominal, vdd, DIVIDER_EDGES)
    feedback = nearest(edges["feedback"], references[0], "feedback")
    trigger = edges["pre_clock"][edges["pre_clock"] < feedback][-1]
    early = edges["pre_clock"][edges["pre_clock"] < trigger - 0.3e-9][-1]
    marks = {"feedback": ("feedback", feedback),
             "clock": ("clock", float(edges["clock"][edges["clock"] < trigger][-1])),
             "early_pre_clock": ("pre_clock", float(early)),
             "early_clock": ("clock", float(edges["clock"][edges["clock"] < early][-1]))}
    print(f"divider: pre_clk {1e12 * (trigger - marks['clock'][1]):.1f} ps and fb_clk {1e12 * (feedback - marks['clock'][1]):.1f} ps "
          f"after the clock")
    kicks = transitions(nominal, paths, marks)

    # kick both paths once a division cycle after an unkicked one
    plan = schedule(paths)
    long_circuit, long_references = divider_circuit(corner, kit, text, len(plan) + 1)
    sources = kick_sources(plan, kicks, period, range(1, len(plan) + 1))
    table = run_edge(corner, folder, "divider_kicks", long_circuit + sources, DIVIDER_STATES, kicked + ["clk"],
                     long_references[-1] + 0.3e-9, "10p")
    edges = observations(table, vdd, DIVIDER_EDGES)
    observed = {path.name: [path_timing(edges, marks, path, cycle * period) for cycle in range(1, len(plan) + 1)] for path in paths}
    expected = {path.name: [path_timing(edges, marks, path, 0.0)] * len(plan) for path in paths}
    return noise_from_kicks(corner, folder, "divider", circuit, nominal, nodes, paths, kicks, plan, observed, expected)


def twin_name(net):
    instance, _, rest = net.partition(".")
    return f"{instance}{TWIN}.{rest}" if rest else net + TWIN


def twin_differences(table, vdd, names, marks, paths, cycles, period):
    """Each path's timing less that of the unkicked copy, in each cycle."""
    edges = observations(table, vdd, names)
    copies = observations(table, vdd, {name: (twin_name(net), edge) for name, (net, edge) in names.items()})
    return {path.name: [path_timing(edges, marks, path, cycle * period) - path_timing(copies, marks, path, cycle * period)
                        for cycle in cycles] for path in paths}


def pfd_plan(paths):
    """One kick a cycle: a kick on one path moves the others' readings through the shared pulse end."""
    return schedule(paths, parallel=False)


def pfd_noise(corner, folder, kit, text):
    vdd = corner.vdd
    period = 1 / REFERENCE
    paths = pfd_paths()
    nodes = held_nodes(text, PFD_INSTANCES, PFD_TOP)
    kicked = sorted({node for path in paths for node in path.nodes})
    observed = sorted({net for net, _ in PFD_EDGES.values()})

    # run one cycle for the transitions and the bias points
    shared, block = pfd_circuit(corner, kit, text, 2)
    circuit = shared + block
    nominal = run_edge(corner, folder, "pfd_nominal", circuit, [], nodes, PFD_FIRST + 0.3e-9, "4p")
    edges = observations(nominal, vdd, PFD_EDGES)
    marks = mark_times(edges, PFD_EDGES, PFD_FIRST + 60e-12)
    print(f"pfd: up rises {1e12 * (marks['up_rise'][1] - marks['dn_rise'][1]):+.1f} ps from dn, "
          f"up high for {1e12 * (marks['up_fall'][1] - marks['up_rise'][1]):.1f} ps")
    kicks = transitions(nominal, paths, marks)

    # kick a copy once a cycle beside an unkicked copy
    plan = pfd_plan(paths)
    shared, block = pfd_circuit(corner, kit, text, len(plan) + 1)
    sources = kick_sources(plan, kicks, period, range(1, len(plan) + 1), every_cycle=False)
    watched = sorted(set(kicked + observed) | {twin_name(net) for net in observed})
    copy = twin(block, PFD_SHARED) + spicerun.pfd_idle(twin_name("xpfd"))
    table = run_edge(corner, folder, "pfd_kicks", shared + block + copy + sources, [], watched,
                     PFD_FIRST + len(plan) * period + 0.3e-9, "100p")
    differences = twin_differences(table, vdd, PFD_EDGES, marks, paths, range(len(plan) + 1), period)
    net = np.sum([differences[path.name] for path in paths], axis=0)
    print(f"pfd: the copies' net on-times differ by {1e15 * net[0]:+.2f} fs before the kicks")
    observed = {path.name: list(net[1:]) for path in paths}
    expected = {path.name: [net[0]] * len(plan) for path in paths}
    return noise_from_kicks(corner, folder, "pfd", circuit, nominal, nodes, paths, kicks, plan, observed, expected)


def noise_from_kicks(corner, folder, block, circuit, nominal, nodes, paths, kicks, plan, observed, expected, charge=KICK_CHARGE):
    found = kicked_sensitivities(plan, observed, expected, charge)
    node_kicks = {path.name: {node: (kicks[path.name, node], [found[path.name, node, point] for point in range(len(FRACTIONS))])
                              for node in path.nodes} for path in paths}
    report_paths(block, paths, node_kicks)
    contributions = [path_noise(corner, folder, circuit, nominal, nodes, path, node_kicks[path.name], f"{block}_{path.name}_noise")
                     for path in paths]
    for path, contribution in zip(paths, contributions):
        white = sum(value[0] for value in contribution.values())
        print(f"{block} {path.name}: white {1e15 * math.sqrt(white):.1f} fs rms an edge")
    return contributions


# output path

OUTPUT_INSTANCES = (("xout", "cml_to_cmos"), ("xgate", "clock_gate"), ("xdetector", "duty_detector"), ("xbias", "bias"))
OUTPUT_TOP = ["outp", "outn", "converter_out", "converter_outb", "clk_out", "clk_en", "duty_hi", "vbn", "icp_ref", "ivco_ref", "vmid",
              "high", "low"]


def output_paths():
    """Kicked nodes from the converter's pair to clk_out, one path read at clk_out's rise.

    The converter's AC-coupled inputs and its self-biased inverter input hold charge
    over many cycles, so a per-edge kick does not describe them and they are left out. The pair's tail
    moves by a few millivolts only and is left out too.
    """
    return [EdgePath("output", ["xout.load_p", "xout.load_n", "xout.inverter_out", "xout.edge", "xout.sink",
                             "xout.source", "xout.ramp", "converter_out", "xgate.gated", "clk_out"], ("start", "clk_out"), ("", "clk_out"))]


def output_circuit(corner, kit):
    """Converter at mid-trim and the clock gate, opened at once, on a 4.5 GHz oscillator swing, loaded as in the gate bench.

    Returns the lines shared with an unkicked copy and the lines of the block itself.
    """
    vdd = corner.vdd
    shared = [spicerun.includes(corner), f'.include "{kit}"', "",
              "* supplies, the blocks' own and the bench's", f"vsupply vdd 0 {vdd}", f"vbench vddb 0 {vdd}", "",
              "* oscillator output, a sine behind its output resistance",
              f"vosc_p osc_p 0 sin({vdd / 2} {gate.AMPLITUDE} {OUTPUT_FREQUENCY})",
              f"vosc_n osc_n 0 sin({vdd / 2} {-gate.AMPLITUDE} {OUTPUT_FREQUENCY})", "",
              "* codes from kit inverters", "xhigh 0 vddb 0 high INVx2_ASAP7_75t_R", "xlow 0 vddb vddb low INVx2_ASAP7_75t_R"]
    block = ["", "* bias, with its oscillator and pump references loaded",
             "xbias high icp_ref ivco_ref vbn vmid vdd 0 bias", "Ricp vdd icp_ref 20k", "Rivco vdd ivco_ref 5k",
             f"Rosc_p osc_p outp {gate.SOURCE}", f"Rosc_n osc_n outn {gate.SOURCE}", "",
             "* converter at mid-trim, the detector on its two outputs, the gate open on the first",
             "xout outp outn low low low high vbn converter_out converter_outb vdd 0 cml_to_cmos",
             "xdetector converter_out converter_outb high low vbn duty_hi vdd 0 duty_detector",
             "xgate converter_out clk_en clk_out vdd 0 clock_gate", "",
             "* output load: the kit's BUFx12f and 1 fF",
             "xload 0 vddb clk_out clk_out_buffered BUFx12f_ASAP7_75t_R", "Cload clk_out 0 1f", "",
             "* clk_en from the logic through a kit inverter, low at the operating point and high from 0.1 ns",
             "* The gate holds its nodes statically only while clk_en is low or the clock stands high, and the",
             "* converter's output can rest between the rails at the operating point.",
             f"venable clk_en_source 0 pwl(0 {vdd} 0.1n {vdd} 0.12n 0)", "xenable 0 vddb clk_en_source clk_en INVx2_ASAP7_75t_R", "",
             "* wire loads between blocks"]
    block += [f"Cw_{net} {net} 0 {{1f*wire_scale*cscale}}" for net in ("outp", "outn", "converter_out", "converter_outb", "clk_out",
                                                                     "clk_en", "duty_hi", "vbn", "icp_ref", "ivco_ref", "vmid")]
    return shared, block


OUTPUT_SHARED = {"0", "vdd", "vddb", "high", "low", "osc_p", "osc_n"}


def output_noise(corner, folder, kit, text):
    vdd = corner.vdd
    period = 1 / OUTPUT_FREQUENCY
    paths = output_paths()
    nodes = held_nodes(text, OUTPUT_INSTANCES, OUTPUT_TOP)
    kicked = sorted({node for path in paths for node in path.nodes})
    shared, block = output_circuit(corner, kit)
    circuit = shared + block

    # run past the converter's bias settling for the transitions and the bias points
    nominal = run_edge(corner, folder, "output_nominal", circuit, [], nodes, SETTLE + 2 * period, "2p")
    rises = measure.crossings(nominal["time"], nominal["clk_out"], vdd / 2, "rise")
    rises = rises[rises > SETTLE]
    if rises.size < 1:
        raise measure.MeasureError("clk_out does not rise after the converter settles")
    marks = {"clk_out": ("clk_out", float(rises[0]))}
    kicks = transitions(nominal, paths, {**marks, "start": ("", float(rises[0]) - period / 2 + MARGIN)})

    # kick once a cycle beside an unkicked copy
    plan = schedule(paths)
    cycles = range(1, len(plan) + 1)
    sources = kick_sources(plan, kicks, period, cycles, OUTPUT_KICK, every_cycle=False)
    table = run_edge(corner, folder, "output_kicks", shared + block + twin(block, OUTPUT_SHARED) + sources, [],
                     kicked + ["clk_out", twin_name("clk_out")], marks["clk_out"][1] + (len(plan) + 0.5) * period, "2p")
    differences = twin_differences(table, vdd, {"clk_out": ("clk_out", "rise")}, marks, paths, range(len(plan) + 1), period)["output"]
    print(f"output: the copies' clk_out edges differ by {1e15 * differences[0]:+.2f} fs before the kicks")
    observed = {"output": differences[1:]}
    expected = {"output": [differences[0]] * len(plan)}
    return noise_from_kicks(corner, folder, "output", circuit, nominal, nodes, paths, kicks, plan, observed, expected, OUTPUT_KICK)


def edge_noise(corner, folder):
    """Timing noise of the feedback edge at the pump and of clk_out, at the corner."""
    folder = Path(folder)
    kit = spicerun.kit_cells(KIT_CELLS, folder)
    text = corner.netlist.read_text() + "".join((spicerun.ROOT / "spice" / name).read_text() for name in ("divider.sp", "charge_pump.sp"))
    found = {}
    for block, rate, parts in (("divider_pfd", REFERENCE, (divider_noise, pfd_noise)), ("output", OUTPUT_FREQUENCY, (output_noise,))):
        white_s2, flicker, devices = total([path for part in parts for path in part(corner, folder, kit, text)])
        found[block] = Edge(rate, white_s2, flicker, largest(devices, rate))
    return found


def main():
    corner = spicerun.corner_from_environment()
    edges = edge_noise(corner, corner.folder)
    for block, edge in edges.items():
        corner_frequency = LOOP_BANDWIDTH if block == "divider_pfd" else None
        jitter = integrated_jitter(edge, 1e4, 1e8, corner_frequency)
        print(f"{block}: white {1e15 * math.sqrt(edge.white_s2):.1f} fs rms an edge, flicker {edge.flicker:.4g} s^2, "
              f"{1e15 * jitter:.1f} fs rms from 10 kHz to 100 MHz" + (f" through a {LOOP_BANDWIDTH / 1e6:g} MHz low-pass" if corner_frequency else ""))
        for device, (white, flicker) in edge.devices.items():
            print(f"  {device}: white {1e15 * math.sqrt(white):.1f} fs, flicker {flicker:.3g} s^2")
    print(f"bench cpu seconds: {spicerun.cpu_seconds():.1f}")
    for block, edge in edges.items():
        print(f"{block}_white_fs = {1e15 * math.sqrt(edge.white_s2):.3f}")
        print(f"{block}_flicker_s2 = {edge.flicker:.6g}")


if __name__ == "__main__":
    main()
