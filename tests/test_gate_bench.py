"""Decks and stored states of the clock gate bench."""

from pathlib import Path

import pytest

from benches import buffer, edge_noise, gate, loop, spicerun

VDD = 0.7
FREQUENCY = 5e9


def corner():
    return spicerun.Corner("typical", "tt", VDD, 25, 1, 1, 1, Path("header.spice"), Path("cells.spice"), Path("."))


def test_stored_states_hold_the_levels_of_each_group():
    print("set and open with the clock high, cleared and closed with it low")
    open_high = gate.stored_state(VDD, "set", "open", "high")
    assert open_high == {"first_input": 0.0, "first_precharge": VDD, "first_q": 0.0, "second_input": VDD,
                         "second_precharge": 0.0, "second_q": VDD, "latch_input": 0.0, "enable": VDD}
    closed_low = gate.stored_state(VDD, "cleared", "closed", "low")
    assert closed_low == {"first_input": VDD, "first_precharge": VDD, "first_q": VDD, "second_input": 0.0,
                          "second_precharge": VDD, "second_q": 0.0, "latch_input": VDD, "enable": 0.0}
    print("the precharge nodes follow the clock's rest level")
    assert gate.stored_state(VDD, "set", "open", "low")["second_precharge"] == VDD
    assert gate.stored_state(VDD, "cleared", "open", "high")["first_precharge"] == 0.0


def test_stored_states_cover_every_node_and_reject_unknown_words():
    for synchroniser in ("set", "cleared"):
        for latch in ("open", "closed"):
            assert set(gate.stored_state(VDD, synchroniser, latch, "high")) == set(gate.STATE_NODES)
    for words in (("reset", "open", "high"), ("set", "shut", "high"), ("set", "open", "middle")):
        with pytest.raises(ValueError):
            gate.stored_state(VDD, *words)


@pytest.mark.parametrize("rest", ["high", "low"])
def test_clock_points_stand_run_and_return_to_rest(rest):
    print(f"clock resting {rest}, running 2 periods from 1 ns")
    level = VDD if rest == "high" else 0.0
    points = gate.clock_points(VDD, rest, [(1e-9, 1e-9 + 2 / FREQUENCY)], FREQUENCY)
    assert points[0] == (0.0, level)
    assert points[-1][1] == level
    changes = [(time, value) for (_, before), (time, value) in zip(points[:-1], points[1:]) if value != before]
    assert len(changes) == 4
    assert changes[0][0] == pytest.approx(1e-9 + gate.EDGE)
    assert changes[0][1] == VDD - level
    assert changes[1][0] - changes[0][0] == pytest.approx(0.5 / FREQUENCY)
    times = [time for time, _ in points]
    assert all(later >= earlier for earlier, later in zip(times[:-1], times[1:]))


def test_no_deck_sets_initial_conditions_on_the_gate(tmp_path):
    print("the gate bench's own deck")
    text, _ = gate.deck(corner(), tmp_path / "kit.sp", gate.FREQUENCY, "gate")
    assert ".ic" not in text.lower()
    print("the driven decks set only the state under test")
    plain = gate.driven_deck(corner(), tmp_path / "kit.sp", "opening", [(0.0, 0.0)], [(0.0, 0.0)], 1e-9, None)
    assert ".ic" not in plain.lower()
    state = gate.stored_state(VDD, "set", "open", "high")
    forced = gate.driven_deck(corner(), tmp_path / "kit.sp", "state", [(0.0, VDD)], [(0.0, 0.0)], 1e-9, state)
    lines = [line for line in forced.splitlines() if line.lower().startswith(".ic")]
    assert len(lines) == 1 and lines[0].count("v(xgate.") == len(gate.STATE_NODES)
    print("the buffer, loop and edge noise benches' sources")
    for module in (buffer, loop, edge_noise):
        source = Path(module.__file__).read_text()
        assert not [line for line in source.splitlines() if ".ic" in line and "xgate" in line], module.__name__


def test_clock_points_from_time_zero_keep_time_rising():
    print("a clock that runs from time zero, stops and runs again")
    points = gate.clock_points(VDD, "high", [(0.0, 1e-9), (3e-9, 3e-9 + 3 / FREQUENCY)], FREQUENCY)
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times[:-1], times[1:]))
    assert points[-1][1] == VDD
    assert [value for time, value in points if 1.1e-9 < time < 3e-9] in ([], [VDD])
