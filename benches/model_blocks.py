"""Block parameters measured for the model"""

from pathlib import Path

import numpy as np

from benches import buffer, clock_measure, divider, measure, mismatch, pump_measure, spicerun

EDGE = 20e-12
STORAGE = ("preamp_plus", "plus", "preamp_minus", "minus")

# detector timing run: det_en and det_zero rise together as the logic raises them, then the duty steps
ENABLE_TIME = 1e-9
LOGIC_ZERO = 320e-9             # the logic's auto-zero phase of 80 reference cycles
# The run holds det_zero high for longer than the logic does, so that the storage settles within the run
# and the time it takes can be read even where it exceeds the logic's phase.
ZERO_PHASE = 480e-9
# After the zero phase the duty stays low for a decision span, because the comparator comes out of the zero
# phase in either state and a small overdrive takes it tens of ns to leave a kick of the release.
DECISION_SPAN = 60e-9
DUTY_UP = ENABLE_TIME + ZERO_PHASE + DECISION_SPAN
DUTY_DOWN = DUTY_UP + DECISION_SPAN
DETECTOR_STOP = DUTY_DOWN + DECISION_SPAN
# The stored difference counts as settled within 1 % of its change, so that the unsettled share of the
# preamplifier's own offset stays a small part of the residual that the auto-zero leaves.
ZERO_SHARE = 0.01

# output path run: enable rises, the oscillator starts from noise-sized kicks, then the trim steps through
# every code once the oscillator has settled
# The start shares the output path's run and its 6 ps step, which lowers the frequency by about 0.2 %, a tenth
# of the tolerance. The settled period is read over the trim steps, which leave the frequency as it is.
# Kicks of 8 aC, about the thermal charge sqrt(kTC) of the outputs, stand in for the noise that starts a real
# oscillator. A run without them never starts, because the pair is exactly symmetric.
SEED_CHARGE_AMPS = 200e-9
SEED_SPACING = 1e-9
CODES_START = 64e-9
START_TOLERANCE = 0.02          # share of the settled period within which every later period must lie
STEADY_PERIODS = 8
# The start runs with the sparse solver, and with KLU only when that loses the time step. With KLU the typical
# corner lost the time step at the first trim step, 110 to 130 CPU-seconds into the run, and ran again with the
# sparse solver. Where KLU runs through, the sparse solver takes about as long and reads the same.
START_RETRIES = [("KLU", (("method=trap rshunt", "method=trap klu rshunt"),))]

# prescaler: one divider copy at S = 3, so that both moduli run, tried from the highest clock down
# Each run lasts PRESCALER_CYCLES division cycles of its own clock, the first of which starts from the
# power-up state. The highest clock is four times the top output.
PRESCALER_CLOCKS = (19e9, 16e9, 13.5e9, 11.5e9, 9.5e9, 7.5e9, 6e9)
PRESCALER_SWALLOW = 3
PRESCALER_CYCLES = 4.5


def edge_delays(time, clock, out, vdd, start):
    """Median delay of the output's rising and falling edges behind the clock's, after start.

    Each output edge is matched with the latest clock edge of the same kind before it. A delay longer
    than a quarter of the clock period means the output does not follow the clock's edges, and fails.
    """
    clock_rises, clock_falls, _ = clock_measure.swings(time, clock, vdd)
    out_rises, out_falls, _ = clock_measure.swings(time, out, vdd)
    clock_rises, clock_falls = clock_rises[clock_rises > start], clock_falls[clock_falls > start]
    if clock_rises.size < 3 or clock_falls.size < 3:
        raise measure.MeasureError("the clock has fewer than three whole periods after the start")
    period = float(np.median(np.diff(clock_rises)))
    found = []
    for clock_edges, out_edges in ((clock_rises, out_rises), (clock_falls, out_falls)):
        out_edges = out_edges[out_edges > clock_edges[0]]
        if out_edges.size < 2:
            raise measure.MeasureError("the output has fewer than two edges of a kind behind the clock")
        index = np.searchsorted(clock_edges, out_edges) - 1
        found.append(float(np.median(out_edges - clock_edges[index])))
    if not all(0 < delay < period / 4 for delay in found):
        raise measure.MeasureError(f"output edges {found[0] * 1e12:.1f} and {found[1] * 1e12:.1f} ps behind the clock's, "
                                   f"not within a quarter of its {period * 1e12:.1f} ps period")
    return found[0], found[1]


def replace_once(text, old, new):
    """text with old replaced by new, where old must occur exactly once."""
    if text.count(old) != 1:
        raise measure.MeasureError(f"the buffer bench's output path deck holds {text.count(old)} copies of {old!r}, not one")
    return text.replace(old, new)


def seed_kicks(start, stop):
    """Current pulses across the outputs, alternating in sign, one every SEED_SPACING."""
    points, sign, time = [(0.0, 0.0)], 1, start
    while time < stop:
        amps = sign * SEED_CHARGE_AMPS
        points += [(time, 0.0), (time + 10e-12, amps), (time + 50e-12, amps), (time + 60e-12, 0.0)]
        sign, time = -sign, time + SEED_SPACING
    return points


def path_start_deck(corner, kit, band, control, codes, ends):
    """The buffer bench's output path with bias and oscillator enabled at ENABLE_TIME, started by seed kicks."""
    vdd = corner.vdd
    deck = buffer.full_deck(corner, kit, band, control, codes, [0.0] + ends[:-1])
    deck = replace_once(deck, "xbias high icp_ref", "xbias enable icp_ref")
    deck = replace_once(deck, "ivco_ref high vdd 0 vco", "ivco_ref enable vdd 0 vco")
    deck = replace_once(deck, "ikick outn outp pwl(0 0 20p 0 30p 200u 60p 200u 70p 0)",
                        f"ikick outn outp {buffer.pwl(seed_kicks(ENABLE_TIME, CODES_START))}")
    deck = replace_once(deck, "* start-up kick\n", "* noise-sized seed kicks\n")
    deck = replace_once(deck, "* A differential current pulse starts the pair from its true operating point. Forcing node1 with\n"
                              "* .ic instead leaves the cell's bias to settle over tens of ns, and the duty with it.\n", "")
    enable = ["* enable from the logic, through a kit inverter",
              f"venable enable_bar 0 {buffer.pwl([(0.0, vdd), (ENABLE_TIME, vdd), (ENABLE_TIME + EDGE, 0.0)])}",
              "xenable 0 vddb enable_bar enable INVx2_ASAP7_75t_R", "Cw_enable enable 0 {1f*wire_scale*cscale}", ""]
    deck = replace_once(deck, "* oscillator, with its control voltage", "\n".join(enable) + "\n* oscillator, with its control voltage")
    return "\n".join([deck, *buffer.path_control([], ends[-1]), ".end", ""])


def start_and_duty(corner, folder, kit, band, control):
    """Oscillator start from enable, then the seen and output duty of every trim code and the gate's delay, in one run.

    The start time runs from enable to the first converter_out edge after which every period lies within
    START_TOLERANCE of the settled one, read over the trim steps.
    """
    codes = list(buffer.CODES)
    ends = [CODES_START + (index + 1) * buffer.CODE_TIME for index in range(len(codes))]
    deck = buffer.replaced(path_start_deck(corner, kit, band, control, codes, ends), (buffer.SOLVER,), "path_start")
    buffer.retry(deck, "path_start", folder, START_RETRIES)
    found, _ = buffer.read_codes(Path(folder), corner.vdd, codes, ends, "path_start")
    table = measure.read_table(Path(folder) / "path.txt", buffer.PATH_COLUMNS)
    start = start_time(table["time"], table["converter_out"], corner.vdd, ENABLE_TIME)
    # take the frequency over the trim steps only, without the start
    rises, _, _ = clock_measure.swings(table["time"], table["converter_out"], corner.vdd)
    frequency = measure.frequency(rises[rises > CODES_START])
    rise, fall = edge_delays(table["time"], table["converter_out"], table["clk_out"], corner.vdd, CODES_START)
    seen = [found[code]["seen"] for code in codes]
    out = [found[code]["out"] for code in codes]
    print(f"oscillator: steady {start * 1e9:.2f} ns after enable, with the bias starting from off")
    print(f"output path at {frequency / 1e9:.4f} GHz, duty the detector sees by code (%): "
          + " ".join(f"{value:.2f}" for value in seen))
    print("duty at clk_out by code (%): " + " ".join(f"{value:.2f}" for value in out))
    print(f"clock gate: clk_out {rise * 1e12:.1f} ps behind converter_out on rising edges, {fall * 1e12:.1f} ps on falling")
    return start, seen, out, (rise + fall) / 2


def stored_difference(table, at):
    """Voltage across the plus storage capacitor less that across the minus one, at time at."""
    stored = (table["preamp_plus"] - table["plus"]) - (table["preamp_minus"] - table["minus"])
    return float(np.interp(at, table["time"], stored))


def preamp_slope(time, difference, ramp_times, ramp_values, up, down, share=0.25):
    """Slope of the preamplifier's output difference against the duty, in volts a percent.

    The difference is read where it crosses two levels, a share of the range that both ramps cover in from
    either end, once on the ramp up and once on the ramp down. The mean of the two duties at each level
    removes the averaging filters' lag, as the threshold reading does.
    """
    time, difference = measure._series(time, difference)
    ranges = []
    for begin, end in (up, down):
        inside = (time >= begin) & (time <= end)
        if np.count_nonzero(inside) < 2:
            raise measure.MeasureError("a ramp window holds fewer than two samples")
        ranges.append((float(np.min(difference[inside])), float(np.max(difference[inside]))))
    low, high = max(lowest for lowest, _ in ranges), min(highest for _, highest in ranges)
    if not high > low:
        raise measure.MeasureError("the ramps up and down cover no common range of the preamplifier difference")
    levels = (low + share * (high - low), high - share * (high - low))
    duties = []
    for level in levels:
        found = []
        for edge, (begin, end) in (("rise", up), ("fall", down)):
            times = measure.crossings(time, difference, level, edge)
            times = times[(times >= begin) & (times <= end)]
            if times.size != 1:
                raise measure.MeasureError(f"the preamplifier difference crosses {level * 1e3:.1f} mV {times.size} times "
                                           f"on the ramp's {'way up' if edge == 'rise' else 'way down'}, not once")
            found.append(float(np.interp(times[0], ramp_times, ramp_values)))
        duties.append(sum(found) / 2)
    if not duties[1] > duties[0]:
        raise measure.MeasureError("the preamplifier difference does not rise with the duty")
    return (levels[1] - levels[0]) / (duties[1] - duties[0])


def raw_offsets(residuals, stored, nominal_stored, slope):
    """Each seed's offset with the nominal detector's stored voltages, that is before its own auto-zero.

    The comparator trips at a fixed difference between its inputs, which is the preamplifier's output
    difference less the stored one. Storing the nominal difference instead of the seed's own therefore
    moves the seed's threshold by the change in stored difference over the slope.
    """
    if not slope > 0 or not np.isfinite(slope):
        raise measure.MeasureError(f"the preamplifier slope must be positive, not {slope!r}")
    if set(residuals) != set(stored) or not residuals:
        raise measure.MeasureError("each seed needs a residual offset and a stored difference")
    return {seed: residuals[seed] + (nominal_stored - stored[seed]) / slope for seed in residuals}


def signed_worst(values):
    """The value of largest magnitude, with its sign, and its key."""
    if not values or not all(np.isfinite(value) for value in values.values()):
        raise measure.MeasureError("the worst of an empty or garbled set")
    key = max(values, key=lambda name: abs(values[name]))
    return values[key], key


def detector_run(corner, folder, kit, alters, name):
    """One ramp of the buffer bench's detector deck, with the storage nodes written as well."""
    deck = buffer.detector_deck(corner, kit, alters, False)
    lines = deck.splitlines()
    saves = [index for index, line in enumerate(lines) if line.startswith("save ")]
    writes = [index for index, line in enumerate(lines) if line.startswith("wrdata detector.txt ")]
    if len(saves) != 1 or len(writes) != 1:
        raise measure.MeasureError("the buffer bench's detector deck no longer has one save and one wrdata line")
    lines[saves[0]] += " " + " ".join(f"xdetector.{node}" for node in STORAGE)
    lines[writes[0]] = ("wrdata detector_storage.txt v(duty_hi) "
                        + " ".join(f"v(xdetector.{node})" for node in STORAGE))
    buffer.retry("\n".join(lines) + "\n", name, folder, buffer.DETECTOR_RETRIES, buffer.comparator_hold(corner.vdd))
    table = measure.read_table(Path(folder) / "detector_storage.txt", ["duty_hi", *STORAGE])
    points, windows = buffer.detector_ramp(False)
    times = [time for time, _ in points]
    duties = [100 * duty for _, duty in points]
    (up, down), = windows
    threshold, _ = clock_measure.ramp_threshold(table["time"], table["duty_hi"], corner.vdd, times, duties, up, down)
    return threshold, table, (times, duties, up, down)


def detector_offsets(corner, folder, kit):
    """Nominal threshold after auto-zero, and each seed's offset after and before its auto-zero.

    Returns the threshold, the residual and raw offsets of largest magnitude with their signs, and the
    seed whose stored difference moved most from the nominal one, with its residual.
    """
    nominal, table, ramp = detector_run(corner, folder, kit, [], "detector_nominal")
    nominal_stored = stored_difference(table, buffer.ZERO_TIME)
    slope = preamp_slope(table["time"], table["preamp_plus"] - table["preamp_minus"], *ramp)
    circuits = mismatch.subcircuits([corner.netlist, spicerun.ROOT / "spice" / "vco.sp"])
    residuals, stored = {}, {}
    for seed in mismatch.SEEDS:
        alters = buffer.alters_for(circuits, seed, buffer.DETECTOR_INSTANCES)
        threshold, table, _ = detector_run(corner, folder, kit, alters, f"detector_seed{seed}")
        residuals[seed] = threshold - nominal
        stored[seed] = stored_difference(table, buffer.ZERO_TIME)
    raw = raw_offsets(residuals, stored, nominal_stored, slope)
    residual, _ = signed_worst(residuals)
    offset, _ = signed_worst(raw)
    _, moved = signed_worst({seed: value - nominal_stored for seed, value in stored.items()})
    print(f"detector threshold {nominal:.3f} % after auto-zero, preamplifier {slope * 1e3:.1f} mV a percent of duty")
    for seed in mismatch.SEEDS:
        print(f"seed {seed}: stored difference {(stored[seed] - nominal_stored) * 1e3:+.2f} mV from the nominal, "
              f"offset {residuals[seed]:+.3f} % after auto-zero, {raw[seed]:+.3f} % before")
    return nominal, residual, offset, moved, residuals[moved]


def decision_levels(seen, threshold, share=0.25):
    """Duties a share of the smallest trim step below and above the threshold, for timing the decision.

    A code that lies closer to the threshold than that takes a decision which the detector's own drift can
    turn, so the timing run steps by this overdrive instead, the smallest that a code well clear of the
    threshold gives.
    """
    seen = np.asarray(seen, dtype=float)
    if seen.ndim != 1 or seen.size < 2 or not np.all(np.isfinite(seen)):
        raise measure.MeasureError("the duty table needs two finite duties at least")
    steps = np.diff(seen)
    if np.any(steps <= 0):
        raise measure.MeasureError("the duty must rise with the trim code")
    if not seen[0] < threshold < seen[-1]:
        raise measure.MeasureError(f"the trim's duties {seen[0]:.2f} to {seen[-1]:.2f} % do not cross the "
                                   f"detector's threshold of {threshold:.2f} %")
    overdrive = share * float(steps.min())
    return threshold - overdrive, threshold + overdrive


def detector_timing_deck(corner, kit, alters, low, high):
    """The detector from off: det_en and det_zero rise together, the zero phase ends, then the duty steps up and down."""
    vdd = corner.vdd
    duty = [(0.0, low), (DUTY_UP - EDGE, low), (DUTY_UP, high), (DUTY_DOWN - EDGE, high), (DUTY_DOWN, low)]
    enable = [(0.0, vdd), (ENABLE_TIME, vdd), (ENABLE_TIME + EDGE, 0.0)]
    zero = enable + [(ENABLE_TIME + ZERO_PHASE, 0.0), (ENABLE_TIME + ZERO_PHASE + EDGE, vdd)]
    stored = [f"xdetector.{node}" for node in STORAGE]
    lines = buffer.detector_lines(corner, kit, "duty detector timing", duty, enable, zero)
    lines += ["", *buffer.static_codes(), "",
              ".options method=trap klu rshunt=1e10",
              ".control", *alters,
              "save duty_hi det_en " + " ".join(stored),
              f"tran 50p {DETECTOR_STOP:.6g}",
              "wrdata detector_timing.txt v(duty_hi) v(det_en) " + " ".join(f"v({node})" for node in stored),
              f'echo "{spicerun.DONE}"', ".endc", ".end", ""]
    return "\n".join(lines)


def settle_time(time, stored, start, end, share=ZERO_SHARE):
    """Time from start until stored stays within share of its change from start to end."""
    time, stored = measure._series(time, stored)
    if not time[0] <= start < end <= time[-1]:
        raise measure.MeasureError(f"the span {start:.4g} to {end:.4g} s lies outside the trace")
    first, final = np.interp([start, end], time, stored)
    change = abs(final - first)
    if change < 1e-3:
        raise measure.MeasureError(f"the stored voltage moves by {change * 1e3:.2f} mV only, too little to time")
    inside = (time >= start) & (time <= end)
    away = np.nonzero(np.abs(stored[inside] - final) > share * change)[0]
    if away.size == 0:
        return 0.0
    # the first sample that stays within the band
    return float(time[inside][away[-1] + 1] - start)


def decision_delays(time, decision, vdd, events, span):
    """Delay of each (edge, time) event's crossing of the decision behind its time, the only one of its kind within span."""
    found = []
    for edge, at in events:
        edges = measure.crossings(time, decision, vdd / 2, edge)
        edges = edges[(edges > at) & (edges < at + span)]
        if edges.size != 1:
            raise measure.MeasureError(f"the decision gives {edges.size} {edge}s within {span * 1e9:.0f} ns of "
                                       f"{at * 1e9:.1f} ns, not one")
        found.append(float(edges[0] - at))
    return found


def detector_timing(corner, folder, kit, alters, low, high):
    """Time to store the offset from det_en and det_zero rising together, and the longest delay of duty_hi.

    The duty holds low through the zero phase and a decision span, then steps to high and back, on either
    side of the threshold. A duty_hi that is high when det_zero falls times its fall as well, because the
    end of the zero phase changes the offset.
    """
    buffer.retry(detector_timing_deck(corner, kit, alters, low / 100, high / 100), "detector_timing", folder,
                 buffer.DETECTOR_RETRIES, buffer.comparator_hold(corner.vdd))
    table = measure.read_table(Path(folder) / "detector_timing.txt", ["duty_hi", "det_en", *STORAGE])
    time = table["time"]
    zero_end = ENABLE_TIME + ZERO_PHASE
    stored = (table["preamp_plus"] - table["plus"]) - (table["preamp_minus"] - table["minus"])
    zero = settle_time(time, stored, ENABLE_TIME, zero_end)
    if zero > 0.75 * ZERO_PHASE:
        raise measure.MeasureError(f"the stored difference is still moving {zero * 1e9:.1f} ns into the "
                                   f"{ZERO_PHASE * 1e9:.0f} ns zero phase of the run")
    final, logic = np.interp([zero_end, ENABLE_TIME + LOGIC_ZERO], time, stored)
    for at, level, name in ((DUTY_UP - EDGE, low, "low"), (DUTY_DOWN - EDGE, high, "high")):
        reading = float(np.interp(at, time, table["duty_hi"]))
        if (reading > corner.vdd / 2) != (name == "high"):
            raise measure.MeasureError(f"duty_hi reads {reading:.3f} V at {level:.3f} % duty, not {name}")
    released = float(np.interp(zero_end, time, table["duty_hi"])) > corner.vdd / 2
    events = [("rise", DUTY_UP), ("fall", DUTY_DOWN)] + ([("fall", zero_end)] if released else [])
    delays = decision_delays(time, table["duty_hi"], corner.vdd, events, DECISION_SPAN)
    print(f"detector from off: offset stored {zero * 1e9:.1f} ns after det_en and det_zero rise, the stored difference "
          f"{(logic - final) * 1e3:+.2f} mV from its settled value at the end of the logic's {LOGIC_ZERO * 1e9:.0f} ns phase; "
          f"duty_hi follows a step from {low:.3f} to {high:.3f} % in {delays[0] * 1e9:.1f} ns, and back in "
          f"{delays[1] * 1e9:.1f} ns" + (f", and falls {delays[2] * 1e9:.1f} ns after the zero phase" if released else ""))
    return zero, max(delays), logic - final


def start_time(time, clock, vdd, enable_time):
    """Time from enable to the first rise of clock after which every period lies near the settled one."""
    rises, _, _ = clock_measure.swings(time, clock, vdd)
    rises = rises[rises > enable_time]
    if rises.size < STEADY_PERIODS + 2:
        raise measure.MeasureError(f"{rises.size} whole clock edges after enable, {STEADY_PERIODS + 2} needed for a steady clock")
    periods = np.diff(rises)
    settled = float(np.median(periods[-STEADY_PERIODS:]))
    away = np.nonzero(np.abs(periods - settled) > START_TOLERANCE * settled)[0]
    first = 0 if away.size == 0 else away[-1] + 1
    if periods.size - first < STEADY_PERIODS:
        raise measure.MeasureError("the clock has not settled by the end of the run")
    return float(rises[first] - enable_time)


def counts_right(clock_rises, feedback_rises, target):
    """Whether each whole feedback period after the first holds target clock edges, over two periods at least."""
    feedback_rises = np.asarray(feedback_rises, dtype=float)[1:]
    if feedback_rises.size < 3:
        return False, []
    counts = [int(count) for count in pump_measure.division_ratios(clock_rises, feedback_rises)]
    return all(count == target for count in counts), counts


def prescaler_limit(corner, folder):
    """Highest clock of PRESCALER_CLOCKS at which the divider counts 16 + S at S = 3, trying the highest first."""
    folder = Path(folder) / "prescaler"
    folder.mkdir(exist_ok=True)
    kit = spicerun.kit_cells(divider.KIT_CELLS, folder)
    level = corner.vdd / 2
    target = 16 + PRESCALER_SWALLOW
    old = f"tran 1p {divider.RUN_TIME:.6g} 0 4p"
    for index, clock in enumerate(sorted(PRESCALER_CLOCKS, reverse=True)):
        deck = divider.ratio_deck(corner, kit, [("top", clock, PRESCALER_SWALLOW)])
        if deck.count(old) != 1:
            raise measure.MeasureError("the divider bench's ratio deck no longer holds its tran line")
        deck = deck.replace(old, f"tran 1p {PRESCALER_CYCLES * target / clock:.6g} 0 4p")
        spicerun.run(deck, f"prescaler_{index}", folder)
        table = measure.read_table(folder / "ratio.txt", ["clk_top", "fb_clk_top", "mc_top"])
        passed, counts = counts_right(measure.crossings(table["time"], table["clk_top"], level, "rise"),
                                      measure.crossings(table["time"], table["fb_clk_top"], level, "rise"), target)
        print(f"prescaler at {clock / 1e9:.2f} GHz, S = {PRESCALER_SWALLOW}: ratios {' '.join(map(str, counts)) or 'none'}")
        if passed:
            return clock
    raise measure.MeasureError(f"the divider does not count {target} at any clock down to {min(PRESCALER_CLOCKS) / 1e9:.2f} GHz")


def block_parameters(corner, folder, kit, band, control):
    """The output path's, detector's, oscillator's and prescaler's parameters of the models, by file key.

    The output path runs at band and control. The detector's timing is read on the seed whose storage
    moves most, with the duty stepped across that seed's threshold.
    """
    folder = Path(folder)
    begin = spicerun.cpu_seconds()
    start, seen, out, gate_delay = start_and_duty(corner, folder, kit, band, control)
    threshold, residual, offset, seed, seed_residual = detector_offsets(corner, folder, kit)
    low, high = decision_levels(seen, threshold + seed_residual)
    circuits = mismatch.subcircuits([corner.netlist, spicerun.ROOT / "spice" / "vco.sp"])
    alters = buffer.alters_for(circuits, seed, buffer.DETECTOR_INSTANCES)
    print(f"detector timing on seed {seed}, stepping between {low:.3f} and {high:.3f} %")
    zero, settle, _ = detector_timing(corner, folder, kit, alters, low, high)
    highest = prescaler_limit(corner, folder)
    print(f"block parameters: {spicerun.cpu_seconds() - begin:.1f} cpu seconds")
    found = {f"duty_pct_{code}": value for code, value in enumerate(seen)}
    found |= {"detector_threshold_pct": threshold, "detector_offset_pct": offset, "detector_residual_pct": residual,
              "detector_zero_ns": zero * 1e9, "detector_settle_ns": settle * 1e9, "gate_delay_ps": gate_delay * 1e12,
              "vco_start_ns": start * 1e9, "prescaler_max_hz": highest}
    return found
