"""Loop figures rebuilt from a run folder"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loop_refit  # noqa: E402
from benches import loop_model, measure  # noqa: E402

CONTROLS = (0.15, 0.25, 0.35, 0.45, 0.55)
NETWORK = (12.43e3, 5.484e-12, 0.1965e-12)


def write_run(folder, line, lock_ratio=1.0):
    """A run of one band with a straight 3 GHz/V curve through 4.75 GHz at 0.35 V, UP 40 uA and DN 39 uA.

    The pump's gain at lock is lock_ratio times the weaker source at 0.15 and 0.55 V.
    """
    params = {"vctrl_points": 5, "filter_r_ohm": NETWORK[0], "filter_c1_farad": NETWORK[1], "filter_c2_farad": NETWORK[2]}
    for index, level in enumerate(CONTROLS):
        params[f"vctrl_{index}"] = level
        params[f"vco_hz_10_{index}"] = 4.75e9 + 3e9 * (level - 0.35)
    (folder / "model.params").write_text("".join(f"{name} {value:.9g}\n" for name, value in params.items()))
    grid = np.linspace(0, 0.7, 29)
    leak = np.full_like(grid, 1e-9)
    np.savetxt(folder / "pump_up_10.txt", np.column_stack([grid, leak + 40e-6]))
    np.savetxt(folder / "pump_dn_10.txt", np.column_stack([grid, leak - 39e-6]))
    np.savetxt(folder / "pump_off_10.txt", np.column_stack([grid, leak, grid, np.full_like(grid, 0.35)]))
    (folder / "pump_gain.csv").write_text("band,vctrl_v,zero_s,gain_a_per_s,over_weaker_dc\n"
                                          f"10,0.55,-1e-12,{39e-6 * lock_ratio},{lock_ratio}\n"
                                          f"10,0.15,-1e-12,{39e-6 * lock_ratio},{lock_ratio}\n")
    (folder / "command.log").write_text(f"running pump\n{line}\nbench cpu seconds: 1.0\n")


def test_refit_of_a_known_run(tmp_path):
    write_run(tmp_path, "lock point N = 19, band 10 at 0.3500 V (lock): Kvco 3.000 GHz/V, Icp 39.00 uA, bandwidth 12.00 MHz, "
                        "phase margin 60.0 deg")
    rows = loop_refit.refit(tmp_path)
    assert len(rows) == 1
    ratio, band, lock, level, loop, width, margin, new_width, new_margin = rows[0]
    print(f"rebuilt {new_width:.3f} MHz, {new_margin:.2f} deg")
    assert (ratio, band, lock) == (19, 10, True)
    assert level == pytest.approx(0.35, abs=1e-9)
    assert loop.kvco == pytest.approx(3e9, rel=1e-6)
    assert loop.icp == pytest.approx(39e-6, rel=1e-6)
    assert (width, margin) == (12.0, 60.0)
    expected = loop_model.Loop(39e-6, *NETWORK, 3e9, 19)
    assert new_width == pytest.approx(loop_model.bandwidth(expected) / 1e6, rel=1e-6)
    assert new_margin == pytest.approx(loop_model.phase_margin(expected), abs=1e-3)


def test_refit_takes_the_pump_gain_at_lock(tmp_path):
    write_run(tmp_path, "lock point N = 19, band 10 at 0.3500 V (lock): Kvco 3.000 GHz/V, Icp 58.50 uA, bandwidth 18.00 MHz, "
                        "phase margin 60.0 deg", lock_ratio=1.5)
    (row,) = loop_refit.refit(tmp_path)
    assert row[4].icp == pytest.approx(58.5e-6, rel=1e-6)


def test_refit_refuses_a_run_without_its_pump_gain(tmp_path):
    write_run(tmp_path, "lock point N = 19, band 10 at 0.3500 V (lock): Kvco 3.000 GHz/V, Icp 39.00 uA, bandwidth 12.00 MHz, "
                        "phase margin 60.0 deg")
    (tmp_path / "pump_gain.csv").unlink()
    with pytest.raises(measure.MeasureError):
        loop_refit.refit(tmp_path)


@pytest.mark.parametrize("line", [
    "lock point N = 19, band 10 at 0.3500 V (lock): Kvco 3.300 GHz/V, Icp 39.00 uA, bandwidth 12.00 MHz, phase margin 60.0 deg",
    "lock point N = 19, band 10 at 0.3500 V (lock): Kvco 3.000 GHz/V, Icp 40.00 uA, bandwidth 12.00 MHz, phase margin 60.0 deg",
    "lock point N = 19, band 10 at 0.3500 V (lock): Kvco 3.000 GHz/V, Icp garbled uA, bandwidth 12.00 MHz, phase margin 60.0 deg",
    "no loop line"])
def test_refit_refuses_a_log_that_does_not_match(tmp_path, line):
    write_run(tmp_path, line)
    with pytest.raises(measure.MeasureError):
        loop_refit.refit(tmp_path)


def test_refit_refuses_garbled_params(tmp_path):
    write_run(tmp_path, "lock point N = 19, band 10 at 0.3500 V (lock): Kvco 3.000 GHz/V, Icp 39.00 uA, bandwidth 12.00 MHz, "
                        "phase margin 60.0 deg")
    with open(tmp_path / "model.params", "a") as handle:
        handle.write("filter_r_ohm twelve\n")
    with pytest.raises(measure.MeasureError):
        loop_refit.refit(tmp_path)
