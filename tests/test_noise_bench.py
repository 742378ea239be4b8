"""Noise bench deck tests"""

import pytest

from benches import measure, noise, spicerun


def test_probe_cells_keep_every_device():
    print("the probe copies bring out the inner nodes and keep every device line")
    gyrator = (spicerun.ROOT / "spice" / "gyrator.sp").read_text()
    vco = (spicerun.ROOT / "spice" / "vco.sp").read_text()
    text = noise.probe_cells(gyrator, vco)
    devices = [line for line in gyrator.splitlines() if line[:1].upper() in ("N", "R", "C")]
    for line in devices:
        assert line in text
    header = next(line for line in text.splitlines() if line.startswith(".subckt gyrator_probe"))
    assert header.split()[-len(noise.PINNED):] == list(noise.PINNED)
    cells = [line.split() for line in text.splitlines() if line.split()[:1] in (["xp"], ["xn"])]
    assert [fields[-1] for fields in cells] == ["gyrator_probe", "gyrator_probe"]
    assert cells[0][-2] == "p_tap" and cells[1][-2] == "n_tap"


def test_probe_cells_need_both_subcircuits():
    print("a netlist without the cells fails")
    with pytest.raises(measure.MeasureError):
        noise.probe_cells("* empty\n", (spicerun.ROOT / "spice" / "vco.sp").read_text())
    with pytest.raises(measure.MeasureError):
        noise.probe_cells((spicerun.ROOT / "spice" / "gyrator.sp").read_text(), ".subckt vco a b\nxp a b gyrator\n.ends vco\n")


def test_groups_follow_the_instance_path():
    print("devices go to their block by instance name")
    assert noise.group_of("n.xvco.xp.ntail") == "oscillator"
    assert noise.group_of("n.xbias.nunit") == "bias"
    assert noise.group_of("rcontrol") == "bench"
    assert noise.group_of("n.xpump.nsource") == "pump"
    assert noise.group_of("r.xfilter.rzero") == "filter"
