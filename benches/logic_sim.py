"""Control logic around the block models, simulated in Icarus."""

import argparse
import dataclasses
import hashlib
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL_FILES = ["model_params.sv", "vco_model.sv", "divider_model.sv", "pfd_model.sv", "charge_pump_model.sv",
               "loop_filter_model.sv", "buffer_model.sv", "clock_gate_model.sv"]
BENCH = ROOT / "tb" / "logic_bench.sv"
STEP_CYCLES = 30

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PARAMETER_LINE = re.compile(rf"^\s*(\w+)\s+({NUMBER})\s*$")
CHECK_LINE = re.compile(r"^check (\S+) (pass|FAIL)\s*(.*)$")
TRACE_LINE = re.compile(rf"^trace ({NUMBER}) (\w+) (\S+)$")
SAMPLE_LINE = re.compile(rf"^sample ({NUMBER}) ({NUMBER}) ({NUMBER})$")
EDGE_LINE = re.compile(rf"^edge (ref|fb) ({NUMBER})$")


class LogicSimError(RuntimeError):
    """The simulation could not be built or run, or its output is not what the bench prints."""


@dataclasses.dataclass
class Run:
    checks: list
    failed: list
    traces: list
    samples: list
    edges: dict
    model_errors: list
    finished: bool
    log: Path

    @property
    def failures(self):
        """Failed checks, model assertions, and one more when the bench did not reach its end."""
        return len(self.failed) + len(self.model_errors) + (0 if self.finished else 1)


def sources():
    """Every source file of the simulation, the parameter package first."""
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise LogicSimError(f"no RTL in {ROOT / 'rtl'}")
    return [ROOT / "model" / name for name in MODEL_FILES] + rtl + [BENCH]


# parameter files

def read_params(path):
    """A parameter file as a dict; a line that is not 'name value' or a comment raises."""
    path = Path(path)
    if not path.is_file():
        raise LogicSimError(f"parameter file {path} is missing")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = PARAMETER_LINE.match(line)
        if not match:
            raise LogicSimError(f"{path} line {number} is not 'name value': {line!r}")
        name, value = match.group(1), float(match.group(2))
        if name in params:
            raise LogicSimError(f"{path} line {number} repeats {name}")
        params[name] = value
    return params


def write_params(params, path):
    """Write a dict of parameters, one 'name value' a line."""
    lines = []
    for name, value in params.items():
        if not re.fullmatch(r"\w+", str(name)):
            raise LogicSimError(f"parameter name {name!r} is not a single word")
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LogicSimError(f"parameter {name} is {value!r}, not a finite number")
        lines.append(f"{name} {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


# build and run

def build(folder):
    """Compile the bench into the folder, once for each set of sources."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    files = sources()
    for path in files:
        if not path.is_file():
            raise LogicSimError(f"source {path} is missing")
    digest = hashlib.sha256(b"".join(path.read_bytes() for path in files)).hexdigest()
    program = folder / "logic_bench.vvp"
    stamp = folder / "logic_bench.digest"
    if program.is_file() and stamp.is_file() and stamp.read_text() == digest:
        return program
    print(f"compiling the logic bench into {program}", flush=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, files)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise LogicSimError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    stamp.write_text(digest)
    return program


def simulate(folder, name, params, case, **plusargs):
    """Run one case of the bench with these parameters and return what it printed."""
    folder = Path(folder).resolve()
    program = build(folder)
    params_path = write_params(params, folder / f"{name}.params")
    arguments = [f"+params={params_path}", f"+case={case}"] + [f"+{key}={value}" for key, value in plusargs.items()]
    print(f"running {name} ({case})", flush=True)
    done = subprocess.run(["vvp", "-n", str(program), *arguments], cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-5:])
        raise LogicSimError(f"{name}: vvp exit code {done.returncode}; see {log}\n{tail}")
    return parse(done.stdout, log)


def parse(text, log=None):
    """Checks, traces, samples and edges from the bench's output."""
    checks, traces, samples, model_errors = [], [], [], []
    edges = {"ref": [], "fb": []}
    finished = False
    for line in text.splitlines():
        if match := CHECK_LINE.match(line):
            checks.append((match.group(1), match.group(2) == "pass", match.group(3)))
        elif match := TRACE_LINE.match(line):
            traces.append((float(match.group(1)), match.group(2), match.group(3)))
        elif match := SAMPLE_LINE.match(line):
            samples.append(tuple(float(match.group(index)) for index in (1, 2, 3)))
        elif match := EDGE_LINE.match(line):
            edges[match.group(1)].append(float(match.group(2)))
        elif line.startswith(("ERROR:", "FATAL:")):
            model_errors.append(line)
        elif line.strip() == "bench done":
            finished = True
        elif line.startswith(("check ", "trace ", "sample ", "edge ")):
            raise LogicSimError(f"unreadable bench line: {line!r}")
    failed = [check for check in checks if not check[1]]
    return Run(checks, failed, traces, samples, edges, model_errors, finished, log)


# measurements

def _first(traces, name, value, after):
    for time, trace_name, trace_value in traces:
        if trace_name == name and trace_value == value and time >= after:
            return time
    return None


def _reset_time(traces):
    reset = _first(traces, "reset", "1", 0.0)
    if reset is None:
        raise LogicSimError("the trace has no reset release")
    return reset


def lock_time_us(traces):
    """Time from the reset release to the first lock, in microseconds."""
    reset = _reset_time(traces)
    locked = _first(traces, "locked", "1", reset)
    if locked is None:
        raise LogicSimError("the trace never shows lock after the reset")
    return (locked - reset) * 1e-3


def gate_open_us(traces):
    """Time from the reset release to the first opening of the clock gate, in microseconds."""
    reset = _reset_time(traces)
    opened = _first(traces, "clk_en", "1", reset)
    if opened is None:
        raise LogicSimError("the trace never shows the clock gate open after the reset")
    return (opened - reset) * 1e-3


def last_value(traces, name, before=math.inf):
    """The last traced value of a signal at or before a time."""
    found = [value for time, trace_name, value in traces if trace_name == name and time <= before]
    if not found:
        raise LogicSimError(f"the trace has no {name}")
    return found[-1]


def phase_errors_ps(reference, feedback, cycles=STEP_CYCLES):
    """Reference edge minus the nearest feedback edge, in ps, for each of the first reference edges."""
    if len(reference) < cycles or len(feedback) < 2:
        raise LogicSimError(f"{len(reference)} reference and {len(feedback)} feedback edges, {cycles} needed")
    if any(later <= earlier for earlier, later in zip(feedback, feedback[1:])):
        raise LogicSimError("feedback edges are not in time order")
    errors = []
    for edge in reference[:cycles]:
        nearest = min(feedback, key=lambda other: abs(other - edge))
        errors.append((edge - nearest) * 1e3)
    return errors


# entry points for the model bench

def startup(params, nsel, folder):
    """The logic's whole start-up around the models, from the filter at ground: reset to lock, band search and trim included."""
    if nsel not in (0, 1, 2, 3):
        raise LogicSimError(f"nsel is {nsel!r}; N = 16 + nsel takes 0 to 3")
    run = simulate(folder, f"startup_n{16 + nsel}", params, "lock", nsel=nsel, limit_us=12, vctrl_start=0.0)
    result = {"failures": run.failures, "checks": len(run.checks),
              "trace": [(time * 1e-3, vctrl, frequency) for time, vctrl, frequency in run.samples]}
    try:
        result["lock_time_us"] = lock_time_us(run.traces)
        locked_at = _reset_time(run.traces) + result["lock_time_us"] * 1e3
        result["band"] = int(last_value(run.traces, "band", locked_at))
        result["vctrl_at_lock"] = float(last_value(run.traces, "vctrl", locked_at))
        result["gate_open_us"] = gate_open_us(run.traces)
    except LogicSimError as error:
        raise LogicSimError(f"start-up for N = {16 + nsel}: {error}; see {run.log}") from None
    return result


def phase_step(params, nsel, folder, small_ps=0.0, small_cycles=0):
    """In lock, delay the reference by small_ps and small_cycles later by 200 ps.

    Returns the phase error (reference minus feedback, in ps) at the reference
    edges from four ahead of the small step to its last cycle, and at the
    first edges after the 200 ps step.
    """
    if nsel not in (0, 1, 2, 3):
        raise LogicSimError(f"nsel is {nsel!r}; N = 16 + nsel takes 0 to 3")
    if small_cycles < 0 or (small_cycles > 0) != (small_ps != 0):
        raise LogicSimError(f"a small step of {small_ps} ps for {small_cycles} cycles: both or neither must be given")
    run = simulate(folder, f"step_n{16 + nsel}", params, "step", nsel=nsel, limit_us=12, small_step_ps=small_ps,
                   small_cycles=small_cycles)
    step = _first(run.traces, "step", "200", 0.0)
    if step is None:
        raise LogicSimError(f"the step run never applied its step; see {run.log}")
    result = {"failures": run.failures}
    if small_cycles:
        small = _first(run.traces, "step", "small", 0.0)
        if small is None or small >= step:
            raise LogicSimError(f"the step run never applied its small step ahead of the 200 ps step; see {run.log}")
        around = [edge for edge in run.edges["ref"] if edge <= small][-4:]
        around += [edge for edge in run.edges["ref"] if small < edge <= step]
        if len(around) != 4 + small_cycles:
            raise LogicSimError(f"{len(around)} reference edges around the small step, {4 + small_cycles} expected")
        result["small_error_ps"] = phase_errors_ps(around, run.edges["fb"], len(around))
    reference = [edge for edge in run.edges["ref"] if edge > step]
    result["phase_error_ps"] = phase_errors_ps(reference, run.edges["fb"])
    result["edge_times_us"] = [edge * 1e-3 for edge in reference[:STEP_CYCLES]]
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="parameter file, one 'name value' a line")
    parser.add_argument("--nsel", type=int, default=0, help="N = 16 + nsel")
    parser.add_argument("--folder", default="build/logic_sim", help="run folder")
    parser.add_argument("--step", action="store_true", help="apply the 200 ps reference step in lock")
    options = parser.parse_args(arguments)
    params = read_params(options.params)
    if options.step:
        result = phase_step(params, options.nsel, options.folder)
        for time, error in zip(result["edge_times_us"], result["phase_error_ps"]):
            print(f"{time:.4f} us  {error:8.2f} ps")
    else:
        result = startup(params, options.nsel, options.folder)
        for name in ("lock_time_us", "gate_open_us", "band", "vctrl_at_lock", "failures"):
            print(f"{name} = {result[name]}")
    return 1 if result["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
