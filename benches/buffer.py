"""Output duty cycle before and after trim, over fixed mismatch seeds."""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import clock_measure, measure, mismatch, oscillator, spicerun  # noqa: E402

TARGET = 4.75e9
CONTROL_RANGE = (0.15, 0.55)
FREQUENCY_CLOSE = 0.002         # corrections stop within this share of TARGET
FREQUENCY_LIMIT = 0.005         # the path must run within this share of TARGET
CORRECTIONS = 2
NEUTRAL = 8
CODES = range(16)
START = 6e-9                    # oscillator start-up ahead of the first code, until its frequency settles
# Once the ramp switches, its gate-drain charge moves the converter's ramp bias, which settles through its
# 100 kOhm and 50 fF low-pass with a time constant of 5 ns and moves the duty by up to 0.8 % from the operating
# point. Every path run holds that resistor at a tenth of its value until FAST_START and then restores it, so
# that the first code is read within 0.05 % of its settled duty.
RAMP_BIAS = "@r.xout.rramp_bias[resistance]"
FAST_START = 3e-9
FAST_SHARE = 0.1
CODE_TIME = 2.75e-9             # about 0.7 ns for a code step to settle ahead of the periods read
MEASURED = 9                    # whole periods read at the end of each code
EDGE = 20e-12
STOP_TOLERANCE = 1e-12          # a pause may come this late, well inside EDGE
PATH_COLUMNS = ["converter_out", "converter_outb", "clk_out", "duty_hi", "current"]
# 50 steps a cycle at 4.75 GHz; at 6 ps the duty seen over 9 periods wandered by 1 % from window to window
PATH_STEP = "4p"
PATH_SAVE = "save converter_out converter_outb clk_out duty_hi i(vpath)"
PATH_WRITE = "wrdata path.txt v(converter_out) v(converter_outb) v(clk_out) v(duty_hi) i(vpath)"
# A run whose time step collapses, at the operating point or at a comparator decision, converges with another
# solver, a shorter largest step or 1 GOhm shunts to ground, which leak 0.7 nA at most from any node.
SOLVER = ("klu ", "")
SHUNT = ("rshunt=1e10", "rshunt=1e9")
PATH_RETRIES = [("the sparse solver", (SOLVER,))]
# The detector holds its comparator's second stage high while det_zero is high, and every run starts in that
# phase. A run whose operating point still fails goes again with an .ic at that level, which gives ngspice the
# state that the circuit holds. No reading depends on the comparator's state at the start.
OPERATING_POINT_FAILED = "operating point could not be simulated"
# ngspice's default gmin stepping takes about 1900 iterations for the path deck's operating point, a fifth of a
# seed's run, and source stepping finds the same point within 10 uV in about 400. Every path run tries source
# stepping first and goes again with gmin stepping when it fails, because a failed source stepping falls through
# to a short transient whose end is not the operating point.
PATH_SOURCE_STEPPING = ("rshunt=1e9\n", f"rshunt=1e9{oscillator.SOURCE_STEPPING}\n")
SOURCE_STEPPING_FAILED = oscillator.SOURCE_STEPPING_FAILED
# The oscillator, the divider copy and the prescaler keep their nominal thresholds. The duty depends on them
# only through the oscillator's swing, which the converter's AC-coupled pair takes differentially, and their
# mismatch belongs to their own benches.
INSTANCES = [("xbias", "bias"), ("xout", "cml_to_cmos"), ("xdetector", "duty_detector"), ("xgate", "clock_gate")]
DETECTOR_INSTANCES = INSTANCES[:1] + INSTANCES[2:3]
# The bias block's offsets move the oscillator by up to 8 %, so each seed's vctrl is predicted from one reading of
# the oscillator bench's deck with the seed's bias and converter offsets, at the preset. The seed's tuning curve is
# taken as the scan's, scaled by that reading. A second reading 50 mV away came 0.4 ns after its vctrl step, while
# the varactor gates still lagged, and gave slopes 8 to 16 % low.
OSCILLATOR_INSTANCES = INSTANCES[:2]
# The path's frequency at its first code lay between 0.73 % below and 0.71 % above the deck's at the same vctrl,
# mostly because the deck is read 2 ns after its start, before the oscillator has settled. The first seed starts
# from this guess, which came within 0.2 % at typical and fast, and its run then gives the share for the others.
LOADING_GUESS = -0.006

# detector run: auto-zero, a ramp of the duty up and down, a hold to the end of the search, and a second ramp
# The operating point is solved with det_zero high, so it is the settled end of the logic's 320 ns auto-zero
# phase, and each run releases det_zero soon after it starts.
ZERO_TIME = 2e-9
RAMP_LOW, RAMP_HIGH = 0.492, 0.518
RAMP_TIME = 45e-9
EARLY = 6e-9
LATE = 640e-9                   # the search's 5 decisions of 32 reference cycles
OFF_TIME = 20e-9
# The truncation check, with chgtol at its default of 1e-14 C, does not see the femtofarad nodes of the comparator's
# output stages. ngspice then takes a whole 20 ps edge in one step of up to 50 ps and finds no next point even at
# 1e-22 s. A charge tolerance of 1e-19 C cuts the steps to about 10 ps at those edges only, so the long steady
# spans keep steps of 50 ps. At fast, 6 of 9 runs still collapse once and go again with the 20 ps step.
DETECTOR_CHARGE_TOLERANCE = 1e-19
# The model bench runs its detector decks through the same list. Its timing run has no charge tolerance, and at
# -40 C only the shorter step cures its collapses, so that step comes first.
DETECTOR_RETRIES = [("a 20 ps step", (("tran 50p ", "tran 20p "),)), ("the sparse solver", (SOLVER,)),
                    ("a 10 ps step", (("tran 50p ", "tran 10p "),)), ("both", (SOLVER, ("tran 50p ", "tran 20p "))),
                    ("1 GOhm shunts", (SHUNT,))]

# confirming run: auto-zero at the chosen code, its decision, then the code above once the averages have settled
# The second phase scales with rscale and cscale, like the averages' time constants. The zero phase lasts until
# the path has settled from its operating point, as the sweeps' readings do, because a decision taken earlier
# follows the settling duty and not the code's own.
CONFIRM_ZERO = START
# Every path run starts in the auto-zero phase, as the logic does, so that the operating point is solved with the
# comparator's second stage held, and releases det_zero at once.
PATH_ZERO = 0.5e-9
CONFIRM_FIRST = CONFIRM_ZERO + 9e-9
CONFIRM_SECOND = 20e-9


def operating_point(corner, folder):
    """Band as the logic's search picks it at vmid, and vctrl for TARGET in that band.

    The search sets the band bits from the top, keeps a bit while the frequency
    is at or below the target, and then takes the nearer of the last code kept
    and the next one.
    """
    middle = corner.vdd / 2
    counted = {}

    def count(band):
        if band not in counted:
            counted[band] = oscillator.frequencies(corner, folder, [(band, middle)], "band_search")[0]
        return counted[band]

    band = 0
    for bit in (8, 4, 2, 1):
        if count(band | bit) <= TARGET:
            band |= bit
    band = min([band] + [band + 1] * (band < 15), key=lambda code: abs(count(code) - TARGET))
    print("band search at vmid (GHz): " + " ".join(f"{code}:{value / 1e9:.3f}" for code, value in sorted(counted.items())))
    # read each end of the scan in a run of its own
    # A reading that follows a step of vctrl in the same run is taken while the varactor gates still lag, and
    # such a scan put the slope above vmid about 10 % below the path's at fast.
    controls = [0.25, 0.45]
    curve = [oscillator.frequencies(corner, folder, [(band, control)], f"control_scan{index}")[0]
             for index, control in enumerate(controls)]
    controls, curve = np.array(controls + [middle]), np.append(curve, counted[band])
    order = np.argsort(controls)
    controls, curve = controls[order], curve[order]
    print(f"band {band} at vctrl {' '.join(f'{value:.3f}' for value in controls)} V (GHz): "
          + " ".join(f"{value / 1e9:.3f}" for value in curve))
    if np.any(np.diff(curve) <= 0) or not curve[0] <= TARGET <= curve[-1]:
        raise measure.MeasureError(f"band {band} does not tune monotonically across {TARGET / 1e9} GHz")
    control = float(np.interp(TARGET, curve, controls))
    print(f"oscillator preset: band {band}, vctrl {control:.4f} V")
    return band, control, controls, curve


def checked_scan(controls, curve):
    """The scan as arrays, once it holds two or more points that rise strictly in vctrl and in frequency."""
    controls = np.asarray(controls, dtype=float)
    curve = np.asarray(curve, dtype=float)
    if controls.ndim != 1 or curve.shape != controls.shape or controls.size < 2:
        raise measure.MeasureError(f"the scan needs two or more points of vctrl and frequency, "
                                   f"got {controls.shape} and {curve.shape}")
    if not (np.all(np.isfinite(controls)) and np.all(np.isfinite(curve))):
        raise measure.MeasureError("the scan holds a value that is not a finite number")
    if np.any(np.diff(controls) <= 0) or np.any(np.diff(curve) <= 0):
        raise measure.MeasureError("the scan must rise strictly in vctrl and in frequency")
    return controls, curve


def scan_frequency(control, controls, curve):
    """Frequency of the scan at control, on its segments, the end segments carried on beyond its ends."""
    controls, curve = checked_scan(controls, curve)
    segment = min(max(int(np.searchsorted(controls, control)) - 1, 0), controls.size - 2)
    slope = (curve[segment + 1] - curve[segment]) / (controls[segment + 1] - controls[segment])
    return float(curve[segment] + slope * (control - controls[segment]))


def scan_control(frequency, controls, curve):
    """vctrl at which the scan gives frequency, the inverse of scan_frequency."""
    controls, curve = checked_scan(controls, curve)
    segment = min(max(int(np.searchsorted(curve, frequency)) - 1, 0), curve.size - 2)
    slope = (curve[segment + 1] - curve[segment]) / (controls[segment + 1] - controls[segment])
    return float(controls[segment] + (frequency - curve[segment]) / slope)


def corrected_control(control, frequency, controls, curve, previous=None):
    """vctrl that moves a run at control and frequency to TARGET, with the slope of the scan around control.

    Outside the scanned controls the slope of the nearest end segment serves. previous, the (vctrl,
    frequency) of the same seed's run before, gives the slope between the two runs instead.
    """
    controls, curve = checked_scan(controls, curve)
    if not (math.isfinite(control) and math.isfinite(frequency)):
        raise measure.MeasureError("the run holds a value that is not a finite number")
    if frequency <= 0 or not CONTROL_RANGE[0] <= control <= CONTROL_RANGE[1]:
        raise measure.MeasureError(f"no run at {frequency:.4g} Hz and vctrl {control:.4g} V")

    # take the slope between the seed's runs, or else of the segment around control
    if previous is not None:
        if not (len(previous) == 2 and all(math.isfinite(value) for value in previous) and previous[0] != control):
            raise measure.MeasureError(f"no slope from the run before at {previous!r}")
        slope = (frequency - previous[1]) / (control - previous[0])
        if not slope > 0:
            raise measure.MeasureError(f"the frequency does not rise with vctrl between {previous[0]:.4f} "
                                       f"and {control:.4f} V")
    else:
        segment = min(max(int(np.searchsorted(controls, control)) - 1, 0), controls.size - 2)
        slope = (curve[segment + 1] - curve[segment]) / (controls[segment + 1] - controls[segment])
    moved = control + (TARGET - frequency) / slope
    if not CONTROL_RANGE[0] <= moved <= CONTROL_RANGE[1]:
        raise measure.MeasureError(f"vctrl {moved:.4f} V for {TARGET / 1e9} GHz lies outside "
                                   f"{CONTROL_RANGE[0]} to {CONTROL_RANGE[1]} V")
    return float(moved)


def next_control(control, frequency, controls, curve, step, previous=None):
    """vctrl for the next run after a run at control and frequency, or None once the run is close to TARGET.

    step counts the corrections made so far, and previous is the (vctrl, frequency) of the run before, if
    any. After the last correction a run outside FREQUENCY_LIMIT raises.
    """
    error = frequency / TARGET - 1
    if abs(error) <= FREQUENCY_CLOSE:
        return None
    if step < CORRECTIONS:
        return corrected_control(control, frequency, controls, curve, previous)
    if not abs(error) <= FREQUENCY_LIMIT:
        raise measure.MeasureError(f"the output path runs {100 * error:+.2f} % from {TARGET / 1e9} GHz "
                                   f"after {CORRECTIONS} corrections")
    return None


def seed_oscillator(corner, folder, kit, band, control, alters, name):
    """vctrl and frequency of the oscillator bench's deck with one seed's offsets, at control."""
    steps = [oscillator.Step(band, control)]
    deck = replaced(oscillator.deck(corner, kit, steps), ((".control\n", "\n".join([".control", *alters, ""])),), name)
    # take the oscillator bench's own routes to an operating point, gmin stepping behind source stepping
    oscillator.transient(deck, name, Path(folder))
    reading, = oscillator.readings(Path(folder) / "scan.txt", steps, corner.vdd / 2)
    if not reading.alive:
        raise measure.MeasureError(f"{name}: the oscillator does not run at vctrl {control}")
    return control, reading.frequency


def probe_frequency(probe, control, controls, curve):
    """The frequency of a seed's oscillator deck at control, from its probe and the scan's curve."""
    at, frequency = probe
    if not (math.isfinite(at) and math.isfinite(frequency) and frequency > 0):
        raise measure.MeasureError(f"no probe reading in {probe!r}")
    return frequency / scan_frequency(at, controls, curve) * scan_frequency(control, controls, curve)


def predicted_control(probe, loading, controls, curve):
    """vctrl at which a seed's path runs at TARGET, from its oscillator probe and the path's loading.

    probe holds the seed's vctrl and oscillator frequency, and loading is the path's frequency over the
    oscillator deck's, less one.
    """
    at, _ = probe
    if not math.isfinite(loading) or abs(loading) > 0.05:
        raise measure.MeasureError(f"the path's loading of {loading!r} is no share of a few percent")
    share = probe_frequency(probe, at, controls, curve) / scan_frequency(at, controls, curve)
    share *= 1 + loading
    if not 0.8 < share < 1.25:
        raise measure.MeasureError(f"the probe {probe!r} lies {100 * (share - 1):+.1f} % from the scan")
    moved = scan_control(TARGET / share, controls, curve)
    if not CONTROL_RANGE[0] <= moved <= CONTROL_RANGE[1]:
        raise measure.MeasureError(f"vctrl {moved:.4f} V for {TARGET / 1e9} GHz lies outside "
                                   f"{CONTROL_RANGE[0]} to {CONTROL_RANGE[1]} V")
    return moved


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def steps(levels, starts, edge=EDGE):
    """Points of a waveform that holds each level from its start."""
    points = [(0.0, levels[0])]
    for level, start in zip(levels[1:], starts[1:]):
        points += [(start - edge, points[-1][1]), (start, level)]
    return points


def detector_ramp(hold):
    """Duty fed to the detector over time, and the windows of each ramp up and down.

    The first ramp follows the auto-zero phase; with hold, a second one comes at the end of the search.
    """
    points = [(0.0, 0.5)]
    windows = []
    for begin in (EARLY, LATE) if hold else (EARLY,):
        points += [(begin, points[-1][1]), (begin + 10e-9, RAMP_LOW), (begin + 10e-9 + RAMP_TIME, RAMP_HIGH),
                   (begin + 10e-9 + 2 * RAMP_TIME, RAMP_LOW)]
        windows.append(((begin + 10e-9, begin + 10e-9 + RAMP_TIME), (begin + 10e-9 + RAMP_TIME, begin + 10e-9 + 2 * RAMP_TIME)))
    return points, windows


def alters_for(circuits, seed, instances=INSTANCES):
    """delvtrand lines for one seed, drawn for each instance on its own.

    Each instance's draw depends only on the seed and its own name, so that a change in one block
    leaves the offsets of the others as they were.
    """
    if seed is None:
        return []
    lines = []
    for instance, name in instances:
        lines += mismatch.alter_lines(mismatch.transistors(circuits, [(instance, name)]), f"{seed}/{instance}")
    return lines


def bias_lines():
    return ["* bias, its pump reference loaded",
            "xbias high icp_ref ivco_ref vbn vmid vdd 0 bias",
            "Ricp vdd icp_ref 20k"]


def static_codes():
    return ["* static levels from kit inverters",
            "xhigh 0 vddb 0 high INVx2_ASAP7_75t_R",
            "xlow 0 vddb vddb low INVx2_ASAP7_75t_R"]


def comparator_hold(vdd):
    """Replacements that start the detector's second stage at the supply, the level it holds during auto-zero."""
    return ((".options method=trap", f"* second stage at its auto-zero level for the operating point\n"
                                     f".ic v(xdetector.second_stage)={vdd:.6g}\n.options method=trap"),)


class SourceSteppingFailed(spicerun.SimulationError):
    """Source stepping found no operating point for a path run."""


def stepped(attempt, name):
    """attempt(replacements) with source stepping for the operating point, again with gmin stepping if that fails.

    Once source stepping has failed, the later retries of the same run go straight to gmin stepping.
    """
    failed = []

    def run(replacements):
        if failed:
            return attempt(tuple(replacements))
        begin = spicerun.cpu_seconds()
        try:
            return attempt(tuple(replacements) + (PATH_SOURCE_STEPPING,))
        except SourceSteppingFailed:
            failed.append(True)
            print(f"note: {name}: source stepping missed the operating point after {spicerun.cpu_seconds() - begin:.1f} "
                  f"cpu seconds; running it again with gmin stepping")
            return attempt(tuple(replacements))
    return run


def with_retries(attempt, name, folder, alternatives, rescue=()):
    """Call attempt(replacements); when the time step collapses, call it again with each alternative in turn.

    When the operating point fails, the same alternative runs once more with rescue added, and rescue stays
    in every later attempt.
    """
    steps = [("", ())] + alternatives
    index, rescued = 0, False
    while True:
        replacements = tuple(steps[index][1]) + (tuple(rescue) if rescued else ())
        begin = spicerun.cpu_seconds()
        try:
            result = attempt(replacements)
            print(f"{name}: {spicerun.cpu_seconds() - begin:.1f} cpu seconds")
            return result
        except spicerun.SimulationError:
            print(f"{name}: failed after {spicerun.cpu_seconds() - begin:.1f} cpu seconds")
            log = Path(folder) / f"{name}.log"
            text = log.read_text() if log.is_file() else ""
            if rescue and not rescued and OPERATING_POINT_FAILED in text:
                rescued = True
                print(f"{name}: no operating point, run again with the comparator held for it")
                continue
            if index == len(alternatives) or "too small" not in text:
                raise
            index += 1
            print(f"{name}: the time step collapsed, run again with {steps[index][0]}")


def replaced(deck, replacements, name):
    """The deck with each (old, new) pair of replacements made; each old text must occur exactly once."""
    for old, new in replacements:
        if deck.count(old) != 1:
            raise measure.MeasureError(f"{name}: the deck holds {old!r} {deck.count(old)} times, not once")
        deck = deck.replace(old, new)
    return deck


def retry(deck, name, folder, alternatives, rescue=()):
    """Run a deck, again with each alternative set of replacements when its time step collapses."""
    return with_retries(lambda replacements: spicerun.run(replaced(deck, replacements, name), name, folder),
                        name, folder, alternatives, rescue)


def detector_lines(corner, kit, title, duty, enable_bar, zero_bar, own_supply=False):
    """Deck lines up to its codes: the detector on the clock averages of the duty points, and its logic drives."""
    vdd = corner.vdd
    supply = "vdd_detector" if own_supply else "vdd"
    lines = [f"* {title}, {corner.name}", spicerun.includes(corner), f'.include "{kit}"', "",
             "* supplies, the blocks' own and the bench's",
             f"vsupply vdd 0 {vdd}", f"vbench vddb 0 {vdd}", "",
             *bias_lines(), "Rivco vdd ivco_ref 5k", "",
             "* clock and complement averages of a rail to rail clock at the programmed duty",
             f"vclock converter_out 0 {pwl([(time, value * vdd) for time, value in duty])}",
             f"vcomplement converter_outb 0 {pwl([(time, (1 - value) * vdd) for time, value in duty])}", ""]
    if own_supply:
        lines += ["* detector on its own supply, and its load", f"vdetector vdd_detector 0 {vdd}"]
    else:
        lines += ["* detector and its load"]
    lines += [f"xdetector converter_out converter_outb det_en det_zero vbn duty_hi {supply} 0 duty_detector",
              "xlogic 0 vddb duty_hi logic_in INVx2_ASAP7_75t_R", "",
              "* det_zero and det_en from the logic, each through a kit inverter",
              f"vzero zero_bar 0 {pwl(zero_bar)}",
              "xzero 0 vddb zero_bar det_zero INVx2_ASAP7_75t_R",
              f"venable enable_bar 0 {pwl(enable_bar)}",
              "xenable 0 vddb enable_bar det_en INVx2_ASAP7_75t_R", "",
              "* wire loads between blocks"]
    return lines + [f"Cw_{net} {net} 0 {{1f*wire_scale*cscale}}"
                    for net in ("det_zero", "det_en", "duty_hi", "vbn", "icp_ref", "ivco_ref", "vmid")]


def detector_deck(corner, kit, alters, hold):
    """The detector on steady clock averages, the duty ramped after the auto-zero phase.

    With hold, det_en falls after the second ramp, so that the run also gives the supply current on and off.
    """
    vdd = corner.vdd
    points, _ = detector_ramp(hold)
    stop = points[-1][0] + (OFF_TIME if hold else 0.0)
    enable = [(0, vdd), (points[-1][0], vdd), (points[-1][0] + EDGE, 0)] if hold else [(0, vdd)]
    lines = detector_lines(corner, kit, "duty detector threshold", points,
                           [(time, vdd - level) for time, level in enable],
                           [(0, 0), (ZERO_TIME, 0), (ZERO_TIME + EDGE, vdd)], own_supply=True)
    lines += ["", *static_codes(), "",
              f".options method=trap klu rshunt=1e10 chgtol={DETECTOR_CHARGE_TOLERANCE:.6g}",
              ".control", *alters,
              "save duty_hi i(vdetector) xdetector.clk_average xdetector.clkb_average",
              f"tran 50p {stop:.6g}",
              "wrdata detector.txt v(duty_hi) i(vdetector) v(xdetector.clk_average) v(xdetector.clkb_average)",
              f'echo "{spicerun.DONE}"', ".endc", ".end", ""]
    return "\n".join(lines)


def detector_threshold(corner, folder, kit, alters, name, hold=False):
    """Duty at which duty_hi rises after the auto-zero phase, and with hold also at the end of the search.

    With hold, the detector's supply current with det_en high and low follows, in uA and nA, and then the
    ratio of each settled average to the clock level that it averages.
    """
    retry(detector_deck(corner, kit, alters, hold), name, folder, DETECTOR_RETRIES, comparator_hold(corner.vdd))
    table = measure.read_table(folder / "detector.txt", ["duty_hi", "current", "clk_average", "clkb_average"])
    points, windows = detector_ramp(hold)
    times = [time for time, _ in points]
    duties = [100 * duty for _, duty in points]
    found = [clock_measure.ramp_threshold(table["time"], table["duty_hi"], corner.vdd, times, duties, up, down)[0]
             for up, down in windows]
    if hold:
        end = points[-1][0]
        found.append(-1e6 * clock_measure.period_mean(table["time"], table["current"], end - RAMP_TIME, end))
        found.append(-1e9 * clock_measure.period_mean(table["time"], table["current"], end + OFF_TIME / 2, end + OFF_TIME))
        steady = float(np.interp(EARLY, table["time"], table["clk_average"])), float(np.interp(EARLY, table["time"], table["clkb_average"]))
        found.append({"clk_average": steady[0] / (0.5 * corner.vdd), "clkb_average": steady[1] / (0.5 * corner.vdd)})
    return found


def full_deck(corner, kit, band, control, codes, starts, zero=PATH_ZERO, initial=None):
    """Oscillator, both converters, detector and open gate, each code of the trim from its start.

    zero is the end of the auto-zero phase, or None for a steady phase that a run can end by alter, and
    initial sets the detector's averages. With one code, the trim comes from steady sources that an
    adaptive run can alter.
    """
    vdd = corner.vdd
    bits = " ".join("high" if (band >> bit) & 1 else "low" for bit in range(4))
    lines = [f"* output path at band {band}, {corner.name}", spicerun.includes(corner, "vco.sp"), f'.include "{kit}"', "",
             "* supplies, the blocks' own and the bench's",
             f"vsupply vdd 0 {vdd}", f"vbench vddb 0 {vdd}", "",
             *bias_lines(), "",
             "* oscillator, with its control voltage through 1 kOhm",
             f"xvco outp outn vctrl {bits} ivco_ref high vdd 0 vco",
             f"vcontrol vctrl_source 0 {control:.6g}", "Rcontrol vctrl_source vctrl 1k", "",
             "* output converter, detector and open gate; the divider copy into its prescaler",
             "* The two converters and the gate have their own supply, for their power.",
             f"vpath vdd_path 0 {vdd}",
             "xout outp outn trim0 trim1 trim2 trim3 vbn converter_out converter_outb vdd_path 0 cml_to_cmos",
             "xdetector converter_out converter_outb high det_zero vbn duty_hi vdd 0 duty_detector",
             "xgate converter_out gate_enable clk_out vdd_path 0 clock_gate",
             "xfeed outp outn low low low high vbn div_clk div_clkb vdd_path 0 cml_to_cmos",
             "xprescaler div_clk low pre_clk vdd 0 prescaler", "",
             "* next stages: the kit's BUFx12f and 1 fF, and a logic input on duty_hi",
             "xload 0 vddb clk_out clk_out_buffered BUFx12f_ASAP7_75t_R",
             "Cload clk_out 0 1f",
             "xlogic 0 vddb duty_hi logic_in INVx2_ASAP7_75t_R", "",
             "* trim code and det_zero from the logic, each through a kit inverter"]
    for bit in range(4):
        levels = [0.0 if (code >> bit) & 1 else vdd for code in codes]
        source = f"dc {levels[0]:.6g}" if len(codes) == 1 else pwl(steps(levels, starts))
        lines += [f"vtrim{bit} trim{bit}_bar 0 {source}",
                  f"xtrim{bit} 0 vddb trim{bit}_bar trim{bit} INVx2_ASAP7_75t_R"]
    zero_source = "dc 0" if zero is None else pwl([(0, 0), (zero, 0), (zero + EDGE, vdd)])
    lines += [f"vzero zero_bar 0 {zero_source}",
              "xzero 0 vddb zero_bar det_zero INVx2_ASAP7_75t_R", "",
              "* clk_en from the logic, low for the operating point and raised at once",
              "* With clk_en high from the start the gate's clock timers leave the operating point without a unique state.",
              f"venable_gate gate_enable_bar 0 pwl(0 {vdd:.6g} 0.1n {vdd:.6g} 0.12n 0)",
              "xgate_enable 0 vddb gate_enable_bar gate_enable INVx2_ASAP7_75t_R", "",
              "* wire loads between blocks"]
    nets = ("outp", "outn", "converter_out", "converter_outb", "clk_out", "div_clk", "div_clkb", "pre_clk", "duty_hi",
            "det_zero", "gate_enable", "trim0", "trim1", "trim2", "trim3", "icp_ref", "ivco_ref", "vbn", "vmid", "vctrl")
    lines += [f"Cw_{net} {net} 0 {{1f*wire_scale*cscale}}" for net in nets]
    lines += ["", *static_codes(), "",
              "* start-up kick",
              "* A differential current pulse starts the pair from its true operating point. Forcing node1 with",
              "* .ic instead leaves the cell's bias to settle over tens of ns, and the duty with it.",
              "ikick outn outp pwl(0 0 20p 0 30p 200u 60p 200u 70p 0)", "",
              "* start the prescaler's dynamic state nodes low,",
              "* without which the operating point does not converge",
              ".ic v(xprescaler.q1_bar)=0 v(xprescaler.q2)=0 v(xprescaler.q3_bar)=0"]
    initial = initial or {node: vdd / 2 for node in ("clk_average", "clkb_average")}
    lines += ["* start the detector's averages near their final values, because the converter's outputs carry",
              "* the averaging filters' current and settle only with them",
              ".ic " + " ".join(f"v(xdetector.{node})={initial[side]:.5g}" for node, side in
                                (("clk_filter", "clk_average"), ("clk_average", "clk_average"),
                                 ("clkb_filter", "clkb_average"), ("clkb_average", "clkb_average")))]
    lines += ["", "* rshunt gives every node a 1 Gohm path to ground, without which the operating point of the whole path",
              "* fails for some seeds and codes",
              ".options method=trap klu rshunt=1e9", ""]
    return "\n".join(lines)


def path_control(alters, stop):
    return [".control", *alters, PATH_SAVE, f"tran {PATH_STEP} {stop:.6g}", PATH_WRITE, f'echo "{spicerun.DONE}"', ".endc"]


def read_codes(folder, vdd, codes, ends, name):
    """Duty at clk_out, duty that the detector sees and averages, and power, for each code up to its end."""
    table = measure.read_table(folder / "path.txt", PATH_COLUMNS)
    time = table["time"]
    converter_rises, converter_falls, _ = clock_measure.swings(time, table["converter_out"], vdd)
    out_rises, out_falls, _ = clock_measure.swings(time, table["clk_out"], vdd)
    if np.count_nonzero(converter_rises > START) < 2:
        raise measure.MeasureError(f"{name}: the oscillator gives no clock after {START * 1e9:.0f} ns")
    period = float(np.median(np.diff(converter_rises[converter_rises > START])))
    found = {}
    for code, end in zip(codes, ends):
        # take each code's own period, since vctrl may have moved since the run began
        recent = converter_rises[(converter_rises > end - CODE_TIME) & (converter_rises <= end)]
        if recent.size < 2:
            raise measure.MeasureError(f"{name}: no clock in the last {CODE_TIME * 1e9:.0f} ns before code {code} ends")
        own = float(np.median(np.diff(recent)))
        window = (end - EDGE - (MEASURED + 0.5) * own, end - EDGE)
        inside = converter_rises[(converter_rises >= window[0]) & (converter_rises <= window[1])]
        if inside.size < MEASURED:
            raise measure.MeasureError(f"{name}: {inside.size} clock periods at code {code}, not {MEASURED}")
        averages = {node: clock_measure.period_mean(time, table[net], inside[0], inside[-1])
                    for node, net in (("clk_average", "converter_out"), ("clkb_average", "converter_outb"))}
        found[code] = {"frequency": (inside.size - 1) / (inside[-1] - inside[0]),
                       "out": clock_measure.window_duty(out_rises, out_falls, *window),
                       "seen": clock_measure.seen_duty(time, table["converter_out"], table["converter_outb"], vdd,
                                                       converter_rises, *window),
                       "converter": clock_measure.window_duty(converter_rises, converter_falls, *window),
                       "power": -vdd * clock_measure.period_mean(time, table["current"], inside[0], inside[-1]),
                       "averages": averages}
    return found, 1 / period


def search(found, threshold):
    """The logic's code for one seed, the codes it tried, and the codes still needed to settle it."""
    return clock_measure.trim_code({code: values["seen"] for code, values in found.items()}, threshold)


def next_code(seen, threshold, reference):
    """The next code to run for a seed, or None once the logic's search is settled.

    seen maps the codes run so far to their seen duty, and reference holds the seen duty of every code of the
    first seed. Each code is predicted from the reference, shifted to agree with the nearest code run, and
    the two codes around the predicted crossing come first.
    """
    _, _, needed = clock_measure.trim_code(seen, threshold)
    if not needed:
        return None
    measured = sorted(seen)

    def predicted(code):
        nearest = min(measured, key=lambda other: (abs(other - code), other))
        return reference[code] + seen[nearest] - reference[nearest]

    crossing = max([code for code in CODES if predicted(code) <= threshold], default=-1)
    for code in (crossing, crossing + 1):
        if code in CODES and code not in seen:
            return code
    return needed[0]


class Session:
    """ngspice in pipe mode on one deck, so that a run can pause, take new trim levels and go on."""

    def __init__(self, deck, name, folder, stop=START + len(CODES) * CODE_TIME):
        self.folder = Path(folder)
        self.name = name
        self.stop = stop
        (self.folder / f"{name}.sp").write_text(deck)
        self.commands = []
        self.output = []
        self.marks = 0
        self.started = False
        print(f"running {name}", flush=True)
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    def send(self, lines):
        """Send commands and wait until ngspice has done them; any error raises."""
        self.marks += 1
        mark = f"{spicerun.DONE} {self.marks}"
        lines = list(lines) + [f'echo "{mark}"']
        self.commands += lines
        self.process.stdin.write("\n".join(lines) + "\n")
        self.process.stdin.flush()
        text = []
        for line in self.process.stdout:
            if line.strip() == mark:
                break
            text.append(line)
        else:
            self.close()
            raise spicerun.SimulationError(f"{self.name}: ngspice ended early; see {self.folder / self.name}.log")
        text = "".join(text)
        self.output.append(text)
        if SOURCE_STEPPING_FAILED in text.lower():
            self.close()
            raise SourceSteppingFailed(f"{self.name}: {SOURCE_STEPPING_FAILED}; see {self.folder / self.name}.log")
        found = spicerun.ERROR.search(text)
        if found:
            self.close()
            raise spicerun.SimulationError(f"{self.name}: ngspice failed ({found.group(0).strip()}); "
                                           f"see {self.folder / self.name}.log")
        return text

    def run_to(self, stop):
        """Go on to stop, from the start or from the last pause, and check that the run got there."""
        if stop > self.stop:
            self.close()
            raise spicerun.SimulationError(f"{self.name}: a run to {stop:.4g} s goes past the end of its analysis")
        run = "resume" if self.started else f"tran {PATH_STEP} {self.stop:.6g}"
        self.started = True

        # pause at the first point from stop on
        # A condition of equality is missed where ngspice lands a hair before its breakpoint at stop, and an
        # earlier condition of this kind would pause the run again at once, so each pause clears the last.
        self.send(["delete all", f"stop when time >= {stop:.6g}", run])
        text = self.send(["print time[length(time)-1]"])
        match = re.search(r"=\s*(\S+)", text)
        reached = float(match.group(1)) if match else float("nan")
        if not -1e-15 < reached - stop <= STOP_TOLERANCE:
            self.close()
            raise spicerun.SimulationError(f"{self.name}: the run stopped at {reached:.4g} s, not at {stop:.4g} s; "
                                           f"see {self.folder / self.name}.log")

    def fast_start(self):
        """Run to FAST_START with the converter's ramp bias resistor at FAST_SHARE of its value, then restore it."""
        text = self.send([f"print {RAMP_BIAS}"])
        match = re.search(r"=\s*(\S+)", text)
        resistance = float(match.group(1)) if match else float("nan")
        if not resistance > 0:
            self.close()
            raise spicerun.SimulationError(f"{self.name}: no value read for {RAMP_BIAS}")
        self.send([f"alter {RAMP_BIAS} = {FAST_SHARE * resistance:.6g}"])
        self.run_to(FAST_START)
        self.send([f"alter {RAMP_BIAS} = {resistance:.6g}"])

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.output.append(self.process.stdout.read())
            self.process.wait()
        (self.folder / f"{self.name}.commands").write_text("\n".join(self.commands) + "\nquit\n")
        (self.folder / f"{self.name}.log").write_text("".join(self.output))


def adaptive_sweep(corner, folder, kit, band, control, alters, name, plan, scan, step, previous, replacements=()):
    """One seed's run, each code chosen by plan from the duty seen at the codes run so far.

    Returns the readings, vctrl, and the vctrl and frequency of the first code. When the first code runs off
    TARGET, the run ends at once and returns no readings and the corrected vctrl, for a run of its own.
    A step of vctrl within the run would move the duty for tens of ns while the varactor gates settle.
    """
    vdd = corner.vdd
    code = plan({})
    deck = replaced(full_deck(corner, kit, band, control, [code], [0.0]) + ".end\n", replacements, name)
    session = Session(deck, name, folder)
    try:
        session.send([*alters, PATH_SAVE])
        session.fast_start()
        codes, found = [code], {}
        while True:
            end = START + len(codes) * CODE_TIME
            session.run_to(end)
            session.send([PATH_WRITE])
            readings, _ = read_codes(folder, vdd, codes[-1:], [end], name)

            # check the frequency on the first code
            # At slow the frequency still rises by 0.1 % between 6 and 9 ns, so it is not read earlier.
            if not found:
                frequency = readings[code]["frequency"]
                measured = (control, frequency)
                moved = next_control(control, frequency, *scan, step, previous)
                print(f"{name}: {frequency / 1e9:.4f} GHz at vctrl {control:.4f} V, "
                      f"{100 * (frequency / TARGET - 1):+.2f} %" + ("" if moved is None else f", run again at {moved:.4f} V"))
                if moved is not None:
                    return None, moved, measured
            found |= readings
            code = plan({trial: values["seen"] for trial, values in found.items()})
            if code is None:
                return found, control, measured
            if code in found or len(codes) == len(CODES):
                raise measure.MeasureError(f"{name}: the search asks for code {code} after codes {codes}")
            codes.append(code)
            session.send([f"alter vtrim{bit} = {0.0 if (code >> bit) & 1 else vdd:.6g}" for bit in range(4)])
    finally:
        session.close()


def every_code(seen):
    """The first seed's plan: every code, upwards from code 0."""
    return next((code for code in CODES if code not in seen), None)


def search_plan(threshold, reference):
    """A seed's plan: the neutral code first, then each code that next_code asks for."""
    def plan(seen):
        return NEUTRAL if not seen else next_code(seen, threshold, reference)
    return plan


def adaptive(corner, folder, kit, band, control, alters, name, plan, scan):
    """adaptive_sweep from control, again from each corrected vctrl; each run goes again with each of
    PATH_RETRIES when its time step collapses. Returns the readings, vctrl and the frequency of the first code."""
    previous = None
    for step in range(CORRECTIONS + 1):
        run = name if step == 0 else f"{name}_retuned{step}"
        found, moved, measured = with_retries(
            stepped(lambda replacements: adaptive_sweep(corner, folder, kit, band, control, alters, run, plan, scan,
                                                        step, previous, replacements), run),
            run, folder, PATH_RETRIES, comparator_hold(corner.vdd))
        if found is not None:
            return found, moved, measured[1]
        previous, control = measured, moved
    raise measure.MeasureError(f"{name}: no readings after {CORRECTIONS} corrections of vctrl")


def confirm(corner, folder, kit, band, control, code, found, threshold, ratios, alters):
    """Detector in the loop: after auto-zero, duty_hi must be low at the chosen code and high at the next.

    det_zero and the code step come by alter, because a later corner of a pwl source keeps the pause at
    FAST_START from taking effect.
    """
    vdd = corner.vdd
    codes = [code] + ([code + 1] if code < 15 else [])
    starts = [0.0, CONFIRM_FIRST][:len(codes)]
    stop = starts[-1] + CONFIRM_SECOND * corner.rscale * corner.cscale if len(codes) > 1 else CONFIRM_FIRST
    initial = {node: ratios[node] * value for node, value in found[code]["averages"].items()}
    deck = full_deck(corner, kit, band, control, [code], [0.0], zero=None, initial=initial) + ".end\n"

    def attempt(replacements):
        session = Session(replaced(deck, replacements, "confirm"), "confirm", folder, stop)
        try:
            session.send([*alters, PATH_SAVE])
            session.fast_start()
            session.run_to(CONFIRM_ZERO)
            session.send([f"alter vzero = {vdd:.6g}"])
            if len(codes) > 1:
                session.run_to(CONFIRM_FIRST)
                session.send([f"alter vtrim{bit} = {0.0 if (codes[1] >> bit) & 1 else vdd:.6g}" for bit in range(4)])
            session.run_to(stop)
            session.send([PATH_WRITE])
        finally:
            session.close()
    with_retries(stepped(attempt, "confirm"), "confirm", folder, PATH_RETRIES, comparator_hold(corner.vdd))
    table = measure.read_table(folder / "path.txt", PATH_COLUMNS)
    errors = 0
    for index, (trial, end) in enumerate(zip(codes, starts[1:] + [stop])):
        level = float(np.interp(end - EDGE, table["time"], table["duty_hi"]))
        expected_high = index == 1
        read_high = level > corner.vdd / 2
        print(f"confirm: code {trial}, duty_hi {level:.3f} V, expected {'high' if expected_high else 'low'} "
              f"from {found[trial]['seen']:.3f} % against {threshold:.3f} %")
        errors += read_high != expected_high
    return errors


def main():
    corner = spicerun.corner_from_environment()
    folder = corner.folder
    kit = spicerun.kit_cells(["INVx2_ASAP7_75t_R", "BUFx12f_ASAP7_75t_R"], folder)
    band, preset, *scan = operating_point(corner, folder)
    print(f"cpu seconds so far: {spicerun.cpu_seconds():.1f}")
    circuits = mismatch.subcircuits([corner.netlist, spicerun.ROOT / "spice" / "vco.sp"])
    count = len(mismatch.transistors(circuits, INSTANCES))
    print(f"{count} transistors get a threshold offset, sigma {1e3 * mismatch.SIGMA_ONE_FIN:.0f} mV/sqrt(nfin)")

    # detector threshold without mismatch, after auto-zero and at the end of the search
    nominal, held, current_on, current_off, ratios = detector_threshold(corner, folder, kit, [], "detector_nominal", hold=True)
    drift = held - nominal
    print(f"detector threshold without mismatch {nominal:.3f} % after auto-zero, {held:.3f} % at the end of the search; "
          f"supply current {current_on:.2f} uA on, {current_off:.1f} nA off")

    # each seed's threshold after auto-zero, moved by the drift over the search
    thresholds, residuals = {}, {}
    for seed in mismatch.SEEDS:
        early, = detector_threshold(corner, folder, kit, alters_for(circuits, seed, DETECTOR_INSTANCES), f"detector_seed{seed}")
        thresholds[seed] = early + drift
        residuals[seed] = early - nominal
        print(f"seed {seed}: detector threshold {early:.3f} % after auto-zero, residual offset {residuals[seed]:+.3f} %")

    print(f"cpu seconds so far: {spicerun.cpu_seconds():.1f}")

    # each seed's oscillator with its offsets, around the preset
    probes = {}
    for seed in mismatch.SEEDS:
        probes[seed] = seed_oscillator(corner, folder, kit, band, preset, alters_for(circuits, seed, OSCILLATOR_INSTANCES),
                                       f"oscillator_seed{seed}")
        print(f"seed {seed}: oscillator {probes[seed][1] / 1e9:.4f} GHz at {probes[seed][0]:.4f} V")
    print(f"cpu seconds so far: {spicerun.cpu_seconds():.1f}")

    # the first seed through every code, from its probe, which then gives the path's loading
    results, controls = {}, {}
    first = mismatch.SEEDS[0]
    start = predicted_control(probes[first], LOADING_GUESS, *scan)
    found, controls[first], checked = adaptive(corner, folder, kit, band, start, alters_for(circuits, first),
                                               f"sweep_seed{first}", every_code, scan)
    frequency = found[NEUTRAL]["frequency"]
    loading = checked / probe_frequency(probes[first], controls[first], *scan) - 1
    print(f"oscillator at {frequency / 1e9:.4f} GHz, the path's loading {100 * loading:+.2f} % on the oscillator deck")
    for code in CODES:
        print(f"seed {first} code {code:2d}: clk_out {found[code]['out']:.3f} %, converter {found[code]['converter']:.3f} %, "
              f"detector sees {found[code]['seen']:.3f} %")
    results[first] = found
    reference = {code: values["seen"] for code, values in found.items()}
    print(f"cpu seconds so far: {spicerun.cpu_seconds():.1f}")
    for seed in mismatch.SEEDS[1:]:
        start = predicted_control(probes[seed], loading, *scan)
        found, controls[seed], _ = adaptive(corner, folder, kit, band, start, alters_for(circuits, seed),
                                            f"sweep_seed{seed}", search_plan(thresholds[seed], reference), scan)
        print(f"seed {seed}: detector sees " + ", ".join(f"{values['seen']:.3f} % at {code}" for code, values in found.items()))
        results[seed] = found
    print(f"cpu seconds so far: {spicerun.cpu_seconds():.1f}")

    # check that every reading ran at the target frequency
    deviations = {(seed, code): 100 * (values["frequency"] / TARGET - 1)
                  for seed, found in results.items() for code, values in found.items()}
    worst = max(deviations, key=lambda key: abs(deviations[key]))
    print(f"output path frequency from {min(deviations.values()):+.3f} to {max(deviations.values()):+.3f} % of the target, "
          f"vctrl from {min(controls.values()):.4f} to {max(controls.values()):.4f} V")
    if abs(deviations[worst]) > 100 * FREQUENCY_LIMIT:
        raise measure.MeasureError(f"seed {worst[0]} code {worst[1]}: the output path runs "
                                   f"{deviations[worst]:+.2f} % from {TARGET / 1e9} GHz")

    # the logic's code for each seed, the detector read after the hold
    trimmed, untrimmed, differences = {}, {}, {}
    for seed, found in results.items():
        code, tried, needed = search(found, thresholds[seed])
        if needed:
            raise measure.MeasureError(f"seed {seed}: codes {needed} were not run")
        trimmed[seed] = found[code]["out"]
        untrimmed[seed] = found[NEUTRAL]["out"]
        differences[seed] = found[code]["out"] - found[code]["seen"]
        print(f"seed {seed}: tried {tried}, code {code}, clk_out {trimmed[seed]:.3f} % (code 8 {untrimmed[seed]:.3f} %), "
              f"detector sees {found[code]['seen']:.3f} % against {thresholds[seed]:.3f} %")

    # confirm with the detector in the loop, on the seed whose two readings lie farthest from its threshold
    def margin(seed):
        code = search(results[seed], thresholds[seed])[0]
        return min(abs(results[seed][other]["seen"] - thresholds[seed]) for other in (code, code + 1) if other in results[seed])
    chosen = max((seed for seed in results if search(results[seed], thresholds[seed])[0] + 1 in results[seed]), key=margin)
    code, _, _ = search(results[chosen], thresholds[chosen])
    print(f"confirming seed {chosen}, whose readings lie at least {margin(chosen):.3f} % from its threshold")
    errors = confirm(corner, folder, kit, band, controls[chosen], code, results[chosen], thresholds[chosen], ratios,
                     alters_for(circuits, chosen))

    steps_pct = np.diff([results[first][code]["out"] for code in CODES])
    worst_trimmed = clock_measure.worst_duty(trimmed)
    worst_untrimmed = clock_measure.worst_duty(untrimmed)
    mean, sigma, low, high = mismatch.seed_spread(trimmed, mismatch.SEEDS)
    print(f"worst trimmed seed {worst_trimmed[0]}, worst untrimmed seed {worst_untrimmed[0]}; trimmed duty over "
          f"{len(trimmed)} seeds {mean:.3f} % mean, {sigma:.3f} % sigma (n - 1)")
    print(f"bench cpu seconds: {spicerun.cpu_seconds():.1f}")
    print(f"duty_trimmed_pct = {worst_trimmed[1]:.4f}")
    print(f"duty_trimmed_mean_pct = {mean:.4f}")
    print(f"duty_trimmed_sigma_pct = {sigma:.4f}")
    print(f"duty_trimmed_low3_pct = {low:.4f}")
    print(f"duty_trimmed_high3_pct = {high:.4f}")
    print(f"duty_untrimmed_pct = {worst_untrimmed[1]:.4f}")
    print(f"detector_residual_pct = {max(residuals.values(), key=abs):.4f}")
    print(f"detector_drift_pct = {drift:.4f}")
    print(f"detector_current_ua = {current_on:.3f}")
    print(f"detector_off_current_na = {current_off:.3f}")
    print(f"path_difference_pct = {max(differences.values(), key=abs):.4f}")
    print(f"trim_step_min_pct = {steps_pct.min():.4f}")
    print(f"trim_step_max_pct = {steps_pct.max():.4f}")
    print(f"confirm_errors = {errors}")
    print(f"vco_frequency_ghz = {frequency / 1e9:.4f}")
    print(f"path_frequency_error_pct = {deviations[worst]:.4f}")
    print(f"output_path_power_uw = {1e6 * results[first][NEUTRAL]['power']:.1f}")


if __name__ == "__main__":
    main()
