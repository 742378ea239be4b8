"""The pump bench's figures on a synthetic lock run with known answers."""

import numpy as np
import pytest

from benches import pump

VDD = 0.7
ICP = 65e-6
RESET = 30e-12


def synthetic_run(lead_charge, ripple=0.0):
    """A run of the bench's schedule: ideal edges, a pump of ICP and a fixed extra charge each cycle."""
    reference, feedback, _ = pump.schedule()
    time = np.arange(0, reference[-1] + pump.PERIOD, 0.5e-12)
    table = {"time": time}

    def pulses(starts, ends, edge=10e-12):
        wave = np.zeros_like(time)
        for start, end in zip(starts, ends):
            wave += np.clip((time - start) / edge + 0.5, 0, 1) - np.clip((time - end) / edge + 0.5, 0, 1)
        return VDD * wave

    clear = np.maximum(reference, feedback) + RESET
    table["ref_in"] = pulses(reference, reference + pump.PERIOD / 2)
    table["fb_clk"] = pulses(feedback, feedback + pump.PERIOD / 2)
    table["up"] = pulses(reference, clear)
    table["dn"] = pulses(feedback, clear)
    table["upb"] = VDD - table["up"]
    table["dnb"] = VDD - table["dn"]
    steps = ICP * (feedback - reference) + lead_charge
    charge = np.zeros_like(time)
    for when, step in zip(clear, steps):
        charge[time >= when] += step
    table["charge"] = 2.84e-12 * 0.35 + charge
    table["vctrl"] = 0.35 + charge / 2.84e-12 + ripple * np.cos(2 * np.pi * pump.REFERENCE * time)
    table["dummy"] = table["vctrl"] + 2e-3
    return table


def test_static_phase_of_a_known_extra_charge():
    # 0.195 fC of extra UP charge a cycle is cancelled with the feedback edge 3 ps early
    found = pump.lock_figures(synthetic_run(0.195e-15), VDD)
    assert found["phase"] == pytest.approx(-3e-12, abs=0.05e-12)
    found = pump.lock_figures(synthetic_run(-0.195e-15), VDD)
    assert found["phase"] == pytest.approx(3e-12, abs=0.05e-12)


def test_reset_pulse_skew_and_buffer_offset():
    found = pump.lock_figures(synthetic_run(0.0), VDD)
    assert found["reset"] == pytest.approx(RESET, abs=1e-12)
    assert found["skew"] == pytest.approx(0.0, abs=1e-12)
    assert found["swing"] == pytest.approx(1.0)
    assert found["buffer"] == pytest.approx(2e-3, rel=1e-6)


def test_ripple_at_the_lock_point():
    # the staircase of each offset cancels at the lock point, leaving the 0.5 mV ripple
    found = pump.lock_figures(synthetic_run(0.1e-15, ripple=0.5e-3), VDD)
    assert abs(found["ripple"]) == pytest.approx(0.5e-3, rel=0.02)


GYRATOR = """* cells
.subckt gyrator x tail ivco_ref enable vdd vss
Nreference ivco_ref ivco_ref vdd vdd pmos_lvt l=40n nfin=24 ; diode
Noff ivco_ref enable vdd vdd pmos_lvt l=20n nfin=1
Nfeed tail_mirror ivco_ref vdd vdd pmos_lvt l=40n
+ nfin=60
Nother x tail vss vss nmos_lvt l=20n nfin=4
.ends gyrator
.subckt bias ivco_ref vdd
Nsource ivco_ref vdd vdd vdd pmos_lvt l=40n nfin=8
.ends bias
"""


def test_reference_load_copies_the_cells_devices():
    lines = pump.reference_load(GYRATOR)
    print("\n".join(lines))
    assert len(lines) == 6
    assert "Nreference_cell0 ivco_ref ivco_ref vdd vdd pmos_lvt l=40n nfin=24" in lines
    assert "Nreference_cell1 ivco_ref ivco_ref vdd vdd pmos_lvt l=40n nfin=24" in lines
    # the disable switch is held off and the mirror keeps only its gate on ivco_ref
    assert "Noff_cell0 ivco_ref vdd vdd vdd pmos_lvt l=20n nfin=1" in lines
    assert "Nfeed_cell1 vdd ivco_ref vdd vdd pmos_lvt l=40n nfin=60" in lines
    assert not any(line.startswith(("Nother", "Nsource")) for line in lines)


@pytest.mark.parametrize("text", ["", GYRATOR.replace("Nreference ivco_ref ivco_ref", "Nreference ivco_ref x"),
                                  GYRATOR.replace(".subckt gyrator", ".subckt nothing")])
def test_reference_load_fails_without_the_diode(text):
    with pytest.raises(pump.measure.MeasureError):
        pump.reference_load(text)


def test_phase_statistics_over_levels_and_seeds():
    seeds = (11, 23, 37)
    # level 0.15: mean -2, sigma 1; level 0.55: mean +4, sigma 2
    phases = {0.15: {11: -3e-12, 23: -2e-12, 37: -1e-12}, 0.35: {11: 0.0, 23: 1e-12, 37: 2e-12},
              0.55: {11: 6e-12, 23: 4e-12, 37: 2e-12}}
    for order in (phases, dict(reversed(list(phases.items())))):
        rows, low, high = pump.phase_statistics(order, seeds)
        assert low == pytest.approx(-5e-12, rel=1e-9)
        assert high == pytest.approx(10e-12, rel=1e-9)
        spread = {row[0]: row[1:3] for row in rows}
        assert spread[0.15] == pytest.approx((-2e-12, 1e-12), rel=1e-9)
        assert spread[0.55] == pytest.approx((4e-12, 2e-12), rel=1e-9)
        worst = {row[0]: row[5:] for row in rows}
        assert worst[0.15] == (11, pytest.approx(-3e-12))
        assert worst[0.55] == (11, pytest.approx(6e-12))


def test_phase_statistics_refuses_a_missing_seed():
    seeds = (11, 23, 37)
    with pytest.raises(pump.measure.MeasureError):
        pump.phase_statistics({0.15: {11: -3e-12, 23: -2e-12}, 0.55: {11: 6e-12, 23: 4e-12, 37: 2e-12}}, seeds)
    with pytest.raises(pump.measure.MeasureError):
        pump.phase_statistics({}, seeds)
