"""Margin table with doubled wire loads"""

import argparse
import csv
import datetime
import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import results  # noqa: E402

START = "<!-- margin table: written by tools/margins.py from the runs named below; do not edit by hand -->"
END = "<!-- end of margin table -->"
WIRE = "wire_scale"


def read_checked(path):
    """Read a values.csv and refuse a missing file, a missing header or a value that is not a number.

    A header alone is read as no values: signoff writes no value of a row when one of its runs failed.
    """
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    try:
        with open(path, newline="") as handle:
            header = next(csv.reader(handle), [])
        if not {"row", "where", "value"} <= set(header):
            raise SystemExit(f"{path}: columns row, where and value expected, found {header}")
        values = results.read_values(path)
    except (UnicodeDecodeError, KeyError, csv.Error) as error:
        raise SystemExit(f"{path}: not a values.csv ({error})")
    for (row, where), texts in values.items():
        if not row or not where:
            raise SystemExit(f"{path}: a line without its row or corner")
        for text in texts:
            try:
                number = float(text)
            except (TypeError, ValueError):
                raise SystemExit(f"{path}: {row} at {where} has the value {text!r}, not a number")
            if not math.isfinite(number):
                raise SystemExit(f"{path}: {row} at {where} has the value {text}")
    return values


def split_where(where):
    """Corner, wire scale (None where the run left it alone) and the other settings of a where field."""
    words = where.split()
    settings = {}
    for word in words[1:]:
        name, _, value = word.partition("=")
        try:
            settings[name] = float(value)
        except ValueError:
            raise SystemExit(f"unreadable setting {word!r} in {where!r}")
    return words[0], settings.pop(WIRE, None), settings


def merge(paths, wire_scales):
    """Join the values of several runs, checking that every value was made at one of the given wire scales."""
    merged = {}
    for path in paths:
        for (row, where), texts in read_checked(path).items():
            scale = split_where(where)[1]
            if scale not in wire_scales:
                raise SystemExit(f"{path}: {row} at {where!r} was run at wire_scale {scale}, expected {wire_scales[-1]}")
            merged.setdefault((row, where), []).extend(texts)
    return merged


def wanted_settings(spec):
    """The row's own settings (at = {temp = [-40, 125]}), each as a list of floats."""
    settings = {}
    for name, value in spec.get("at", {}).items():
        settings[name] = [float(item) for item in (value if isinstance(value, list) else [value])]
    return settings


def found_at(values, spec, corner):
    """The row's values at a corner with its own settings, each with the settings text of its where field."""
    wanted = wanted_settings(spec)
    found = []
    for (row, where), texts in values.items():
        place, _, settings = split_where(where)
        if row != spec["name"] or place != corner or settings.keys() != wanted.keys():
            continue
        if all(settings[name] in wanted[name] for name in wanted):
            label = " ".join(f"{name}={value:g}" for name, value in settings.items())
            found += [(text, label) for text in texts]
    return found


def margin(spec, value):
    """Distance to the limit, positive where the row is met; for two-sided rows, to the nearer side."""
    sides = []
    if "max" in spec:
        sides.append(spec["max"] - value)
    if "min" in spec:
        sides.append(value - spec["min"])
    return min(sides) if sides else None


def judged(spec, found):
    """The figure that the row judges, the same as the results table takes, and its settings."""
    if not found:
        return None, ""
    value = float(results.worst(spec, [text for text, _ in found]))
    label = next(label for text, label in found if float(text) == value)
    return value, label


def margin_text(spec, value):
    gap = margin(spec, value)
    if gap is None:
        return "no limit"
    if gap < 0:
        return f"{results.number(gap)} **{'misses (stretch)' if spec.get('stretch') else 'fails'}**"
    return results.number(gap)


def figure_text(spec, value, label):
    if value is None:
        return "not run"
    sweep = any(len(values) > 1 for values in wanted_settings(spec).values())
    return results.number(value) + (f" ({label})" if sweep and label else "")


def table(specs, benches, base, wires, scale):
    """Table lines, and the rows that fail, miss a stretch goal, have no bench yet or have no figure."""
    lines = [f"| Row | Limit | Corner | wire_scale 1 | Margin | wire_scale {scale:g} | Margin | Change | From |",
             "|---|---|---|---|---|---|---|---|---|"]
    failures, misses, unbuilt, missing = [], [], [], []
    for spec in specs:
        absent = []
        bench = spec["figure"].split(".")[0]
        label = f"{spec['name']}{' (stretch)' if spec.get('stretch') else ''}"
        settings = ", ".join(f"{name}={value}" for name, value in spec.get("at", {}).items())
        for corner in spec.get("corners") or results.CORNERS:
            before, before_label = judged(spec, found_at(base, spec, corner))
            after, after_label = judged(spec, found_at(wires, spec, corner))
            gaps = [margin(spec, value) if value is not None else None for value in (before, after)]
            change = results.number(gaps[1] - gaps[0]) if None not in gaps else "—"
            if change[0].isdigit() and change != "0":
                change = "+" + change
            if after is None:
                absent.append(corner)
            elif gaps[1] is not None and gaps[1] < 0:
                named = f"{spec['name']} at {corner} ({results.number(after)} against {results.limit_text(spec)})"
                (misses if spec.get("stretch") else failures).append(named)
            cells = [label, results.limit_text(spec), f"{corner}, {settings}" if settings else corner,
                     figure_text(spec, before, before_label), margin_text(spec, before) if before is not None else "—",
                     figure_text(spec, after, after_label), margin_text(spec, after) if after is not None else "—",
                     change, results.source(spec, bench)]
            lines.append("| " + " | ".join(cells) + " |")
        if bench not in benches:
            unbuilt.append(spec["name"])
        elif absent:
            missing.append(spec["name"] if absent == list(spec.get("corners") or results.CORNERS)
                           else f"{spec['name']} at {' and '.join(absent)}")
    return lines, failures, misses, unbuilt, missing


def run_date(paths):
    return max(datetime.date.fromtimestamp(Path(path).stat().st_mtime) for path in paths).isoformat()


def section(specs, benches, left_out, base, wires, scale, arguments):
    lines, failures, misses, unbuilt, missing = table(specs, benches, base, wires, scale)
    lead = (f"The wire_scale 1 columns come from the {arguments.base_run} of {run_date([arguments.base])} at "
            f"{arguments.base_commit}, and the wire_scale {scale:g} columns from `{arguments.wires_run}` of "
            f"{run_date(arguments.wires)} at {arguments.wires_commit}, which reran every bench at the three corners with "
            f"every estimated wire load multiplied by {scale:g} (`--at wire_scale={scale:g}`) to stand in for layout.")
    after = ["Each margin is in the unit of its limit and positive where the row is met, and the change is the "
             f"wire_scale {scale:g} margin less the wire_scale 1 margin."]
    if left_out:
        after.append(f"The rows of the {', '.join(sorted(left_out))} bench are left out because it simulates no "
                     "wire load.")
    if failures:
        after.append(f"With wire_scale {scale:g} these rows fail: {'; '.join(failures)}.")
    else:
        after.append(f"With wire_scale {scale:g} no row fails.")
    if misses:
        after.append(f"These stretch rows miss their goal, which gates nothing: {'; '.join(misses)}.")
    if unbuilt:
        after.append(f"These rows have no bench yet: {', '.join(unbuilt)}.")
    if missing:
        after.append(f"These rows have no figure with wire_scale {scale:g}, because their bench failed or was not "
                     f"run: {', '.join(missing)}.")
    return "\n".join([lead, "", *lines, "", " ".join(after)]), after[1:], missing


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("base", help="spec/values.csv of the run at wire_scale 1, normally the sign-off")
    parser.add_argument("wires", nargs="+", help="spec/values.csv of each bench run with doubled wire loads")
    parser.add_argument("--limits", default="signoff/okegyratorsynth.limits.toml")
    parser.add_argument("--project", default="signoff/okegyratorsynth.toml")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--base-run", default="sign-off run", help="what made the wire_scale 1 values")
    parser.add_argument("--base-commit", required=True)
    parser.add_argument("--wires-run", default="make wires", help="what made the doubled-load values")
    parser.add_argument("--wires-commit", required=True)
    parser.add_argument("--scale", type=float, default=2.0, help="the wire_scale of the doubled-load runs")
    arguments = parser.parse_args()

    # read the rows, leaving out the benches without corners
    for path in (arguments.limits, arguments.project, arguments.datasheet):
        if not Path(path).is_file():
            raise SystemExit(f"{path} is missing")
    project = tomllib.loads(Path(arguments.project).read_text())
    specs = tomllib.loads(Path(arguments.limits).read_text())["spec"] + project.get("spec", [])
    left_out = {bench["name"] for bench in project.get("bench", []) if "no_corners" in bench}
    benches = {bench["name"] for bench in project.get("bench", [])} - left_out
    specs = [spec for spec in specs if spec["figure"].split(".")[0] not in left_out]

    # read both runs
    print(f"reading {arguments.base} and {len(arguments.wires)} doubled-load runs")
    base = merge([arguments.base], [None, 1.0])
    wires = merge(arguments.wires, [arguments.scale])

    # write the section
    text = Path(arguments.datasheet).read_text()
    if START not in text or END not in text:
        raise SystemExit(f"{arguments.datasheet} has no margin table markers")
    new, findings, missing = section(specs, benches, left_out, base, wires, arguments.scale, arguments)
    text = re.sub(re.escape(START) + r".*?" + re.escape(END), lambda _: f"{START}\n{new}\n{END}", text, flags=re.S)
    Path(arguments.datasheet).write_text(text)
    print(f"margin table of {arguments.datasheet} rewritten, {len(specs)} rows")
    for finding in findings:
        print(finding)
    if missing:
        raise SystemExit(f"no figure with wire_scale {arguments.scale:g} for {', '.join(missing)}")


if __name__ == "__main__":
    sys.exit(main())
