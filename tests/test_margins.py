"""Margin table tests"""

import subprocess
import sys
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parent.parent / "tools"
sys.path.insert(0, str(TOOLS))

import margins  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
RANGE_LOW = {"name": "range_low", "figure": "tuning.f_low_ghz", "max": 4.0, "unit": "GHz"}
RANGE_HIGH = {"name": "range_high", "figure": "tuning.f_high_ghz", "min": 4.75, "unit": "GHz"}
DUTY = {"name": "duty_cycle", "figure": "buffer.duty_trimmed_pct", "min": 48, "max": 52, "unit": "%"}
SLOW_COLD = {"name": "slope_ratio_slow_cold", "figure": "tuning.slope_ratio", "max": 1.4, "at": {"temp": -40},
             "corners": ["slow"]}


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def values(*lines):
    return {(row, where): list(texts) for row, where, *texts in lines}


# margins of one-sided rows, positive where met
def test_margin_of_a_max_row():
    print("range_low 3.5 GHz against at most 4.0 GHz")
    assert margins.margin(RANGE_LOW, 3.5) == pytest.approx(0.5)
    assert margins.margin(RANGE_LOW, 4.3) == pytest.approx(-0.3)


def test_margin_of_a_min_row():
    print("range_high 5.0 GHz against at least 4.75 GHz")
    assert margins.margin(RANGE_HIGH, 5.0) == pytest.approx(0.25)
    assert margins.margin(RANGE_HIGH, 4.5) == pytest.approx(-0.25)


# a two-sided row takes its nearer side
def test_margin_of_a_two_sided_row():
    assert margins.margin(DUTY, 49.0) == pytest.approx(1.0)
    assert margins.margin(DUTY, 51.5) == pytest.approx(0.5)
    assert margins.margin(DUTY, 47.2) == pytest.approx(-0.8)
    assert margins.margin({"name": "reported", "figure": "buffer.duty_untrimmed_pct"}, 47.2) is None


# the judged figure is the worst, whatever the order
@pytest.mark.parametrize("texts", [["3.2", "3.9", "3.5"], ["3.9", "3.5", "3.2"]])
def test_worst_against_a_max(texts):
    found = [(text, "") for text in texts]
    assert margins.judged(RANGE_LOW, found)[0] == pytest.approx(3.9)


@pytest.mark.parametrize("texts", [["6.1", "5.2"], ["5.2", "6.1"]])
def test_worst_against_a_min(texts):
    found = [(text, "") for text in texts]
    assert margins.judged(RANGE_HIGH, found)[0] == pytest.approx(5.2)


@pytest.mark.parametrize("texts", [["49.1", "51.4", "50.2"], ["51.4", "50.2", "49.1"]])
def test_worst_of_a_two_sided_row(texts):
    found = [(text, "") for text in texts]
    assert margins.judged(DUTY, found)[0] == pytest.approx(51.4)


# values picked by corner, wire scale and the row's own settings
def test_found_at_keeps_the_row_settings():
    table = values(("slope_ratio_slow_cold", "slow temp=-40.0 wire_scale=2.0", "1.9"),
                   ("slope_ratio_slow_cold", "typical temp=-40.0 wire_scale=2.0", "1.2"),
                   ("slope_ratio_slow_cold", "slow wire_scale=2.0", "1.3"))
    assert margins.found_at(table, SLOW_COLD, "slow") == [("1.9", "temp=-40")]
    assert margins.split_where("fast rscale=0.85 wire_scale=2.0") == ("fast", 2.0, {"rscale": 0.85})


def test_table_marks_a_failure_and_the_change():
    base = values(("range_low", "typical", "3.5"), ("range_low", "slow", "3.8"), ("range_low", "fast", "3.1"))
    wires = values(("range_low", "typical wire_scale=2.0", "3.7"), ("range_low", "slow wire_scale=2.0", "4.1"))
    lines, failures, misses, unbuilt, missing = margins.table([RANGE_LOW], {"tuning"}, base, wires, 2.0)
    print("\n".join(lines))
    assert lines[2].split(" | ")[3:8] == ["3.5", "0.5", "3.7", "0.3", "-0.2"]
    assert "**fails**" in lines[3] and "-0.1" in lines[3]
    assert failures == ["range_low at slow (4.1 against at most 4.0 GHz)"]
    assert missing == ["range_low at fast"] and not misses and not unbuilt


# bad inputs stop the generator
def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        margins.read_checked(tmp_path / "values.csv")


@pytest.mark.parametrize("text", [
    "row;where;value\nrange_low;typical;3.5\n",
    HEADER + "range_low,typical,3.5x,GHz,schematic\n",
    HEADER + "range_low,typical\n",
    "",
    "\x00\x01garbage\n",
])
def test_garbled_csv_fails(tmp_path, text):
    path = write(tmp_path, "values.csv", text)
    with pytest.raises(SystemExit):
        margins.read_checked(path)


# signoff writes the header alone when a row's run failed
def test_header_alone_reads_as_no_values(tmp_path):
    assert margins.read_checked(write(tmp_path, "values.csv", HEADER)) == {}


def test_wrong_wire_scale_fails(tmp_path):
    path = write(tmp_path, "values.csv", HEADER + "range_low,typical wire_scale=2.0,3.5,GHz,schematic\n")
    with pytest.raises(SystemExit, match="wire_scale"):
        margins.merge([path], [None, 1.0])


# end to end on a copy of the datasheet, with rows of its own
LIMITS = """
[[spec]]
name = "range_low"
figure = "tuning.f_low_ghz"
max = 4.0
unit = "GHz"

[[spec]]
name = "jitter"
figure = "noise.jitter_ps"
max = 5.0
unit = "ps"
corners = ["typical"]
"""
PROJECT = """
[[bench]]
name = "tuning"
command = "python3 benches/tuning.py"

[[bench]]
name = "logic"
command = "python3 tb/run_logic.py"
no_corners = "no transistors"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
"""


def generate(tmp_path, wires_text):
    sheet = write(tmp_path, "datasheet.md", f"# Sheet\n\n{margins.START}\nstale table\n{margins.END}\n\n## Bench run time\n")
    base = write(tmp_path, "base.csv", HEADER + "".join(f"range_low,{corner},3.5,GHz,schematic\n"
                                                        for corner in ("typical", "slow", "fast")))
    wires = write(tmp_path, "wires.csv", HEADER + wires_text)
    done = subprocess.run([sys.executable, str(TOOLS / "margins.py"), str(base), str(wires), "--datasheet", str(sheet),
                           "--limits", str(write(tmp_path, "limits.toml", LIMITS)),
                           "--project", str(write(tmp_path, "project.toml", PROJECT)),
                           "--base-commit", "abc1234", "--wires-commit", "abc1234", "--base-run", "test run"],
                          cwd=TOOLS.parent, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done, sheet.read_text()


def test_generator_writes_between_markers(tmp_path):
    done, text = generate(tmp_path, "range_low,typical wire_scale=2.0,4.2,GHz,schematic\n"
                                    "range_low,slow wire_scale=2.0,3.9,GHz,schematic\n"
                                    "range_low,fast wire_scale=2.0,3.6,GHz,schematic\n")
    assert done.returncode == 0
    assert "stale table" not in text and text.endswith("## Bench run time\n")
    assert "| range_low | at most 4.0 GHz | typical | 3.5 | 0.5 | 4.2 | -0.2 **fails** | -0.7 | schematic |" in text
    assert "| range_low | at most 4.0 GHz | fast | 3.5 | 0.5 | 3.6 | 0.4 | -0.1 | schematic |" in text
    assert "range_low at typical (4.2 against at most 4.0 GHz)" in text
    assert "no bench yet: jitter" in text and "logic_failures" not in text


def test_generator_fails_on_a_missing_figure(tmp_path):
    done, text = generate(tmp_path, "range_low,typical wire_scale=2.0,3.7,GHz,schematic\n")
    assert done.returncode != 0 and "range_low at slow and fast" in done.stderr
    assert "| range_low | at most 4.0 GHz | slow | 3.5 | 0.5 | not run | — | — | schematic |" in text


def test_generator_without_markers_fails(tmp_path):
    sheet = write(tmp_path, "datasheet.md", "# Sheet\n")
    base = write(tmp_path, "base.csv", HEADER + "range_low,typical,3.5,GHz,schematic\n")
    wires = write(tmp_path, "wires.csv", HEADER + "range_low,typical wire_scale=2.0,4.2,GHz,schematic\n")
    done = subprocess.run([sys.executable, str(TOOLS / "margins.py"), str(base), str(wires), "--datasheet", str(sheet),
                           "--base-commit", "abc1234", "--wires-commit", "abc1234"],
                          cwd=TOOLS.parent, capture_output=True, text=True)
    assert done.returncode != 0 and "markers" in done.stderr
