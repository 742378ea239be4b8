"""Threshold offsets of the fixed-seed benches."""

import math

import numpy as np
import pytest

from benches import mismatch
from benches.measure import MeasureError

NETLIST = """* two blocks
.subckt leaf a b vdd vss
N1 a b vss vss nmos_slvt l=20n nfin=4 asej={junction_area(4)}
+ adej={junction_area(4)}
N2 b a vdd vdd pmos_slvt l=20n nfin=1
.ends leaf
.subckt pair a b vdd vss
xone a b vdd vss leaf
xtwo b a vdd vss leaf
.ends pair
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    return path


def test_every_transistor_is_found_through_the_hierarchy(netlist):
    print("walking a two-level netlist")
    devices = mismatch.transistors(mismatch.subcircuits([netlist]), [("xdut", "pair")])
    assert devices == [("xdut.xone.n1", 4), ("xdut.xone.n2", 1), ("xdut.xtwo.n1", 4), ("xdut.xtwo.n2", 1)]


def test_sigma_falls_with_the_root_of_fin_count():
    print("drawing 4000 offsets at 1 and 4 fins")
    one = [offset for _, offset in mismatch.offsets([(f"d{index}", 1) for index in range(4000)], 11)]
    four = [offset for _, offset in mismatch.offsets([(f"d{index}", 4) for index in range(4000)], 11)]
    assert np.std(one) == pytest.approx(0.015, rel=0.05)
    assert np.std(four) == pytest.approx(0.0075, rel=0.05)


def test_a_seed_gives_the_same_draw_and_another_seed_a_different_one():
    devices = [("a", 2), ("b", 8)]
    assert mismatch.offsets(devices, 23) == mismatch.offsets(devices, 23)
    assert mismatch.offsets(devices, 23) != mismatch.offsets(devices, 37)
    line = mismatch.alter_lines([("xdut.xone.n1", 4)], 11)[0]
    assert line.startswith("alter @n.xdut.xone.n1[delvtrand] = ")
    assert math.isfinite(float(line.split("=")[-1]))


def test_an_unknown_subcircuit_or_a_missing_nfin_fails(tmp_path, netlist):
    with pytest.raises(MeasureError):
        mismatch.transistors(mismatch.subcircuits([netlist]), [("xdut", "nokit_block")])
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt leaf a vss\nN1 a a vss vss nmos_slvt l=20n\n.ends leaf\n")
    with pytest.raises(MeasureError):
        mismatch.subcircuits([broken])
    with pytest.raises(MeasureError):
        mismatch.offsets([], 11)
