"""Code choice of the buffer bench's adaptive runs."""

import math

import pytest

from benches import buffer, clock_measure
from benches.measure import MeasureError

REFERENCE = {code: 42.0 + 1.1 * code for code in range(16)}
THRESHOLD = 50.5


def walk(duty):
    """Codes that next_code asks for, from the neutral code on, for a seed whose seen duty is duty(code)."""
    seen = {8: duty(8)}
    asked = []
    while (code := buffer.next_code(seen, THRESHOLD, REFERENCE)) is not None:
        assert code not in seen and len(asked) < 16
        asked.append(code)
        seen[code] = duty(code)
    return asked, clock_measure.trim_code(seen, THRESHOLD)[0]


def test_a_seed_below_the_reference_goes_up_to_its_crossing():
    print("seed 2% below the reference")
    asked, code = walk(lambda code: REFERENCE[code] - 2.0)
    assert asked == [9, 10] and code == 9


def test_a_seed_above_the_reference_goes_down_to_its_crossing():
    print("seed 2.9% above the reference")
    asked, code = walk(lambda code: REFERENCE[code] + 2.9)
    assert asked == [5, 6] and code == 5


def test_smaller_steps_than_the_reference_still_end_on_the_search_code():
    print("seed with 0.6% steps against the reference's 1.1%")
    asked, code = walk(lambda code: 49.0 + 0.6 * (code - 8))
    assert code == 10 and {10, 11} <= set(asked) and len(asked) <= 4


def test_a_seed_high_at_every_code_ends_on_code_zero():
    asked, code = walk(lambda code: 60.0 + code)
    assert asked == [0] and code == 0


def test_a_settled_search_asks_for_nothing():
    assert buffer.next_code({8: 50.0, 9: 51.0}, THRESHOLD, REFERENCE) is None


@pytest.mark.parametrize("seen", [{8: math.nan}, {16: 50.0}, {8: 50.0, -1: 49.0}])
def test_a_garbled_reading_fails(seen):
    print(f"garbled readings {seen}")
    with pytest.raises(MeasureError):
        buffer.next_code(seen, THRESHOLD, REFERENCE)


def collapsing(tmp_path, failures, message):
    """An attempt that fails failures times with message in its log, then returns its replacements."""
    calls = []

    def attempt(replacements):
        calls.append(replacements)
        if len(calls) <= failures:
            (tmp_path / "run.log").write_text(message)
            raise buffer.spicerun.SimulationError("run failed")
        return replacements
    return attempt, calls


def test_retries_take_the_alternative_after_a_collapse(tmp_path):
    attempt, calls = collapsing(tmp_path, 1, "Error: timestep too small")
    result = buffer.with_retries(attempt, "run", tmp_path, [("sparse", (("klu", "sparse"),))])
    assert result == (("klu", "sparse"),)
    assert calls == [(), (("klu", "sparse"),)]


def test_retries_raise_on_another_failure(tmp_path):
    attempt, calls = collapsing(tmp_path, 1, "Error: singular matrix")
    with pytest.raises(buffer.spicerun.SimulationError):
        buffer.with_retries(attempt, "run", tmp_path, [("sparse", (("klu", "sparse"),))])
    assert len(calls) == 1


def test_retries_raise_when_every_alternative_collapses(tmp_path):
    attempt, calls = collapsing(tmp_path, 2, "timestep too small")
    with pytest.raises(buffer.spicerun.SimulationError):
        buffer.with_retries(attempt, "run", tmp_path, [("sparse", (("klu", "sparse"),))])
    assert len(calls) == 2
