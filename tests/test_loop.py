"""Transistor loop deck tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loop  # noqa: E402
from benches.measure import MeasureError  # noqa: E402


def test_step_errors_take_the_edges_after_the_step():
    reference = np.arange(10) * 4e-9
    feedback = reference - np.array([0, 0, 0, 0, 200, 150, 100, 50, 0, 0]) * 1e-12
    errors = loop.step_errors(reference, feedback, 14e-9, 4)
    print(np.round(errors * 1e12, 1))
    assert errors == pytest.approx(np.array([200, 150, 100, 50]) * 1e-12, abs=1e-15)


def test_step_errors_sign_follows_the_reference():
    reference = np.arange(10) * 4e-9
    feedback = reference + 80e-12
    assert loop.step_errors(reference, feedback, 2e-9, 3) == pytest.approx(np.full(3, -80e-12), abs=1e-15)


def test_step_errors_need_enough_edges():
    reference = np.arange(10) * 4e-9
    with pytest.raises(MeasureError, match="3 reference edges"):
        loop.step_errors(reference, reference, 26e-9, 30)


def test_read_times_from_the_log():
    log = ("x\nfree_period = 3.99995E-09\nrelease_time = 3.62351E-08\nsmall_step_time = 1.23235E-07\n"
           "step_time = 1.87235E-07\nend_time = 3.09235E-07\nbench run complete\n")
    assert loop.read_times(log) == {"free_period": 3.99995e-9, "release_time": 3.62351e-8, "small_step_time": 1.23235e-7,
                                    "step_time": 1.87235e-7, "end_time": 3.09235e-7}


def test_read_times_fail_on_a_missing_line():
    with pytest.raises(MeasureError, match="step_time"):
        loop.read_times("free_period = 4e-9\nrelease_time = 3e-8\nsmall_step_time = 1e-7\nend_time = 3e-7\n")
    with pytest.raises(MeasureError, match="small_step_time"):
        loop.read_times("free_period = 4e-9\nrelease_time = 3e-8\nstep_time = 1.5e-7\nend_time = 3e-7\n")
    with pytest.raises(MeasureError, match="end_time"):
        loop.read_times("free_period = 4e-9\nrelease_time = 3e-8\nsmall_step_time = 1e-7\nstep_time = 1.5e-7\n")
    with pytest.raises(MeasureError):
        loop.read_times("free_period = 4e-9\nrelease_time = 3e-8\nsmall_step_time = 1e-7\nstep_time = garbled\n"
                        "end_time = 3e-7\n")


def test_length_check_passes_a_whole_run():
    times = {"release_time": 20e-9, "end_time": 273e-9}
    loop.check_length(times, 273.004e-9)


def test_length_check_fails_a_short_record():
    with pytest.raises(MeasureError, match="ends at 200.00 ns"):
        loop.check_length({"release_time": 20e-9, "end_time": 273e-9}, 200e-9)


def test_length_check_fails_a_loop_closed_too_briefly():
    with pytest.raises(MeasureError, match="closed for 240.0 ns"):
        loop.check_length({"release_time": 20e-9, "end_time": 255e-9}, 260e-9)


def test_codes_set_band_and_swallow_bits():
    codes = loop.static_codes(13, 19)
    assert [codes[f"band{bit}"] for bit in range(4)] == [1, 0, 1, 1]
    assert (codes["swallow0"], codes["swallow1"]) == (1, 1)
    assert loop.static_codes(2, 17)["swallow0"] == 1 and loop.static_codes(2, 17)["swallow1"] == 0
    with pytest.raises(MeasureError):
        loop.static_codes(16, 19)
    with pytest.raises(MeasureError):
        loop.static_codes(3, 20)


def test_codes_cover_the_top_inputs():
    driven = {"ref_in", "pfd_en", "clk_out", "pre_clk", "duty_hi", "vdd", "vss"}
    assert set(loop.top_ports()) == set(loop.static_codes(0, 16)) | driven


def test_plan_keeps_the_loop_closed_long_enough():
    plan = loop.Plan(after_step=30)
    # the release comes at most two feedback periods and the release error after the free run
    latest_release = plan.free_run + 2 / loop.REFERENCE + loop.RELEASE_ERROR
    assert plan.stop - latest_release >= 250e-9
    # the step falls 3 ns after a reference edge, and the last 2 ns hold no counted edge
    latest_step = latest_release + plan.settle + 3e-9
    assert int((plan.stop - 2e-9 - latest_step) * loop.REFERENCE) >= 30


def test_plan_ends_after_the_recorded_cycles_or_the_closed_time():
    plan = loop.Plan(after_step=30)
    # the 30th reference edge after the step comes 1.2 ns plus 29 periods after it
    step = 150e-9
    assert plan.end(step, 20e-9) - 2e-9 > step + 1.2e-9 + 29 / loop.REFERENCE
    assert plan.end(step, 20e-9) == pytest.approx(step + 122e-9)
    # a run whose step came early still keeps the loop closed for 250 ns
    assert plan.end(100e-9, 20e-9) == pytest.approx(271e-9)
    assert plan.settle == pytest.approx((loop.SETTLE_CYCLES + loop.SMALL_CYCLES) * 4e-9)


def test_deck_steps_the_reference_twice_in_order():
    corner = type("Corner", (), {"name": "typical", "vdd": 0.7, "header": Path("h"), "netlist": Path("n")})()
    deck = loop.deck(corner, Path("k"), 8, 18, 0.34)
    small = deck.index(f"let delay = delay + {loop.SMALL_STEP:.6g}")
    large = deck.index(f"let delay = delay + {loop.PHASE_STEP:.6g}")
    assert deck.index("stop when time > $&small_step_time") < small < deck.index("stop when time > $&step_time") < large
    assert f"let step_time = small_step_time + {loop.SMALL_CYCLES * 4e-9:.6g}" in deck


def test_small_step_errors_take_the_level_ahead_of_the_step():
    print("a 10 ps step on a loop sitting 3 ps off")
    errors = np.array([3.0, 3.0, 3.0, 3.0, 13.0, 9.0, 5.0]) * 1e-12
    assert loop.small_step_errors(errors, 4) == pytest.approx(np.array([10.0, 6.0, 2.0]) * 1e-12)
    assert loop.small_step_errors(-errors, 4) == pytest.approx(np.array([-10.0, -6.0, -2.0]) * 1e-12)
    with pytest.raises(MeasureError):
        loop.small_step_errors(errors[:4], 4)
    with pytest.raises(MeasureError):
        loop.small_step_errors(np.append(errors, np.nan), 4)
    with pytest.raises(MeasureError):
        loop.small_step_errors(errors, 1)


def test_small_step_errors_carry_the_drift_ahead_of_the_step_on():
    print("a 10 ps step on a loop drifting up by 0.1 ps a cycle from 1 ps, and the same drifting down")
    drift = 1.0 + 0.1 * np.arange(7)
    step = np.array([0.0, 0.0, 0.0, 0.0, 10.0, 6.0, 2.0])
    assert loop.small_step_errors((drift + step) * 1e-12, 4) == pytest.approx(np.array([10.0, 6.0, 2.0]) * 1e-12)
    assert loop.small_step_errors((drift[::-1] + step) * 1e-12, 4) == pytest.approx(np.array([10.0, 6.0, 2.0]) * 1e-12)
