#!/usr/bin/env python3
"""Logic bench: every case around the typical block models, and the reset test."""

import argparse
import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import logic_sim  # noqa: E402
from benches.spicerun import cpu_seconds  # noqa: E402

ROOT = logic_sim.ROOT
TYPICAL = ROOT / "tests" / "cases" / "model_typical.txt"
FITTED = {corner: ROOT / "tests" / "cases" / f"model_fitted_{corner}.txt" for corner in ("typical", "slow", "fast")}
RESET_TEST = ROOT / "tb" / "reset_test.sv"
UNKNOWN_LINE = re.compile(r"^unknown_outputs (\d+)$", re.M)
BAND_SEARCH = ROOT / "rtl" / "band_search.sv"
WINDOW_OPEN = re.compile(r"localparam\b[^;]*\bWINDOW_OPEN_CYCLES\s*=\s*(?:\d+'d)?(\d+)")


@dataclasses.dataclass
class Case:
    name: str
    scenario: str
    nsel: int
    vary: object = None
    plusargs: dict = dataclasses.field(default_factory=dict)
    # the typed-in typical set, or the model bench's fit at a corner
    params: str = "typed"


# parameter variations

def vmid_index(params):
    """Index of vmid on the vctrl grid."""
    grid = [params[f"vctrl_{index}"] for index in range(int(params["vctrl_points"]))]
    for index, level in enumerate(grid):
        if abs(level - params["vmid"]) < 1e-9:
            return index
    raise logic_sim.LogicSimError("vmid is not a point of the vctrl grid")


def scale_bands(params, factor, gain=1.0):
    """Every band's frequency times factor, and its gain around vmid times gain."""
    varied = dict(params)
    centre = vmid_index(params)
    for band in range(16):
        middle = params[f"vco_hz_{band}_{centre}"]
        for index in range(int(params["vctrl_points"])):
            own = params[f"vco_hz_{band}_{index}"]
            varied[f"vco_hz_{band}_{index}"] = factor * middle * (1 + gain * (own / middle - 1))
    return varied


def band_at_vmid(params, band):
    return params[f"vco_hz_{band}_{vmid_index(params)}"]


def code_zero(params):
    """Bands moved up so that N = 16 ends on code 0, 0.4 % above the target."""
    return scale_bands(params, 4.0e9 * 1.004 / band_at_vmid(params, 0))


def code_one(params):
    """Bands moved up so that N = 16 ends on code 1, 1.5 % above the target, with code 0 below it."""
    return scale_bands(params, 4.0e9 * 1.015 / band_at_vmid(params, 1))


def band_gap(params):
    """Narrow bands, with the N = 18 target two counts below the band above it."""
    narrow = scale_bands(params, 1.0, gain=0.5)
    target = 4.5e9
    above = next(band for band in range(16) if band_at_vmid(narrow, band) > target)
    return scale_bands(narrow, (288 + 2) / 64e-9 / band_at_vmid(narrow, above))


def settle_tie(params):
    """Bands 10 and 11 at exactly 280 and 295 counts of the N = 18 target's 288, so that 11 is nearer by one count.

    Whole counts make a settled window's count independent of its phase. A window opened 8 ns after a band
    change counts about 0.1 edge more, which adds one edge only when an edge lies near the window's end;
    an oscillator start of 20.3 ns puts one there for band 11.
    """
    varied = dict(params, vco_start_ns=20.3)
    for band, count in ((10, 280), (11, 295)):
        factor = count / 64e-9 / band_at_vmid(params, band)
        for index in range(int(params["vctrl_points"])):
            varied[f"vco_hz_{band}_{index}"] = factor * params[f"vco_hz_{band}_{index}"]
    return varied


def dead_oscillator(params):
    """No band oscillates anywhere."""
    return {name: 0.0 if name.startswith("vco_hz_") else value for name, value in params.items()}


def duty_code15_at_50(params):
    """Converter duty moved so that code 15 gives exactly 50.0 %."""
    return shift_duty(50.0 - params["duty_pct_15"])(params)


def shift_duty(offset):
    def vary(params):
        varied = dict(params)
        for code in range(16):
            varied[f"duty_pct_{code}"] = params[f"duty_pct_{code}"] + offset
        return varied
    return vary


CASES = [
    Case("lock_n16", "lock", 0),
    Case("lock_n17", "lock", 1),
    Case("lock_n18", "lock", 2),
    Case("lock_n19", "lock", 3),
    Case("reference_high", "out_of_range", 3, plusargs={"ref_ns": 3.3333, "expect_error": 0}),
    Case("reference_low", "out_of_range", 0, plusargs={"ref_ns": 6.25, "expect_error": 1}),
    Case("no_oscillation", "out_of_range", 0, vary=dead_oscillator, plusargs={"expect_error": 5}),
    Case("search_code_zero", "lock", 0, vary=code_zero),
    Case("search_code_one", "lock", 0, vary=code_one, plusargs={"expect_band": 1}),
    Case("band_gap", "lock", 2, vary=band_gap),
    Case("settle_tie", "lock", 2, vary=settle_tie, plusargs={"expect_band": 11}),
    Case("pclk_from_reference", "lock", 1, plusargs={"pclk_divide": 2}),
    Case("stop_with_pclk", "ref_stop", 1, plusargs={"pclk_divide": 4}),
    Case("stop_own_pclk", "ref_stop", 1),
    Case("lost_lock", "lost_lock", 1),
    Case("new_divide", "new_divide", 0),
    Case("two_errors", "two_errors", 2),
    Case("duty_above_range", "duty_range", 0, vary=shift_duty(12.0), plusargs={"expect_trim": 0}),
    Case("duty_below_range", "duty_range", 0, vary=shift_duty(-10.0), plusargs={"expect_trim": 15}),
    Case("duty_code15_at_50", "duty_range", 0, vary=duty_code15_at_50, plusargs={"expect_trim": 15, "expect_duty": 50.0}),
    Case("frequency_error", "slow_drift", 0),
    Case("registers", "registers", 1),
    Case("override_stop", "override_stop", 1),
    Case("write_search_trial", "write_in_search", 0, plusargs={"write": "search", "during": "trial"}),
    Case("write_search_verify", "write_in_search", 0, plusargs={"write": "search", "during": "verify"}),
    Case("write_band_trial", "write_in_search", 0, plusargs={"write": "band", "during": "trial"}),
    Case("write_band_verify", "write_in_search", 0, plusargs={"write": "band", "during": "verify"}),
    Case("write_trim_trial", "write_in_search", 0, plusargs={"write": "trim", "during": "trial"}),
    Case("write_trim_verify", "write_in_search", 0, plusargs={"write": "trim", "during": "verify"}),
    Case("stop_in_verify", "stop_in_verify", 2, plusargs={"stop_before": 3}),
    Case("stop_verify_end", "stop_in_verify", 2, plusargs={"stop_before": 1}),
    Case("glitch_in_verify", "stop_in_verify", 2, plusargs={"stop_before": 3, "stop_ns": 20}),
    Case("short_stop_in_verify", "stop_in_verify", 0, plusargs={"stop_before": 10, "stop_ns": 12}),
    Case("reset_in_lock", "reset_in_lock", 2),
    Case("reset_while_stopped", "reset_while_stopped", 3),
    Case("stop_in_acquire", "stop_anywhere", 1, plusargs={"stop_state": 3, "stop_at": 100, "stop_ns": 500}),
    Case("glitch_in_lock", "stop_anywhere", 1, plusargs={"stop_state": 4, "stop_at": 300, "stop_ns": 20}),
    Case("enable_toggle", "write_anywhere", 1, plusargs={"write_state": 2, "write_at": 700, "data": "8006",
                                                         "restore_after": 200}),
]

# with the models fitted at each corner: a start with the filter at ground, and a stopped reference in lock at N = 18
CASES += [Case(f"power_up_n{16 + nsel}_{corner}", "lock", nsel, params=corner, plusargs={"vctrl_start": 0.0})
          for corner in FITTED for nsel in (0, 3)]
CASES += [Case(f"stop_{length}_{corner}", "stop_anywhere", 2, params=corner,
               plusargs={"stop_state": 4, "stop_at": 300, "stop_ns": stop_ns})
          for corner in FITTED for length, stop_ns in (("300ns", 300), ("2us", 2000))]


def window_open_cycles(path=BAND_SEARCH):
    """WINDOW_OPEN_CYCLES as the band search's source gives it; a source without exactly one raises."""
    found = WINDOW_OPEN.findall(Path(path).read_text())
    if len(found) != 1:
        raise logic_sim.LogicSimError(f"{path} gives WINDOW_OPEN_CYCLES {len(found)} times, not once")
    return int(found[0])


def run_case(case, params, folder):
    """Failed checks of one case; a case that cannot run counts as one failure."""
    try:
        varied = case.vary(params) if case.vary else params
        run = logic_sim.simulate(folder, case.name, varied, case.scenario, nsel=case.nsel,
                                 window_open_cycles=window_open_cycles(), **case.plusargs)
        if case.scenario == "lock" and not run.failed:
            print(f"  locked at {logic_sim.lock_time_us(run.traces):.3f} us, gate open at "
                  f"{logic_sim.gate_open_us(run.traces):.3f} us from the reset release")
    except logic_sim.LogicSimError as error:
        print(f"case {case.name}: could not run: {error}", flush=True)
        return 1
    for name, _, detail in run.failed:
        print(f"  failed {name}: {detail}")
    for line in run.model_errors:
        print(f"  model assertion: {line}")
    if not run.finished:
        print(f"  the bench stopped before its end; see {run.log}")
    if not run.checks:
        print(f"  no check ran; see {run.log}")
        return run.failures + 1
    verdict = "pass" if run.failures == 0 else f"{run.failures} failures"
    print(f"case {case.name}: {verdict} ({len(run.checks)} checks)", flush=True)
    return run.failures


def reset_test(folder):
    """Unknown output bits in and after reset, from Icarus."""
    program = Path(folder).resolve() / "reset_test.vvp"
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    print("running the reset test", flush=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, rtl), str(RESET_TEST)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise logic_sim.LogicSimError(f"iverilog failed on the reset test:\n{done.stdout}{done.stderr}")
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    (Path(folder) / "reset_test.log").write_text(done.stdout + done.stderr)
    print(done.stdout.strip())
    found = UNKNOWN_LINE.findall(done.stdout)
    if done.returncode != 0 or len(found) != 1:
        raise logic_sim.LogicSimError("the reset test printed no count of unknown outputs")
    return int(found[0])


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    parser.add_argument("--case", action="append", help="run only these cases")
    options = parser.parse_args(arguments)
    folder = Path(options.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    chosen = [case for case in CASES if not options.case or case.name in options.case]
    if not chosen:
        print(f"no case named {options.case}")
        return 1

    failures = 0
    sets = {"typed": TYPICAL} | FITTED
    for name in dict.fromkeys(case.params for case in chosen):
        try:
            params = logic_sim.read_params(sets[name])
        except logic_sim.LogicSimError as error:
            cases = [case for case in chosen if case.params == name]
            print(f"cases {', '.join(case.name for case in cases)}: could not run: {error}", flush=True)
            failures += len(cases)
            continue
        failures += sum(run_case(case, params, folder) for case in chosen if case.params == name)
    unknown = reset_test(folder)

    print(f"cases = {len(chosen)}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"bench cpu seconds: {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
