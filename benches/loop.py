"""Transistor loop deck"""

import dataclasses
import re
from pathlib import Path

import numpy as np

from benches import measure, spicerun

REFERENCE = 250e6
PHASE_STEP = 200e-12
# A small step ahead of the large one shows the loop near lock, where the PFD's pulses are short. It is held for
# SMALL_CYCLES, by when its response has fallen to about a tenth, and the models take both steps in the same order.
SMALL_STEP = 10e-12
SMALL_CYCLES = 16
RELEASE_ERROR = 20e-12    # phase error at which the loop closes
FREE_RUN = 13e-9          # oscillator start and divider edges before the loop closes
# The feedback period is read from 5 ns on, once the oscillator is within 0.05 % of its later period.
# A window of two periods holds one whole period at any phase of the divider.
FREE_WINDOW = 8e-9
SETTLE_CYCLES = 30        # reference cycles from the loop closing to the step in lock
# The filter zero (R C1 = 68 ns) leaves a slow tail of the closing error, at most an eighth of it from the
# 8th cycle on. From 20 ps, 10 cycles bring it to about 2 ps before the 20 cycles ahead of the step, where
# lock and the spurs are read. Both readings fall as the tail decays.
AFTER_STEP = 32           # reference cycles recorded after the step
CLOSED_LEAST = 250e-9     # the loop stays closed at least this long
KICK = "pwl(0 0 20p 0 30p 200u 60p 200u 70p 0)"
LOCK_CYCLES = 20
KIT_CELLS = ["INVx2_ASAP7_75t_R", "BUFx12f_ASAP7_75t_R"]
RESULT_LINE = re.compile(r"^(release_time|small_step_time|step_time|end_time|free_period) = (\S+)\s*$", re.M)


def top_ports():
    """Port names of the analog top, in order."""
    text = (spicerun.ROOT / "spice" / "okegyratorsynth.sp").read_text()
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(r"^\.subckt\s+okegyratorsynth\s+(.*)$", joined, re.M | re.I)
    if not found:
        raise measure.MeasureError("spice/okegyratorsynth.sp has no .subckt okegyratorsynth line")
    return found.group(1).split()


def static_codes(band, ratio):
    """Level of every static input while the loop runs."""
    swallow = ratio - 16
    if not (0 <= band <= 15 and 0 <= swallow <= 3):
        raise measure.MeasureError(f"band {band} or N = {ratio} is outside the codes of the top")
    codes = {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
    codes |= {f"swallow{bit}": (swallow >> bit) & 1 for bit in range(2)}
    codes |= {"trim0": 0, "trim1": 0, "trim2": 0, "trim3": 1, "enable": 1, "preset": 0, "det_en": 1, "det_zero": 0,
              "clk_en": 1}
    return codes


@dataclasses.dataclass
class Plan:
    """Times of the run; the loop closes, the step falls and the run ends on reference edges found while it runs."""

    free_run: float = FREE_RUN
    settle_cycles: int = SETTLE_CYCLES
    small_cycles: int = SMALL_CYCLES
    after_step: int = AFTER_STEP

    @property
    def settle(self):
        """From the loop closing to the large step."""
        return (self.settle_cycles + self.small_cycles) / REFERENCE

    def end(self, step_time, release_time):
        """End of the run: the recorded cycles after the step, and never less than CLOSED_LEAST closed."""
        return max(step_time + self.after_step / REFERENCE + 2e-9, release_time + CLOSED_LEAST + 1e-9)

    @property
    def stop(self):
        # the release waits up to two feedback periods past the free run
        latest_release = self.free_run + 2 / REFERENCE + RELEASE_ERROR
        return self.end(latest_release + self.settle + 3e-9, latest_release) + 1e-9


def deck(corner, kit, band, ratio, control, plan=None):
    """The analog top on transistors, with band, N and vctrl preset and the PFD held until the loop closes.

    The run stops after the free run, places the reference edge RELEASE_ERROR
    behind a coming feedback edge, releases the PFD and runs on. It stops
    again in lock and delays the reference by SMALL_STEP, and again
    small_cycles later to delay it by PHASE_STEP. It ends once the response
    is recorded and the loop has been closed for CLOSED_LEAST.
    """
    plan = plan or Plan()
    vdd = corner.vdd
    level = vdd / 2
    period = 1 / REFERENCE
    codes = static_codes(band, ratio)
    ports = top_ports()
    expected = set(codes) | {"ref_in", "pfd_en", "clk_out", "pre_clk", "duty_hi", "vdd", "vss"}
    if set(ports) != expected:
        raise measure.MeasureError(f"the top's ports {sorted(set(ports) ^ expected)} do not match the loop deck")
    nets = ["0" if port == "vss" else port for port in ports]
    pulse = f"{vdd} 0 {{}} 20p 20p {0.5 * period - 20e-12:.6g} {period:.6g}"
    lines = [f"* closed loop at {corner.name}, band {band}, N = {ratio}",
             spicerun.includes(corner, "vco.sp", "divider.sp", "okegyratorsynth.sp"), f'.include "{kit}"', "",
             "* supplies, the block's own and the bench's",
             f"vsupply vdd 0 {vdd}", f"vbench vddb 0 {vdd}", "",
             "* the synthesizer", f"xtop {' '.join(nets)} okegyratorsynth", "",
             "* loads: the output buffer, and the logic's counter on pre_clk",
             "xload 0 vddb clk_out clk_out_buffered BUFx12f_ASAP7_75t_R",
             "Cload clk_out 0 1f", "Cload_pre pre_clk 0 1f", "Cload_duty duty_hi 0 1f", "",
             "* reference through a kit inverter, from its complement, moved while the run stops",
             f"vreference reference_in 0 pulse({pulse.format('1n')})",
             "xreference 0 vddb reference_in ref_in INVx2_ASAP7_75t_R", "",
             "* PFD release, set while the run stops",
             f"venable_pfd pfd_en_in 0 pwl(0 {vdd} 1 {vdd})",
             "xpfd_en 0 vddb pfd_en_in pfd_en INVx2_ASAP7_75t_R", "",
             "* static codes from kit inverters",
             "xhigh 0 vddb 0 high INVx2_ASAP7_75t_R",
             "xlow 0 vddb vddb low INVx2_ASAP7_75t_R"]
    lines += [f"Rcode_{name} {'high' if value else 'low'} {name} 10" for name, value in codes.items()]
    lines += ["", "* start near lock: vctrl and the filter's zero node preset",
              f".ic v(xtop.vctrl)={control:.6g} v(xtop.xfilter.zero)={control:.6g}", "",
              "* A current kick across the oscillator's outputs starts the pair from its true operating point.",
              "* An .ic on node1 would leave the cell's bias to settle for tens of nanoseconds.",
              f"ikick xtop.outn xtop.outp {KICK}", "",
              "* guide the operating point of the bias loops, which KLU otherwise loses in some runs",
              ".nodeset v(xtop.xbias.unit)=0.21 v(xtop.xbias.wide)=0.21 v(xtop.xbias.pgate)=0.33 v(xtop.xbias.core_drive)=0.28",
              ".nodeset v(xtop.xbias.tail)=0.47 v(xtop.xbias.drive)=0.3 v(xtop.ivco_ref)=0.38", "",
              "* the divider's state nodes low, without which the operating point does not converge",
              ".ic v(xtop.xdivider.xprescaler.q1_bar)=0 v(xtop.xdivider.xprescaler.q2)=0 v(xtop.xdivider.xprescaler.q3_bar)=0",
              ".ic v(xtop.xdivider.xprogram_counter.a)=0 v(xtop.xdivider.xprogram_counter.b_bar)=0",
              ".ic v(xtop.xdivider.xswallow_counter.first_bar)=0 v(xtop.xdivider.xswallow_counter.second)=0", "",
              "* rshunt gives every node a 10 Gohm path to ground, so the operating point converges at every corner",
              ".options method=trap klu rshunt=1e10",
              ".control",
              "save ref_in xtop.fb_clk xtop.vctrl clk_out i(vsupply)",
              f"stop when time > {plan.free_run:.6g}",
              f"tran 4p {plan.stop:.6g}", "",
              "* feedback period and phase from the free run, and the inverter's delay on the reference",
              f"meas tran fb_last when v(xtop.fb_clk)={level} rise=last",
              f"meas tran fb_first when v(xtop.fb_clk)={level} rise=1 td={plan.free_run - FREE_WINDOW:.6g}",
              f"meas tran ref_last when v(ref_in)={level} rise=last",
              f"let cycles = floor((fb_last - fb_first)/{period:.6g} + 0.5)",
              "let free_period = (fb_last - fb_first)/cycles",
              f"let lag = ref_last - 1n - {period:.6g}*floor((ref_last - 1n)/{period:.6g})", "",
              "* close the loop with the reference RELEASE_ERROR behind the second feedback edge to come",
              f"let release_time = fb_last + 2*free_period + {RELEASE_ERROR:.6g}",
              "let delay = release_time - lag",
              "let enable_time = release_time - 1n",
              "let enable_end = enable_time + 20p",
              f"alter @vreference[pulse] = [ {pulse.format('$&delay')} ]",
              f"alter @venable_pfd[pwl] = [ 0 {vdd} $&enable_time {vdd} $&enable_end 0 1 0 ]", "",
              "* stop again in lock, in the reference's low phase, and delay the reference by SMALL_STEP",
              f"let small_step_time = release_time + {plan.settle_cycles * period:.6g} + 3n",
              "delete all",
              "stop when time > $&small_step_time",
              "resume",
              f"let delay = delay + {SMALL_STEP:.6g}",
              f"alter @vreference[pulse] = [ {pulse.format('$&delay')} ]", "",
              "* stop again after the small step's cycles",
              f"let step_time = small_step_time + {plan.small_cycles * period:.6g}",
              "delete all",
              "stop when time > $&step_time",
              "resume", "",
              "* delay the reference by PHASE_STEP",
              f"let delay = delay + {PHASE_STEP:.6g}",
              f"alter @vreference[pulse] = [ {pulse.format('$&delay')} ]", "",
              "* end once the response is recorded and the loop has been closed long enough",
              f"let end_time = step_time + {plan.after_step * period + 2e-9:.6g}",
              f"let least_end = release_time + {CLOSED_LEAST + 1e-9:.6g}",
              "if end_time < least_end",
              "let end_time = least_end",
              "end",
              "delete all",
              "stop when time > $&end_time",
              "resume", "",
              "echo \"free_period = $&free_period\"",
              "echo \"release_time = $&release_time\"",
              "echo \"small_step_time = $&small_step_time\"",
              "echo \"step_time = $&step_time\"",
              "echo \"end_time = $&end_time\"",
              "wrdata loop.txt v(ref_in) v(xtop.fb_clk) v(xtop.vctrl) i(vsupply) v(clk_out)",
              f'echo "{spicerun.DONE}"',
              ".endc", ".end", ""]
    return "\n".join(lines)


def run(text, folder):
    """Run the loop deck, and once more with the sparse solver where KLU loses the operating point."""
    try:
        return spicerun.run(text, "closed_loop", folder)
    except spicerun.SimulationError:
        log = (Path(folder) / "closed_loop.log").read_text()
        if "operating point could not be simulated" not in log:
            raise
        print("note: closed_loop: no operating point with KLU, running it again with the sparse solver")
        return spicerun.run(text.replace("method=trap klu", "method=trap"), "closed_loop_sparse", folder)


def read_times(log):
    """Free-running feedback period, loop release, step and end times that the run printed."""
    found = dict(RESULT_LINE.findall(log))
    missing = {"free_period", "release_time", "small_step_time", "step_time", "end_time"} - set(found)
    if missing:
        raise measure.MeasureError(f"the loop run did not print {', '.join(sorted(missing))}")
    try:
        return {name: float(value) for name, value in found.items()}
    except ValueError as error:
        raise measure.MeasureError(f"the loop run printed a time that is not a number: {error}") from None


def check_length(times, last):
    """Fail a run whose record ends before its end time or with the loop closed less than CLOSED_LEAST."""
    if last < times["end_time"] - 1e-12:
        raise measure.MeasureError(f"the loop run's record ends at {last * 1e9:.2f} ns, before its end at "
                                   f"{times['end_time'] * 1e9:.2f} ns")
    if last - times["release_time"] < CLOSED_LEAST:
        raise measure.MeasureError(f"the loop was closed for {(last - times['release_time']) * 1e9:.1f} ns, "
                                   f"less than {CLOSED_LEAST * 1e9:.0f} ns")


def step_errors(reference, feedback, step_time, cycles):
    """Reference edge less the nearest feedback edge, for the first cycles reference edges after step_time."""
    reference = np.asarray(reference, dtype=float)
    after = reference[reference > step_time]
    if after.size < cycles:
        raise measure.MeasureError(f"{after.size} reference edges after the step, {cycles} needed")
    return -measure.phase_errors(after[:cycles], feedback)


def small_step_errors(errors, baseline=4):
    """Phase errors from the step on, less the straight line through the baseline edges ahead of it.

    errors holds the baseline edges' errors first. The loop's static phase is
    the line's level. What is left of its closing transient still drifts by up
    to 0.09 ps a cycle there (typical), which over the step's 16 cycles is a
    tenth of a 10 ps step, so the line carries that drift on through the step.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size <= baseline or baseline < 2:
        raise measure.MeasureError(f"{errors.size} phase errors hold no step after {baseline} baseline edges, two at least")
    if not np.all(np.isfinite(errors)):
        raise measure.MeasureError("a phase error is not a finite number")
    slope, level = np.polyfit(np.arange(baseline), errors[:baseline], 1)
    return errors[baseline:] - (level + slope * np.arange(baseline, errors.size))
