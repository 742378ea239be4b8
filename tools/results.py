"""Rewrite the results table of README.md from the last sign-off run."""

import argparse
import csv
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

START = "<!-- results table: written by tools/results.py from the last sign-off run; do not edit by hand -->"
END = "<!-- end of results table -->"
CORNERS = ("typical", "slow", "fast")
SOURCES = {"tuning": "schematic", "start": "schematic", "gyrator": "schematic", "drift": "schematic",
           "gate": "schematic", "loop": "schematic", "pump": "schematic", "buffer": "schematic",
           "noise": "model estimate", "model": "model", "loop_gain": "model", "logic": "logic",
           "flow": "layout flow"}


def read_values(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if rows and not {"row", "where", "value"} <= set(rows[0]):
        raise SystemExit(f"{path}: columns row, where and value expected, found {sorted(rows[0])}")
    values = {}
    for row in rows:
        values.setdefault((row["row"], row["where"]), []).append(row["value"])
    return values


def worst(spec, texts):
    """The value that the row judges: the largest against a max, the smallest against a min."""
    numbers = []
    for text in texts:
        try:
            numbers.append(float(text))
        except ValueError:
            return text
    if "min" in spec and "max" in spec:
        centre = (spec["min"] + spec["max"]) / 2
        return max(numbers, key=lambda value: abs(value - centre))
    if "max" in spec:
        return max(numbers)
    if "min" in spec:
        return min(numbers)
    return numbers[0]


def read_pending(path):
    keys = set()
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key = line.split()[0]
            if key.count(":") >= 2:
                keys.add(key.split(":")[2])
    return keys


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']} to {spec['max']}{unit}"
    if "min" in spec:
        return f"at least {spec['min']}{unit}"
    if "max" in spec:
        return f"at most {spec['max']}{unit}"
    return "reported"


def number(value):
    if isinstance(value, str):
        return value
    return f"{value:.4g}"


def at_corner(values, name, corner):
    """The row's values at a corner, with the crossing's settings when the row sets any (temp=-40)."""
    for (row, where), texts in values.items():
        words = where.split()
        if row == name and words and words[0] == corner:
            return " ".join(words[1:]), texts
    return None


def source(spec, bench):
    """Schematic or model, from the row's own words where it gives them, else from its bench."""
    about = spec.get("about", "")
    if about.endswith("(transistors)"):
        return "schematic"
    if about.endswith("(model)"):
        return "model"
    return SOURCES.get(bench, bench)


def table(limits, values, pending, run):
    lines = ["| Row | Limit | Typical | Slow | Fast | From | Run |", "|---|---|---|---|---|---|---|"]
    for spec in limits["spec"]:
        name = spec["name"]
        bench = spec["figure"].split(".")[0]
        cells = []
        for corner in CORNERS:
            if spec.get("corners") and corner not in spec["corners"]:
                cells.append("—")
            elif found := at_corner(values, name, corner):
                where, texts = found
                cells.append(number(worst(spec, texts)) + (f" ({where})" if where else ""))
            else:
                cells.append("pending" if name in pending else "not run")
        label = f"{name}{' (stretch)' if spec.get('stretch') else ''}"
        made = f"{run}, bench {bench}" if any(at_corner(values, name, corner) for corner in CORNERS) else "not run yet"
        lines.append(f"| {label} | {limit_text(spec)} | {' | '.join(cells)} | {source(spec, bench)} | {made} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of the sign-off run")
    parser.add_argument("limits", help="the locked limits file")
    parser.add_argument("--project", default="signoff/okegyratorsynth.toml", help="the configuration with the project's own rows")
    parser.add_argument("pending", help="signoff/pending")
    parser.add_argument("readme", help="README.md to rewrite")
    parser.add_argument("--run", default="sign-off run", help="what made the values, such as 'CI run'")
    parser.add_argument("--commit", help="the commit that the run checked out (default: HEAD)")
    arguments = parser.parse_args()
    for path in (arguments.values, arguments.limits, arguments.pending, arguments.readme):
        if not Path(path).is_file():
            raise SystemExit(f"{path} is missing; run the sign-off first")
    limits = tomllib.loads(Path(arguments.limits).read_text())
    own = tomllib.loads(Path(arguments.project).read_text()).get("spec", [])
    limits["spec"] = limits["spec"] + own
    commit = arguments.commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip() or "unknown"
    run = f"{arguments.run} of {datetime.date.today().isoformat()} at {commit}"
    text = Path(arguments.readme).read_text()
    if START not in text or END not in text:
        raise SystemExit(f"{arguments.readme} has no results table markers")
    new = table(limits, read_values(arguments.values), read_pending(arguments.pending), run)
    text = re.sub(re.escape(START) + r".*?" + re.escape(END), lambda _: f"{START}\n{new}\n{END}", text, flags=re.S)
    Path(arguments.readme).write_text(text)
    print(f"results table of {arguments.readme} rewritten from {arguments.values}")


if __name__ == "__main__":
    sys.exit(main())
