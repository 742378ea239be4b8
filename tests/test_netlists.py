"""Rules every block netlist under spice/ keeps."""

import re
from pathlib import Path

import pytest

SPICE = Path(__file__).resolve().parent.parent / "spice"
BLOCKS = sorted(path for path in SPICE.glob("*.sp"))
LEAVES = ["bias", "gyrator", "pfd", "charge_pump", "cp_buffer", "loop_filter", "cml_to_cmos", "duty_detector", "clock_gate",
          "prescaler", "program_counter", "swallow_counter"]
COMPOSING = ["vco", "divider", "okegyratorsynth"]


def logical_lines(path):
    """Lines with continuations joined and comments removed."""
    joined = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)
    return joined


def test_every_block_has_its_file():
    present = {path.stem for path in BLOCKS}
    missing = [name for name in LEAVES + COMPOSING if name not in present]
    assert not missing, f"no netlist for {missing}"


@pytest.mark.parametrize("path", BLOCKS, ids=lambda path: path.stem)
def test_junctions_follow_nfin(path):
    for line in logical_lines(path):
        if not line[0] in "Nn":
            continue
        nfin = re.search(r"\bnfin=(\S+)", line)
        assert nfin, f"{path.name}: no nfin in {line}"
        for key, function in (("asej", "junction_area"), ("adej", "junction_area"), ("psej", "junction_perimeter"),
                              ("pdej", "junction_perimeter")):
            value = re.search(rf"\b{key}=\{{{function}\(([^)]*)\)\}}", line)
            assert value, f"{path.name}: {key} missing or not from {function} in {line}"
            assert value.group(1) == nfin.group(1).strip("{}"), f"{path.name}: {key} uses another fin count in {line}"


@pytest.mark.parametrize("path", BLOCKS, ids=lambda path: path.stem)
def test_only_transistors_and_passives(path):
    for line in logical_lines(path):
        kind = line[0].upper()
        assert kind in "NRCX.", f"{path.name}: element {line.split()[0]} is neither a transistor, a passive nor an instance"


@pytest.mark.parametrize("path", BLOCKS, ids=lambda path: path.stem)
def test_passives_follow_the_corner(path):
    for line in logical_lines(path):
        words = line.split()
        if line[0] in "Rr":
            assert "*rscale" in words[3], f"{path.name}: {words[0]} does not scale with rscale"
        if line[0] in "Cc":
            assert "*cscale" in words[3], f"{path.name}: {words[0]} does not scale with cscale"


@pytest.mark.parametrize("path", BLOCKS, ids=lambda path: path.stem)
def test_no_multiplier_on_instances(path):
    for line in logical_lines(path):
        if line[0] in "Xx":
            assert not re.search(r"\bm\s*=", line, re.I), f"{path.name}: m= on {line.split()[0]}"


@pytest.mark.parametrize("name", LEAVES)
def test_every_inner_net_of_a_leaf_carries_its_wire_load(name):
    path = SPICE / f"{name}.sp"
    lines = logical_lines(path)
    header = next(line for line in lines if line.lower().startswith(".subckt"))
    ports = {word.lower() for word in header.split()[2:] if "=" not in word}
    nets = set()
    for line in lines:
        words = line.split()
        if line[0] in "Nn":
            nets.update(word.lower() for word in words[1:5])
        elif line[0] in "RrCc":
            nets.update(word.lower() for word in words[1:3])
    loaded = {line.split()[1].lower() for line in lines
              if line[0] in "Cc" and "wire_scale" in line and line.split()[2].lower() in ("vss", "0")}
    inner = nets - ports - {"0"}
    assert not inner - loaded, f"{name}: inner nets without a wire load: {sorted(inner - loaded)}"
