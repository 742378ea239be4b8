"""Known-answer tests of the edge noise estimate."""

import math

import numpy as np
import pytest

from benches import edge_noise, measure
from benches.measure import MeasureError


def ramp(time, start, slope, low=0.0, high=0.7):
    return np.clip(low + slope * (time - start), low, high)


# sensitivity from a kicked edge

def test_kick_on_a_ramp_moves_its_crossing_by_the_known_time():
    capacitance = 1e-15
    slope = 0.7 / 20e-12
    time = np.linspace(0, 100e-12, 20001)
    nominal = ramp(time, 40e-12, slope)
    # a charge into the node before the crossing lifts the ramp by q/C, so it crosses earlier
    kicked = nominal + (time > 45e-12) * edge_noise.KICK_CHARGE / capacitance
    shift = measure.crossings(time, kicked, 0.35)[0] - measure.crossings(time, nominal, 0.35)[0]
    plan = [[("path", "node", 0)]]
    found = edge_noise.kicked_sensitivities(plan, {"path": [shift]}, {"path": [0.0]})
    assert found["path", "node", 0] == pytest.approx(-1 / (capacitance * slope), rel=2e-3)


def test_transition_times_follow_a_falling_ramp():
    time = np.linspace(0, 100e-12, 10001)
    value = 0.7 - ramp(time, 30e-12, 0.7 / 20e-12)
    times = edge_noise.transition_times(time, value, (0.0, 100e-12))
    assert times == pytest.approx([34e-12, 40e-12, 46e-12], abs=1e-15)


def test_a_still_node_has_no_transition():
    time = np.linspace(0, 100e-12, 101)
    with pytest.raises(MeasureError):
        edge_noise.transition_times(time, np.full(time.size, 0.35) + 1e-3 * np.sin(time / 1e-11), (0.0, 100e-12))


def test_sensitivity_falls_to_zero_beyond_its_support():
    kicks = [10e-12, 20e-12, 30e-12]
    values = [1.0, 2.0, 3.0]
    assert edge_noise.sensitivity(kicks, values, 20e-12) == pytest.approx(2.0)
    assert edge_noise.sensitivity(kicks, values, 0.0) == pytest.approx(0.0)
    assert edge_noise.sensitivity(kicks, values, 35e-12) == pytest.approx(1.5)
    assert edge_noise.sensitivity(kicks, values, 41e-12) == 0.0


def test_kick_pulses_carry_the_charge():
    text = edge_noise.kick_pulses([1e-9, 2e-9])
    numbers = [float(word) for word in text[4:-1].split()]
    times, currents = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.trapezoid(currents, times) == pytest.approx(2 * edge_noise.KICK_CHARGE, rel=1e-6)


def test_kick_sources_pulse_every_cycle_and_charge_only_the_planned_one():
    kicks = {("path", "node"): [10e-12, 20e-12, 30e-12]}
    plan = [[("path", "node", 1)], [("path", "node", 0)]]
    sources = edge_noise.kick_sources(plan, kicks, 1e-9, [1, 2])
    lines = [line for line in sources if line.startswith("ikick")]
    assert len(lines) == 2
    charged = set()
    for line in lines:
        numbers = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
        times, currents = np.array(numbers[0::2]), np.array(numbers[1::2])
        # a pulse in cycles 0 to 3 at the same point of each, one of them charged
        assert np.diff(times[2::3]) == pytest.approx([1e-9] * 3, abs=1e-18)
        assert np.trapezoid(currents, times) == pytest.approx(edge_noise.KICK_CHARGE, rel=1e-6)
        charged |= {round(time * 1e12) for time in times[currents > 0]}
    assert charged == {1020, 2010}


def test_schedule_never_kicks_a_node_twice_in_a_cycle():
    paths = edge_noise.divider_paths()
    plan = edge_noise.schedule(paths)
    assert len(plan) == 9
    assert sum(len(kicks) for kicks in plan) == sum(3 * len(path.nodes) for path in paths)
    clash = [edge_noise.EdgePath("a", ["x", "y"], ("p", "q"), ("p", "q")), edge_noise.EdgePath("b", ["x"], ("p", "q"), ("p", "q"))]
    with pytest.raises(MeasureError):
        edge_noise.schedule(clash)


def test_serial_schedule_kicks_once_a_cycle():
    paths = edge_noise.pfd_paths()
    plan = edge_noise.schedule(paths, parallel=False)
    assert all(len(kicks) == 1 for kicks in plan)
    assert len(plan) == len({kicks[0] for kicks in plan}) == sum(3 * len(path.nodes) for path in paths)


def test_pump_reading_is_up_on_time_less_dn_on_time():
    times = {"reference": 0.0, "feedback": 1e-12, "up_rise": 10e-12, "dn_rise": 12e-12, "end": 30e-12, "up_fall": 50e-12,
             "dn_fall": 51e-12}
    marks = {name: (name, time) for name, time in times.items()}
    edges = {name: np.array([time, time + 4e-9]) for name, time in times.items()}
    edges["up_rise"] = edges["up_rise"] + np.array([0.0, -1e-12])
    pump = edge_noise.EdgePath("pump", [], ("up_rise", "up_fall"), "pump")
    assert edge_noise.path_timing(edges, marks, pump, 0.0) == pytest.approx(40e-12 - 39e-12, abs=1e-18)
    # up rising 1 ps early in the next cycle adds 1 ps of up
    assert edge_noise.path_timing(edges, marks, pump, 4e-9) == pytest.approx(2e-12, abs=1e-18)
    # the four paths of the PFD add up to the net on-time less the input skew
    for shift in (0.0, 4e-9):
        parts = sum(edge_noise.path_timing(edges, marks, path, shift) for path in edge_noise.pfd_paths())
        assert parts == pytest.approx(edge_noise.path_timing(edges, marks, pump, shift) - 1e-12, abs=1e-18)
    counter = edge_noise.divider_paths()[1]
    edges.update(clock=np.array([0.0, 4e-9]), feedback=np.array([70e-12, 4.0705e-9]))
    marks.update(clock=("clock", 0.0), feedback=("feedback", 70e-12))
    assert edge_noise.path_timing(edges, marks, counter, 4e-9) == pytest.approx(70.5e-12, abs=1e-18)


# combining white and flicker parts

def test_white_variance_is_half_the_one_sided_density_over_time():
    times = np.linspace(0, 20e-12, 5)
    density = 4e-15
    points = [{"n1": (density, 0.0)} for _ in times]
    found = edge_noise.combine(times, points)
    assert found["n1"][0] == pytest.approx(0.5 * density * 20e-12, rel=1e-9)


def test_flicker_amplitude_adds_over_time():
    times = np.linspace(0, 10e-12, 3)
    points = [{"n1": (0.0, 1e-6)}, {"n1": (0.0, 4e-6)}, {"n1": (0.0, 1e-6)}]
    found = edge_noise.combine(times, points)
    # sqrt of the coefficients 1e-3, 2e-3, 1e-3 over 10 ps by the trapezoid rule
    assert found["n1"][1] == pytest.approx(1.5e-3 * 10e-12, rel=1e-9)
    white, flicker, devices = edge_noise.total([found, found])
    assert flicker == pytest.approx((3e-3 * 10e-12) ** 2, rel=1e-9)
    assert white == 0.0


def test_psd_is_one_sided_with_white_over_half_the_rate():
    edge = edge_noise.Edge(rate=250e6, white_s2=(300e-15) ** 2, flicker=1e-32)
    assert edge.psd(1e6) == pytest.approx(2 * (300e-15) ** 2 / 250e6 + 1e-38, rel=1e-12)
    # white noise over the whole band up to half the rate gives back the edge variance
    assert edge_noise.integrated_jitter(edge_noise.Edge(250e6, (300e-15) ** 2, 0.0), 1e-3, 125e6) == pytest.approx(300e-15, rel=1e-6)


def test_integrated_jitter_matches_the_closed_forms():
    white = edge_noise.Edge(rate=4.5e9, white_s2=(100e-15) ** 2, flicker=0.0)
    expected = math.sqrt(2 * (100e-15) ** 2 / 4.5e9 * (1e8 - 1e4))
    assert edge_noise.integrated_jitter(white, 1e4, 1e8) == pytest.approx(expected, rel=1e-6)
    flicker = edge_noise.Edge(rate=4.5e9, white_s2=0.0, flicker=1e-30)
    assert edge_noise.integrated_jitter(flicker, 1e4, 1e8) == pytest.approx(math.sqrt(1e-30 * math.log(1e4)), rel=1e-4)
    corner = 12.5e6
    filtered = 2 * (100e-15) ** 2 / 4.5e9 * corner * (math.atan(1e8 / corner) - math.atan(1e4 / corner))
    assert edge_noise.integrated_jitter(white, 1e4, 1e8, corner) == pytest.approx(math.sqrt(filtered), rel=1e-5)


def test_largest_devices_are_picked_in_either_order():
    devices = {"n.small": (1e-30, 0.0), "n.large": (1e-26, 0.0)}
    assert list(edge_noise.largest(devices, 4.5e9, count=1)) == ["n.large"]
    assert list(edge_noise.largest(dict(reversed(devices.items())), 4.5e9, count=1)) == ["n.large"]


# ngspice noise output

RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 1
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise_n.x.n1\tvoltage-density
\t3\tonoise_n.x.n1_1overf\tvoltage-density
\t4\tonoise_r.x.r1\tvoltage-density
\t5\tonoise_r.x.r1_1overf\tvoltage-density
Values:
 0\t1.000000e+06
\t{total}
\t5.000000e-08
\t3.000000e-08
\t{resistor}
\t0.000000e+00
"""


def write_raw(tmp_path, total=math.sqrt(25e-16 + 1e-16), resistor=1e-8):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.format(total=f"{total:.9e}", resistor=f"{resistor:.9e}"))
    return path


def test_device_noise_splits_white_and_flicker(tmp_path):
    found = edge_noise.device_noise(edge_noise.read_raw(write_raw(tmp_path)))
    assert found["n.x.n1"][0] == pytest.approx(25e-16 - 9e-16, rel=1e-6)
    assert found["n.x.n1"][1] == pytest.approx(9e-16 * 1e6, rel=1e-6)
    assert found["r.x.r1"] == pytest.approx((1e-16, 0.0), rel=1e-6)


def test_devices_that_do_not_add_up_fail(tmp_path):
    with pytest.raises(MeasureError):
        edge_noise.device_noise(edge_noise.read_raw(write_raw(tmp_path, total=1e-7)))


def test_missing_noise_output_fails(tmp_path):
    with pytest.raises(MeasureError):
        edge_noise.read_raw(tmp_path / "absent.raw")


def test_garbled_noise_output_fails(tmp_path):
    path = write_raw(tmp_path)
    path.write_text(path.read_text().replace("3.000000e-08", "nan?"))
    with pytest.raises(MeasureError):
        edge_noise.read_raw(path)
    path.write_text(path.read_text().replace("No. Points: 1", "No. Points: 2"))
    with pytest.raises(MeasureError):
        edge_noise.read_raw(path)
    path.write_text("ngspice stopped\n")
    with pytest.raises(MeasureError):
        edge_noise.read_raw(path)


def test_noise_without_a_total_fails():
    with pytest.raises(MeasureError):
        edge_noise.device_noise({"onoise_n.x.n1": np.array([1e-8]), "onoise_n.x.n1_1overf": np.array([1e-9])})


def test_twin_renames_every_net_but_the_shared_ones():
    lines = ["* title", "xpfd ref_in fb_clk high up upb dn dnb vdd 0 pfd", "Cw_up up 0 {1f*wire_scale*cscale}",
             "Nload switch_node up switch_node 0 nmos_slvt l=20n nfin=8", "xload 0 vddb clk_out buffered BUFx12f_ASAP7_75t_R"]
    copied = edge_noise.twin(lines, {"0", "vdd", "vddb", "high", "switch_node"})
    assert copied[2:] == ["xpfd_twin ref_in_twin fb_clk_twin high up_twin upb_twin dn_twin dnb_twin vdd 0 pfd",
                          "Cw_up_twin up_twin 0 {1f*wire_scale*cscale}",
                          "Nload_twin switch_node up_twin switch_node 0 nmos_slvt l=20n nfin=8",
                          "xload_twin 0 vddb clk_out_twin buffered_twin BUFx12f_ASAP7_75t_R"]
    assert edge_noise.twin_name("xpfd.reset") == "xpfd_twin.reset"
    assert edge_noise.twin_name("clk_out") == "clk_out_twin"
