"""Band step settling."""

import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure, oscillator, spicerun  # noqa: E402

CODES = (8, 4, 6, 7, 8, 0)   # a search's first trials, then back to 8 for the largest step
FINAL = 10e-9                # last part of each dwell, whose mean is the final frequency
DRIFT = 1 / 8192             # largest move of the final frequency from the part before it
# Each code runs until its final frequency has moved by no more than DRIFT, checked once a pre_clk period
# from its shortest dwell on. The checks keep the phase of pre_clk at each band change that the fixed
# schedule NOMINAL gave, because a step's settling time ends on a pre_clk edge and moves by up to one
# period with that phase. A step's shortest dwell holds the longest settling seen (12 ns, fast, 8 to 0),
# both parts of the final frequency and 4 ns besides. The start has no settling to hold.
# The largest step keeps 80 ns, because after its drift is met the tail still moves its final frequency
# by up to 0.022 %, which moves its settling time by a whole pre_clk period at typical and slow.
NOMINAL = (40e-9, 40e-9, 40e-9, 40e-9, 40e-9, 80e-9)
SHORTEST = (24e-9, 36e-9, 36e-9, 36e-9, 36e-9, 80e-9)
LONGEST = 12                 # windows of FINAL a code may run before its final frequency counts as drifting
LANDING = 5e-12              # latest band change after a dwell's end, where ngspice pauses a step late
TOLERANCE = 1 / 1024         # one count of a 64-cycle window at N = 16
DIVIDE = 4                   # pre_clk is the oscillator over 4 with S = 0
REFERENCE_PERIOD = 4e-9
EDGE = 20e-12                # band bit edges, as from the logic's flip-flops
STEP = "4p"                  # about 50 steps a cycle at 5 GHz
WINDOW_OPEN = re.compile(r"localparam\b[^;]*\bWINDOW_OPEN_CYCLES\s*=\s*(?:\d+'d)?(\d+)")


def window_open_cycles(text):
    """Reference cycles from the band change to the opening of the count window, from the band search's RTL."""
    # drop comments first, so that a commented-out line is not taken for the parameter
    code = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    found = WINDOW_OPEN.findall(code)
    if len(found) != 1:
        raise measure.MeasureError(f"the band search must hold exactly one WINDOW_OPEN_CYCLES localparam, found {len(found)}")
    cycles = int(found[0])
    if cycles <= 0:
        raise measure.MeasureError(f"WINDOW_OPEN_CYCLES must be positive, not {cycles}")
    return cycles


def band_levels(code, vdd):
    """Input level of each band bit's inverter for code."""
    if not 0 <= code <= 15:
        raise measure.MeasureError(f"band code {code} is outside 0 to 15")
    return [0.0 if (code >> bit) & 1 else vdd for bit in range(4)]


def _window_frequency(name, begin, end):
    # mean oscillator frequency over the pre_clk edges from begin to end, as in final_frequency
    return [f"let {name}_edges = rising * (crossing ge {begin}) * (crossing le {end})",
            f"let {name}_count = mean({name}_edges) * length({name}_edges)",
            f"let {name}_first = vecmin(crossing * {name}_edges + 1 - {name}_edges)",
            f"let {name}_last = vecmax(crossing * {name}_edges)"]


def _dwell(index, code, nominal, shortest, longest, step, stop):
    """Control lines that run one code until its final frequency is trusted or its longest dwell has passed."""
    return [f"* code {code}",
            f"let nominal = change + {nominal:.6g}",
            f"let check = change + {shortest:.6g}",
            f"let bound = change + {longest:.6g}",
            "let period = 1n",
            "let aligned = 0",
            "let checks = 0",
            "let steady = 0",
            "while steady eq 0",
            "delete all",
            "stop when time ge $&check",
            "if started eq 0",
            "let started = 1",
            "save pre_clk outp outn",
            f"tran {step} {stop:.6g}",
            "else",
            "resume",
            "end",
            "let checks = checks + 1",
            "",
            "* rising edges of pre_clk, interpolated as in the readings",
            "let before_time = time[0,length(time)-2]",
            "let after_time = time[1,length(time)-1]",
            "let before_clock = v(pre_clk)[0,length(time)-2]",
            "let after_clock = v(pre_clk)[1,length(time)-1]",
            "let rising = (before_clock lt level) * (after_clock ge level)",
            "let crossing = before_time + (level - before_clock) * (after_time - before_time) / (after_clock - before_clock + 1 - rising)",
            "",
            "* drift of the mean frequency over the last window from the window before",
            *_window_frequency("older", "check - 2 * window", "check - window"),
            *_window_frequency("newer", "check - window", "check"),
            "let drift = 1",
            "if (older_count ge 3) * (newer_count ge 3)",
            "let drift = ((newer_count - 1) / (newer_last - newer_first)) / ((older_count - 1) / (older_last - older_first)) - 1",
            "let period = (newer_last - newer_first) / (newer_count - 1)",
            "end",
            "",
            "* step on a trusted frequency, else check again a whole pre_clk period on from the fixed change",
            "let cut = floor((nominal - check) / period + 1e-6)",
            "if abs(nominal - cut * period - check) lt 0.5p",
            "let aligned = 1",
            "end",
            "if aligned * (abs(drift) le limit)",
            "let steady = 1",
            "else",
            "if aligned",
            "let cut = floor((nominal - check) / period - 0.5)",
            "end",
            "let aligned = 1",
            "let following = floor((nominal - cut * period) / 1p + 0.5) * 1p",
            "if following gt bound",
            "let steady = -1",
            "else",
            "let check = following",
            "end",
            "end",
            "end",
            "",
            "* change the band at the pause, which is the dwell's end unless ngspice landed a hair short of it",
            "let paused = time[length(time)-1]",
            "let change = ceil(paused / 1p - 1e-3) * 1p",
            f'echo "dwell {index}: code {code} ends $&check, changes at $&change after $&checks checks, drift $&drift, '
            'steady $&steady, paused at $&paused"',
            "if steady lt 0",
            "let failed = 1",
            "end"]


def control(codes, vdd, nominal=NOMINAL, shortest=SHORTEST, longest=LONGEST, step=STEP):
    """Control section that steps the band code once each code's final frequency is trusted.

    A dwell ends at the first check, from its shortest dwell on, where the mean over its last FINAL
    has moved by no more than DRIFT from the FINAL before. The checks lie a whole number of pre_clk
    periods from the change of the fixed schedule nominal, so that the band changes at the phase of
    pre_clk that it would have had there. The band bits switch where the run paused for the check. A
    code that has not settled after longest windows ends the run, and its dwell line says so.
    """
    if not (len(codes) == len(shortest) == len(nominal) >= 2 and all(2 * FINAL <= least <= longest * FINAL for least in shortest)):
        raise measure.MeasureError("every code needs a nominal and a shortest dwell of two windows at least, within its longest")
    stop = len(codes) * (longest * FINAL + LANDING)
    # delete all clears the saves as well as the stops, so the saves are given just before the run starts
    lines = [".control",
             f"let level = {vdd / 2:.6g}",
             f"let window = {FINAL:.6g}",
             f"let limit = {DRIFT:.9g}",
             "let change = 0",
             "let started = 0",
             "let failed = 0"]
    for index, code in enumerate(codes):
        body = _dwell(index, code, nominal[index], shortest[index], longest * FINAL, step, stop)
        if index == 0:
            lines += body
            continue
        lines += ["", "if failed eq 0"]
        for bit, (before, after) in enumerate(zip(band_levels(codes[index - 1], vdd), band_levels(code, vdd))):
            if before != after:
                lines.append(f"alter @vband{bit}[pulse] = [ {before:.6g} {after:.6g} $&change {EDGE:.6g} {EDGE:.6g} 1 2 ]")
        # An altered source sets no breakpoints of its own, so a pause marks the end of the edge as the
        # fixed schedule's PWL corner did, and the time points after the change follow the same pattern.
        lines += [f"let edge_end = change + {EDGE:.6g}", "delete all", "stop when time ge $&edge_end", "resume",
                  *body, "end"]
    lines += ["", "wrdata steps.txt v(pre_clk) v(outp)-v(outn)", f'echo "{spicerun.DONE}"', ".endc"]
    return lines


DWELL_LINE = re.compile(r"^dwell (\d+): code (\d+) ends (\S+), changes at (\S+) after (\S+) checks, drift (\S+), steady (\S+), "
                        r"paused at (\S+)\s*$", re.M)


def read_dwells(log, codes=CODES, shortest=SHORTEST, longest=LONGEST):
    """End of each code's dwell and the band change after it, from the run's log.

    A code whose final frequency still drifted after longest windows raises, and so does a log
    that lacks a dwell or gives one out of order or out of its bounds.
    """
    found = DWELL_LINE.findall(log)
    if not found:
        raise measure.MeasureError("the run printed no dwell")
    ends, changes, start = [], [], 0.0
    for line, (index, code, *values) in enumerate(found):
        if int(index) != line or line >= len(codes) or int(code) != codes[line]:
            raise measure.MeasureError(f"dwell line {line} is for code {code} at place {index}, not for code "
                                       f"{codes[line] if line < len(codes) else 'none'}")
        try:
            end, change, checks, drift, steady, paused = (float(value) for value in values)
        except ValueError:
            raise measure.MeasureError(f"the dwell line of code {code} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in (end, change, checks, drift, steady, paused)):
            raise measure.MeasureError(f"the dwell line of code {code} holds a value that is not finite")
        if steady < 0:
            raise measure.MeasureError(f"code {code} still drifts by {100 * drift:+.4f} % after {longest} windows of "
                                       f"{FINAL * 1e9:.0f} ns ({checks:.0f} checks)")
        if steady != 1 or abs(drift) > DRIFT:
            raise measure.MeasureError(f"the dwell of code {code} ended with drift {drift!r} and steady {steady!r}")
        if not shortest[line] - 1e-12 <= end - start <= longest * FINAL + 1e-12:
            raise measure.MeasureError(f"code {code} ran {(end - start) * 1e9:.3f} ns, outside {shortest[line] * 1e9:.0f} to "
                                       f"{longest * FINAL * 1e9:.0f} ns")
        if not end <= paused <= change <= end + LANDING:
            raise measure.MeasureError(f"code {code} ends at {end * 1e9:.4f} ns, the run paused at {paused * 1e9:.4f} ns and "
                                       f"the band changes at {change * 1e9:.4f} ns")
        ends.append(end)
        changes.append(change)
        start = change
    if len(ends) != len(codes):
        raise measure.MeasureError(f"the run printed {len(ends)} dwells for {len(codes)} codes")
    return ends, changes[:-1]


def _edges(rises):
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or not np.all(np.isfinite(rises)):
        raise measure.MeasureError("edge times must be a 1-D array of finite numbers")
    if np.any(np.diff(rises) <= 0):
        raise measure.MeasureError("edge times must rise strictly")
    return rises


def periods(rises, divide=DIVIDE):
    """Start, end and oscillator frequency of each pre_clk period between successive rising edges."""
    rises = _edges(rises)
    if rises.size < 2:
        raise measure.MeasureError("periods need two rising edges at least")
    return rises[:-1], rises[1:], divide / np.diff(rises)


def final_frequency(rises, begin, end, divide=DIVIDE):
    """Mean oscillator frequency over the whole pre_clk periods from begin to end."""
    rises = _edges(rises)
    inside = rises[(rises >= begin) & (rises <= end)]
    if inside.size < 3:
        raise measure.MeasureError(f"fewer than three pre_clk edges between {begin * 1e9:.2f} and {end * 1e9:.2f} ns")
    return divide * (inside.size - 1) / (inside[-1] - inside[0])


def final_and_drift(rises, end, part=FINAL, divide=DIVIDE):
    """Mean frequency over the last part before end, and its move from the part before that, as a share."""
    final = final_frequency(rises, end - part, end, divide)
    return final, final / final_frequency(rises, end - 2 * part, end - part, divide) - 1


def settle_time(rises, change, end, final, tolerance=TOLERANCE, divide=DIVIDE):
    """Time from change until every later pre_clk period up to end lies within tolerance of final.

    Each period is judged on its own. The time is the end of the last period outside the band,
    or the end of the first period after the change when none is. A period that still lies
    outside in the last third of the span raises, because the span then cannot show that the
    frequency stays inside.
    """
    if not (math.isfinite(final) and final > 0 and tolerance > 0 and change < end):
        raise measure.MeasureError("settling needs a positive final frequency and tolerance and a span after the change")
    starts, ends, frequencies = periods(rises, divide)
    after = (ends > change) & (ends <= end)
    if np.count_nonzero(after) < 3:
        raise measure.MeasureError(f"fewer than three pre_clk periods after the change at {change * 1e9:.2f} ns")
    ends, frequencies = ends[after], frequencies[after]
    outside = np.nonzero(np.abs(frequencies / final - 1) > tolerance)[0]
    last = ends[outside[-1]] if outside.size else ends[0]
    if last > end - (end - change) / 3:
        raise measure.MeasureError(f"the frequency still leaves the band at {last * 1e9:.2f} ns, too near the end of the "
                                   f"span at {end * 1e9:.2f} ns")
    return last - change


def overshoot(rises, change, end, before, final, tolerance=TOLERANCE, divide=DIVIDE):
    """Largest excursion past final away from the frequency before the change, as a share of final; 0 when none."""
    _, ends, frequencies = periods(rises, divide)
    after = (ends > change) & (ends <= end)
    direction = math.copysign(1.0, final - before)
    beyond = direction * (frequencies[after] / final - 1)
    return float(max(0.0, beyond.max()))


def _exponential(elapsed, deviation, tau):
    return deviation * np.exp(-elapsed / tau)


def fit_settling(rises, change, end, final, divide=DIVIDE):
    """Time constant and initial deviation of an exponential fitted to the frequency after a change.

    Each period's frequency is placed at its middle. Returns (tau, deviation), the deviation
    as a share of final, negative when the frequency starts below it, and the rms residual.
    """
    starts, ends, frequencies = periods(rises, divide)
    after = (starts >= change) & (ends <= end)
    if np.count_nonzero(after) < 5:
        raise measure.MeasureError("a settling fit needs five whole periods after the change")
    # fit in nanoseconds, which keeps both parameters near one
    elapsed = ((starts[after] + ends[after]) / 2 - change) * 1e9
    relative = frequencies[after] / final - 1
    first = relative[0]
    third = np.nonzero(np.abs(relative) < abs(first) / 3)[0]
    guess = min(max(elapsed[third[0]] if third.size else (end - change) * 1e9 / 3, 0.01), 100.0)
    try:
        with np.errstate(over="ignore", invalid="ignore"):
            (deviation, tau), _ = curve_fit(_exponential, elapsed, relative, p0=(first, guess),
                                            bounds=([-1.0, 1e-3], [1.0, 1e3]), max_nfev=5000)
    except (RuntimeError, ValueError) as error:
        raise measure.MeasureError(f"the settling fit failed: {error}") from None
    residual = float(np.sqrt(np.mean((relative - _exponential(elapsed, deviation, tau)) ** 2)))
    tau *= 1e-9
    if not (math.isfinite(tau) and tau > 0 and math.isfinite(deviation)):
        raise measure.MeasureError(f"the settling fit gave tau {tau!r} and deviation {deviation!r}")
    return float(tau), float(deviation), residual


def worst(settles):
    """Index and value of the longest settling time."""
    values = np.asarray(settles, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise measure.MeasureError("settling times must be finite and not negative")
    index = int(np.argmax(values))
    return index, float(values[index])


def settle_margin(cycles, settle, reference_period=REFERENCE_PERIOD):
    """The logic's wait over the settling time, less one, in percent."""
    if not (cycles > 0 and settle > 0 and math.isfinite(settle)):
        raise measure.MeasureError(f"the margin needs a positive wait and settling time, not {cycles!r} and {settle!r}")
    return 100 * (cycles * reference_period / settle - 1)


def deck(corner, kit, codes=CODES, nominal=NOMINAL, shortest=SHORTEST, longest=LONGEST, step=STEP):
    """Oscillator, both converters, the output buffer and the prescaler at vmid, with the band code stepped by control."""
    vdd = corner.vdd
    lines = [*oscillator._core(corner, kit, f"* band steps, {corner.name}", vdd), *oscillator.next_stages()]
    for bit, level in enumerate(band_levels(codes[0], vdd)):
        lines += [f"vband{bit} band{bit}_in 0 pulse({level:.6g} {level:.6g} 1 {EDGE:.6g} {EDGE:.6g} 1 2)",
                  f"xband{bit} 0 vddb band{bit}_in band{bit} INVx2_ASAP7_75t_R"]
    lines += ["", "* control voltage at vmid",
              f"vcontrol vctrl_source 0 {vdd / 2:.6g}",
              "Rcontrol vctrl_source vctrl 1k", "",
              "* one start-up kick, and none at the band changes, as in the circuit",
              "ikick outn outp pwl(0 0 20p 0 30p 200u 60p 200u 70p 0)", "",
              "* start the prescaler's dynamic state nodes low, without which the operating point does not converge",
              ".ic v(xprescaler.q1_bar)=0 v(xprescaler.q2)=0 v(xprescaler.q3_bar)=0", "",
              "* guide the operating point of the bias loops, which KLU otherwise loses in some runs",
              ".nodeset v(xbias.unit)=0.21 v(xbias.wide)=0.21 v(xbias.pgate)=0.33 v(xbias.core_drive)=0.28",
              ".nodeset v(xbias.tail)=0.47 v(xbias.drive)=0.3 v(ivco_ref)=0.38", "",
              f".options method=trap klu rshunt=1e10{oscillator.SOURCE_STEPPING}",
              *control(codes, vdd, nominal, shortest, longest, step), ".end", ""]
    return "\n".join(lines)


def main():
    corner = spicerun.corner_from_environment()
    folder = corner.folder
    cycles = window_open_cycles((spicerun.ROOT / "rtl" / "band_search.sv").read_text())
    print(f"band search opens its count window {cycles} reference cycles after a band change")

    # run one transient through every code
    kit = spicerun.kit_cells(["INVx2_ASAP7_75t_R", "BUFx12f_ASAP7_75t_R"], folder)
    log = oscillator.transient(deck(corner, kit), "band_step", folder)
    ends, changes = read_dwells(log)
    stop = ends[-1]
    print("dwells " + ", ".join(f"code {code} {(end - start) * 1e9:.2f} ns" for code, start, end in zip(CODES, [0.0, *changes], ends)) +
          f", {stop * 1e9:.2f} ns in all")
    table = measure.read_table(folder / "steps.txt", ["pre_clk", "difference"])
    rises = measure.crossings(table["time"], table["pre_clk"], corner.vdd / 2, "rise")

    # read each code's final frequency at the end of its dwell
    finals = []
    for code, end in zip(CODES, ends):
        final, drift = final_and_drift(rises, end)
        print(f"code {code}: {final / 1e9:.5f} GHz over the last {FINAL * 1e9:.0f} ns of its dwell, {100 * drift:+.4f} % from "
              f"the {FINAL * 1e9:.0f} ns before")
        if abs(drift) > DRIFT:
            raise measure.MeasureError(f"code {code} still drifts at the end of its dwell, by more than {100 * DRIFT:.4f} %")
        finals.append(final)
    repeat = CODES.index(CODES[0], 1)
    print(f"code {CODES[0]} after the start and after the step back to it differ by {100 * (finals[0] / finals[repeat] - 1):+.4f} %")

    # judge each step's settling period by period
    settles = []
    for index, change in enumerate(changes):
        before, final, end = finals[index], finals[index + 1], ends[index + 1]
        settle = settle_time(rises, change, end, final)
        tau, deviation, residual = fit_settling(rises, change, end, final)
        beyond = overshoot(rises, change, end, before, final)
        settles.append(settle)
        print(f"step {CODES[index]} to {CODES[index + 1]}: {before / 1e9:.5f} to {final / 1e9:.5f} GHz, settles in {settle * 1e9:.2f} ns; "
              f"fitted {tau * 1e9:.2f} ns from {100 * deviation:+.3f} % (rms residual {100 * residual:.4f} %); "
              f"largest excursion past the final frequency {100 * beyond:.3f} %")

    # fit the largest step for the model
    tau, deviation, _ = fit_settling(rises, changes[-1], stop, finals[-1])
    print(f"the fitted exponential of step {CODES[-2]} to {CODES[-1]} comes within {100 * TOLERANCE:.4f} % after "
          f"{tau * math.log(abs(deviation) / TOLERANCE) * 1e9:.2f} ns")
    index, longest = worst(settles)
    print(f"longest settling after the step {CODES[index]} to {CODES[index + 1]}")

    # print the figures
    print(f"bench cpu seconds: {spicerun.cpu_seconds():.1f}")
    print(f"final_start_ghz = {finals[0] / 1e9:.5f}")
    for index, settle in enumerate(settles):
        step = f"{CODES[index]}_to_{CODES[index + 1]}"
        print(f"final_{step}_ghz = {finals[index + 1] / 1e9:.5f}")
        print(f"settle_{step}_ns = {settle * 1e9:.3f}")
    print(f"settle_ns = {longest * 1e9:.3f}")
    print(f"vco_settle_ns = {tau * 1e9:.3f}")
    print(f"vco_settle_pct = {100 * deviation:.4f}")
    print(f"settle_margin_pct = {settle_margin(cycles, longest):.2f}")


if __name__ == "__main__":
    main()
