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


def test_the_spread_of_known_figures():
    print("seeds at 49.0, 51.0 and 50.5 %")
    mean, sigma, low, high = mismatch.seed_spread({11: 49.0, 23: 51.0, 37: 50.5}, (11, 23, 37))
    assert mean == pytest.approx(50.5 - 1 / 3, abs=1e-12)
    assert sigma == pytest.approx(math.sqrt(6.5 / 6), abs=1e-12)
    assert (low, high) == pytest.approx((mean - 3 * sigma, mean + 3 * sigma), abs=1e-12)


@pytest.mark.parametrize("order", [(11, 23), (23, 11)])
def test_the_spread_takes_the_sample_deviation_in_either_order(order):
    figures = {11: 48.2, 23: 51.4}
    mean, sigma, low, high = mismatch.seed_spread({seed: figures[seed] for seed in order}, order)
    print(f"seeds in the order {order}: mean {mean:.3f}, sigma {sigma:.4f}")
    assert mean == pytest.approx(49.8, abs=1e-12)
    assert sigma == pytest.approx(1.6 * math.sqrt(2), abs=1e-12)
    assert low == pytest.approx(49.8 - 4.8 * math.sqrt(2), abs=1e-12) and low < 48.2 < 51.4 < high


@pytest.mark.parametrize("values", [{11: 50.0}, {11: 50.0, 23: 50.2, 41: 49.9}, {11: 50.0, 23: math.nan},
                                    {11: 50.0, 23: math.inf}, {11: 50.0, 23: "50.1"}, {11: 50.0, 23: None}])
def test_a_missing_or_garbled_seed_figure_fails(values):
    print(f"figures {values} for seeds 11 and 23")
    with pytest.raises(MeasureError):
        mismatch.seed_spread(values, (11, 23))


def test_one_seed_gives_no_spread():
    with pytest.raises(MeasureError):
        mismatch.seed_spread({11: 50.0}, (11,))
