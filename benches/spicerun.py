"""Running ngspice from the bench scripts, at the corner that signoff gives."""

import dataclasses
import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                   r"no such vector|undefined parameter|unable to open|cannot compute|is not a valid", re.I | re.M)
DONE = "bench run complete"


class SimulationError(RuntimeError):
    """ngspice failed, stopped early or printed an error."""


@dataclasses.dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    rscale: float
    cscale: float
    wire_scale: float
    header: Path
    netlist: Path
    folder: Path


def corner_from_environment():
    """The corner and files that signoff hands a command bench."""
    missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_RSCALE",
                                 "SIGNOFF_CSCALE", "SIGNOFF_WIRE_SCALE", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
               if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"run this bench through signoff: {', '.join(missing)} not set")
    environ = os.environ
    corner = Corner(environ["SIGNOFF_CORNER"], environ["SIGNOFF_PROCESS"], float(environ["SIGNOFF_VDD"]),
                    float(environ["SIGNOFF_TEMP"]), float(environ["SIGNOFF_RSCALE"]), float(environ["SIGNOFF_CSCALE"]),
                    float(environ["SIGNOFF_WIRE_SCALE"]), Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"]),
                    Path(environ["SIGNOFF_DIR"]))
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    return corner


def includes(corner, *composing):
    """The lines that load the corner's header, the cells and the composing files."""
    lines = [f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    lines += [f'.include "{ROOT / "spice" / name}"' for name in composing]
    return "\n".join(lines)


def pfd_idle(*instances):
    """Lines that start each PFD instance with both states low, as after a reset.

    The state latches have two stable states with pfd_en high, and an operating
    point left to itself may start with a pulse held on.
    """
    return ["* start the PFD with both states low, as after a reset"] + [
        f".ic v({instance}.up_state)=0 v({instance}.dn_state)=0" for instance in instances]


def kit_cells(names, folder):
    """Copy kit standard cells that a bench uses as drivers or loads into the run folder."""
    from benches import extract_kit_cell

    netlist = Path(os.environ["PDK_ROOT"]) / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"
    text = netlist.read_text()
    path = Path(folder) / "kit_cells.sp"
    parts = ["* kit cells for the bench, converted for BSIM-CMG through OSDI"]
    for name in names:
        converted = [extract_kit_cell.convert(line) for line in extract_kit_cell.cell_lines(text, name)]
        parts.append("\n".join(line for line in converted if line.strip() not in ("", "+")))
    path.write_text("\n".join(parts) + "\n")
    return path


def run(deck, name, folder):
    """Run one deck in batch mode and return its log; any error or early stop raises."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    print(f"running {name}", flush=True)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    found = ERROR.search(text)
    if done.returncode != 0 or found:
        where = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({where}); see {log}")
    if DONE not in text:
        raise SimulationError(f"{name}: the run stopped before its end; see {log}")
    return text


def cpu_seconds():
    """CPU time of every ngspice run this process has waited for."""
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def cpu_since(label, begin):
    """Print the CPU seconds of the ngspice runs since begin, and return the present count."""
    now = cpu_seconds()
    print(f"{label}: {now - begin:.1f} cpu seconds")
    return now
