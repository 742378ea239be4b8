"""Threshold mismatch for the fixed-seed benches."""

import math
import random
import re
from pathlib import Path

from benches.measure import MeasureError

SIGMA_ONE_FIN = 0.015
SEEDS = (11, 23, 37, 41, 53, 67, 79, 97)


def subcircuits(paths):
    """Each subcircuit's transistors as (name, nfin) and its instances as (name, subcircuit)."""
    circuits = {}
    for path in paths:
        current = None
        lines = Path(path).read_text().splitlines()
        joined = []
        for line in lines:
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        for line in joined:
            words = line.split(";")[0].split()
            if not words or words[0].startswith("*"):
                continue
            key = words[0].lower()
            if key == ".subckt":
                current = words[1].lower()
                circuits[current] = {"devices": [], "instances": []}
            elif key == ".ends":
                current = None
            elif current and key[0] == "n":
                found = re.search(r"\bnfin=\{?(\d+)\}?", line)
                if not found:
                    raise MeasureError(f"{path}: transistor {words[0]} has no whole-number nfin")
                circuits[current]["devices"].append((key, int(found[1])))
            elif current and key[0] == "x":
                plain = [word for word in words[1:] if "=" not in word]
                circuits[current]["instances"].append((key, plain[-1].lower()))
    return circuits


def transistors(circuits, instances):
    """Every transistor under the bench's top-level instances, as (ngspice path, nfin)."""
    found = []

    def walk(path, name):
        if name not in circuits:
            raise MeasureError(f"subcircuit {name} is not in the netlists")
        for device, nfin in circuits[name]["devices"]:
            found.append((f"{path}.{device}", nfin))
        for instance, child in circuits[name]["instances"]:
            walk(f"{path}.{instance}", child)

    for instance, name in instances:
        walk(instance.lower(), name.lower())
    return found


def offsets(devices, seed):
    """Threshold offset of each transistor for one seed, 15 mV/sqrt(nfin) sigma."""
    if not devices:
        raise MeasureError("no transistors to give an offset")
    draw = random.Random(seed)
    return [(path, draw.gauss(0.0, SIGMA_ONE_FIN / math.sqrt(nfin))) for path, nfin in devices]


def alter_lines(devices, seed):
    """ngspice control lines that set delvtrand; repeat them after every reset."""
    return [f"alter @n.{path}[delvtrand] = {offset:.6f}" for path, offset in offsets(devices, seed)]


def seed_spread(values, seeds):
    """Mean, sample standard deviation (n - 1), and the mean less and plus three of them, over every seed.

    values maps each seed to its figure. A seed without a figure, a figure of an unknown seed, or one
    that is not a finite number fails.
    """
    seeds = list(seeds)
    if len(seeds) < 2 or len(set(seeds)) != len(seeds):
        raise MeasureError(f"a spread needs two or more distinct seeds, not {seeds!r}")
    if set(values) != set(seeds):
        missing = sorted(set(seeds) - set(values))
        unknown = sorted(set(values) - set(seeds), key=str)
        raise MeasureError(f"figures missing for seeds {missing} or given for unknown seeds {unknown}")
    figures = []
    for seed in seeds:
        value = values[seed]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"seed {seed}: {value!r} is not a finite number")
        figures.append(float(value))
    mean = math.fsum(figures) / len(figures)
    sigma = math.sqrt(math.fsum((value - mean) ** 2 for value in figures) / (len(figures) - 1))
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma
