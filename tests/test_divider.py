"""Divider check plan and deck."""

from pathlib import Path

from benches import divider, spicerun


def corner(process):
    return spicerun.Corner("test", process, 0.7, 25, 1.0, 1.0, 1.0, Path("header.spice"), Path("cells.spice"), Path("."))


def test_every_swallow_code_runs_at_4p75_ghz():
    runs = divider.runs_for(corner("tt"))
    assert [(frequency, swallow) for _, frequency, swallow in runs] == [(4.75e9, 0), (4.75e9, 1), (4.75e9, 2), (4.75e9, 3)]


def test_the_fast_corner_adds_the_prescaler_at_7p5_ghz():
    runs = divider.runs_for(corner("ff"))
    assert ("top", 7.5e9, 3) in runs and len(runs) == 5


def test_each_divider_gets_its_own_code_and_driver():
    deck = divider.ratio_deck(corner("tt"), Path("kit.sp"), divider.runs_for(corner("tt")))
    assert "Rswallow0_s1 high swallow0_s1 10" in deck and "Rswallow1_s1 low swallow1_s1 10" in deck
    assert "Rswallow0_s2 low swallow0_s2 10" in deck and "Rswallow1_s2 high swallow1_s2 10" in deck
    assert deck.count("INVx2_ASAP7_75t_R") == 2 + 4


def test_the_top_clock_gets_a_deck_of_its_own():
    groups = divider.deck_groups(divider.runs_for(corner("ff")))
    assert [(deck, table, [name for name, _, _ in runs]) for deck, table, runs in groups] == [
        ("divider", "ratio.txt", ["s0", "s1", "s2", "s3"]), ("divider_top", "ratio_top.txt", ["top"])]
    assert len(divider.deck_groups(divider.runs_for(corner("tt")))) == 1


def test_each_deck_writes_its_own_table():
    deck = divider.ratio_deck(corner("ff"), Path("kit.sp"), [("top", 7.5e9, 3)], "ratio_top.txt")
    assert "wrdata ratio_top.txt v(clk_top)" in deck and "ratio.txt" not in deck.replace("ratio_top.txt", "")
