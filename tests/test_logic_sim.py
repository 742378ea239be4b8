"""Known-answer tests of the logic bench's measurements and parameter files."""

import math
import re
import shutil
import subprocess

import pytest

from benches import logic_sim
from benches.logic_sim import LogicSimError
from tb import run_logic

TRACE = [(0.0, "locked", "0"), (0.0, "clk_en", "0"), (24.0, "reset", "1"), (1558.0, "state", "3"),
         (1822.0, "locked", "1"), (1822.0, "vctrl", "0.3360"), (2146.0, "clk_en", "1")]

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus is not on PATH")


# lock and gate times from a trace

def test_lock_time_counts_from_the_reset_release():
    assert logic_sim.lock_time_us(TRACE) == pytest.approx(1.798, abs=1e-9)


def test_gate_time_counts_from_the_reset_release():
    assert logic_sim.gate_open_us(TRACE) == pytest.approx(2.122, abs=1e-9)


def test_lock_before_the_reset_is_not_counted():
    trace = [(10.0, "locked", "1"), (24.0, "reset", "1"), (30.0, "locked", "0"), (1024.0, "locked", "1")]
    assert logic_sim.lock_time_us(trace) == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("trace", [
    [(1822.0, "locked", "1")],
    [(24.0, "reset", "1"), (1822.0, "locked", "0")],
    [(1822.0, "locked", "1"), (2000.0, "reset", "1")],
    [],
])
def test_lock_time_needs_a_reset_and_a_lock_after_it(trace):
    with pytest.raises(LogicSimError):
        logic_sim.lock_time_us(trace)


def test_last_value_before_a_time():
    trace = [(0.0, "band", "8"), (100.0, "band", "4"), (200.0, "band", "6")]
    assert logic_sim.last_value(trace, "band", 150.0) == "4"
    assert logic_sim.last_value(trace, "band") == "6"
    with pytest.raises(LogicSimError):
        logic_sim.last_value(trace, "trim")


# phase error after the step

def test_phase_error_is_reference_minus_feedback():
    reference = [4.0 * cycle + 0.2 for cycle in range(40)]
    feedback = [4.0 * cycle for cycle in range(40)]
    errors = logic_sim.phase_errors_ps(reference, feedback)
    assert len(errors) == logic_sim.STEP_CYCLES
    assert errors[0] == pytest.approx(200.0, abs=1e-6)


def test_phase_error_sign_follows_the_later_edge():
    reference = [4.0 * cycle for cycle in range(40)]
    feedback = [4.0 * cycle + 0.05 for cycle in range(40)]
    assert logic_sim.phase_errors_ps(reference, feedback)[5] == pytest.approx(-50.0, abs=1e-6)


def step_output(small_ps, small_cycles, small_at=1000.0):
    """What the step case prints: four edges, the small step, its cycles, the 200 ps step and 40 edges, fb 3 ps late."""
    lines, delay = [], 0.0
    for index in range(small_cycles + 44):
        nominal = small_at - 12.0 + 4.0 * index
        if index == 4:
            delay += small_ps * 1e-3
        if index == 4 + small_cycles:
            delay += 0.2
        lines += [f"edge ref {nominal + delay:.6f}", f"edge fb {nominal + 0.003:.6f}"]
        if index in (3, 3 + small_cycles):
            lines.append(f"trace {nominal + delay:.3f} step {'small' if index == 3 else '200'}")
    return "\n".join(lines + ["bench done"])


def test_phase_step_reads_the_small_step_and_the_large_one(monkeypatch):
    print("edges that jump 10 ps, then 16 cycles later 200 ps, against feedback that stays put")
    text = step_output(10.0, 16)
    monkeypatch.setattr(logic_sim, "simulate", lambda folder, name, params, case, **plusargs: logic_sim.parse(text))
    result = logic_sim.phase_step({}, 3, "unused", 10.0, 16)
    assert len(result["small_error_ps"]) == 20
    assert result["small_error_ps"][:4] == pytest.approx([-3.0] * 4, abs=1e-3)
    assert result["small_error_ps"][4] == pytest.approx(7.0, abs=1e-3)
    assert result["phase_error_ps"][0] == pytest.approx(207.0, abs=1e-3)
    assert len(result["phase_error_ps"]) == logic_sim.STEP_CYCLES


def test_phase_step_refuses_a_small_step_without_its_cycles_or_trace(monkeypatch):
    text = step_output(10.0, 16).replace("step small", "step tiny")
    monkeypatch.setattr(logic_sim, "simulate", lambda folder, name, params, case, **plusargs: logic_sim.parse(text))
    with pytest.raises(LogicSimError):
        logic_sim.phase_step({}, 3, "unused", 10.0, 16)
    with pytest.raises(LogicSimError):
        logic_sim.phase_step({}, 3, "unused", 10.0, 0)


@pytest.mark.parametrize("reference, feedback", [
    ([4.0 * cycle for cycle in range(10)], [4.0 * cycle for cycle in range(40)]),
    ([4.0 * cycle for cycle in range(40)], [1.0]),
    ([4.0 * cycle for cycle in range(40)], [8.0, 4.0, 12.0]),
])
def test_phase_error_refuses_short_or_unordered_edges(reference, feedback):
    with pytest.raises(LogicSimError):
        logic_sim.phase_errors_ps(reference, feedback)


# bench output

def test_parse_counts_failed_checks_and_model_errors():
    text = "\n".join(["check lock_band pass band 8", "check lock_vctrl FAIL vctrl 0.51 V",
                      "ERROR: model/vco_model.sv:38: vco_model: band is unknown while enabled",
                      "trace 24.000 reset 1", "sample 128.000 0.35000 4.000000e+09", "bench done"])
    run = logic_sim.parse(text)
    assert [name for name, _, _ in run.failed] == ["lock_vctrl"]
    assert run.failures == 2
    assert run.samples == [(128.0, 0.35, 4.0e9)]


def test_parse_counts_a_run_that_stopped_early():
    run = logic_sim.parse("check lock_band pass band 8\n")
    assert run.failures == 1


@pytest.mark.parametrize("line", ["check lock_band maybe", "trace 24.0 reset", "sample 1.0 0.35", "edge ref x"])
def test_parse_refuses_a_garbled_line(line):
    with pytest.raises(LogicSimError):
        logic_sim.parse(line + "\nbench done\n")


# parameter files

def test_parameter_file_round_trip(tmp_path):
    params = {"vdd": 0.7, "vco_hz_3_2": 4.2e9, "filter_c2_farad": 9.8e-14}
    path = logic_sim.write_params(params, tmp_path / "params.txt")
    assert logic_sim.read_params(path) == params


@pytest.mark.parametrize("text", ["vdd 0.7 V\n", "vdd\n", "vdd 0.7\nvdd 0.7\n", "vdd abc\n", "two words 0.7\n"])
def test_parameter_file_refuses_a_garbled_line(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text("# typical\n" + text)
    with pytest.raises(LogicSimError):
        logic_sim.read_params(path)


def test_parameter_file_must_exist(tmp_path):
    with pytest.raises(LogicSimError):
        logic_sim.read_params(tmp_path / "none.txt")


@pytest.mark.parametrize("value", [math.nan, math.inf, "0.7"])
def test_parameter_values_must_be_finite_numbers(tmp_path, value):
    with pytest.raises(LogicSimError):
        logic_sim.write_params({"vdd": value}, tmp_path / "params.txt")


def test_typical_file_is_what_its_generator_writes():
    from tb import typical_params
    assert logic_sim.read_params(run_logic.TYPICAL) == pytest.approx(typical_params.parameters(), rel=1e-5)


# case variations

def test_code_zero_puts_band_zero_0p4_percent_above_16_n():
    varied = run_logic.code_zero(logic_sim.read_params(run_logic.TYPICAL))
    assert run_logic.band_at_vmid(varied, 0) * 64e-9 == pytest.approx(256 * 1.004, abs=1e-6)


def test_band_gap_puts_the_band_above_two_counts_over_the_target():
    typical = logic_sim.read_params(run_logic.TYPICAL)
    varied = run_logic.band_gap(typical)
    counts = [run_logic.band_at_vmid(varied, band) * 64e-9 for band in range(16)]
    above = next(band for band, count in enumerate(counts) if count > 288)
    assert counts[above] == pytest.approx(290.0, abs=0.01)
    assert counts[above - 1] < 288 * 0.97
    centre = run_logic.vmid_index(typical)
    assert varied["vco_hz_5_4"] / varied[f"vco_hz_5_{centre}"] - 1 == pytest.approx(
        (typical["vco_hz_5_4"] / typical[f"vco_hz_5_{centre}"] - 1) / 2, rel=1e-9)


# the model parameter loader in SystemVerilog

LOADER_TOP = """`timescale 1ns / 1fs
module loader_top;
  import model_params::*;
  initial begin
    $display("vdd %0.3f band 3 at 0.30 V %0.4e", get("vdd"), lookup(VCO, 3, 0.30));
    $finish;
  end
endmodule
"""


@pytest.fixture(scope="module")
def loader(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loader")
    (folder / "top.sv").write_text(LOADER_TOP)
    program = folder / "top.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(logic_sim.ROOT / "model" / "model_params.sv"),
                    str(folder / "top.sv")], check=True)
    return program


def load(program, lines, folder):
    path = folder / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return subprocess.run(["vvp", "-n", str(program), f"+params={path}"], capture_output=True, text=True)


@needs_icarus
def test_loader_interpolates_the_table(loader, tmp_path):
    lines = [f"{name} {value!r}" for name, value in logic_sim.read_params(run_logic.TYPICAL).items()]
    done = load(loader, lines, tmp_path)
    assert done.returncode == 0, done.stdout
    typical = logic_sim.read_params(run_logic.TYPICAL)
    expected = (typical["vco_hz_3_1"] + typical["vco_hz_3_2"]) / 2
    assert f"band 3 at 0.30 V {expected:.4e}" in done.stdout


@needs_icarus
@pytest.mark.parametrize("change", ["missing", "garbled", "unknown", "repeated"])
def test_loader_stops_on_a_bad_file(loader, tmp_path, change):
    lines = [f"{name} {value!r}" for name, value in logic_sim.read_params(run_logic.TYPICAL).items()]
    if change == "missing":
        lines = [line for line in lines if not line.startswith("pfd_reset_ps ")]
    elif change == "garbled":
        lines.append("gate_delay_ps fifteen")
    elif change == "unknown":
        lines.append("vco_gain 1.0")
    else:
        lines.append(lines[5])
    done = load(loader, lines, tmp_path)
    assert done.returncode != 0
    assert "model parameters" in done.stdout


def test_settle_tie_puts_bands_10_and_11_at_whole_counts():
    varied = run_logic.settle_tie(logic_sim.read_params(run_logic.TYPICAL))
    counts = [run_logic.band_at_vmid(varied, band) * 64e-9 for band in range(16)]
    assert counts[10] == pytest.approx(280.0, abs=1e-6) and counts[11] == pytest.approx(295.0, abs=1e-6)
    # 11 is nearer to 288 by one count, and no other band lies as near
    assert abs(counts[11] - 288) < abs(counts[10] - 288) < min(abs(count - 288) for count in counts[:10] + counts[12:])


def test_duty_code15_at_50_moves_only_the_offset():
    typical = logic_sim.read_params(run_logic.TYPICAL)
    varied = run_logic.duty_code15_at_50(typical)
    assert varied["duty_pct_15"] == pytest.approx(50.0)
    assert varied["duty_pct_14"] - varied["duty_pct_15"] == pytest.approx(typical["duty_pct_14"] - typical["duty_pct_15"])


# the settling wait's parameter, as another bench reads it

BRIEF_PATTERN = r"localparam\b[^;]*\bWINDOW_OPEN_CYCLES\s*=\s*(?:\d+'d)?(\d+)"


def test_window_open_cycles_reads_the_band_search():
    import re
    source = run_logic.BAND_SEARCH.read_text()
    found = re.findall(BRIEF_PATTERN, source)
    assert len(found) == 1 and int(found[0]) == run_logic.window_open_cycles() > 0


@pytest.mark.parametrize("text, value", [
    ("  localparam int WINDOW_OPEN_CYCLES = 24;\n", 24),
    ("  localparam logic [7:0] WINDOW_OPEN_CYCLES = 8'd31;\n", 31),
])
def test_window_open_cycles_known_forms(tmp_path, text, value):
    path = tmp_path / "band_search.sv"
    path.write_text("module band_search;\n" + text + "endmodule\n")
    assert run_logic.window_open_cycles(path) == value


@pytest.mark.parametrize("text", ["  localparam int SETTLE_CYCLES = 24;\n",
                                  "  localparam int WINDOW_OPEN_CYCLES = 24;\n  localparam int WINDOW_OPEN_CYCLES = 25;\n"])
def test_window_open_cycles_missing_or_repeated_fails(tmp_path, text):
    path = tmp_path / "band_search.sv"
    path.write_text("module band_search;\n" + text + "endmodule\n")
    with pytest.raises(LogicSimError):
        run_logic.window_open_cycles(path)


@needs_icarus
def test_window_opens_the_settling_wait_after_a_band_change(tmp_path):
    # each window after a band change opens within one prescaler period after the wait; one on the same band much later
    run = logic_sim.simulate(tmp_path, "lock_n16", logic_sim.read_params(run_logic.TYPICAL), "lock", nsel=0,
                             window_open_cycles=run_logic.window_open_cycles())
    opened = [float(value) for _, name, value in run.traces if name == "window_open"]
    wait_ns = 4.0 * run_logic.window_open_cycles()
    assert len(opened) >= 5 and not run.failed
    assert wait_ns <= min(opened) < wait_ns + 1.0


# the oscillator model's settling after a band change

VCO_TOP = """`timescale 1ns / 1fs
module vco_top;
  import model_params::*;
  logic       enable = 1'b0;
  logic [3:0] band = 4'd3;
  real        vctrl = 0.35;
  logic       out;
  real        frequency;
  vco_model vco (.enable(enable), .band(band), .vctrl(vctrl), .out(out), .frequency(frequency));
  initial begin
    #1 enable = 1'b1;
    #500 band = 4'd5;
    #25;
    @(posedge out);
    $display("excess %0.6f after %0.4f ns", frequency / lookup(VCO, 5, 0.35) - 1.0, $realtime - 501.0);
    #500;
    @(posedge out);
    $display("settled %0.6f", frequency / lookup(VCO, 5, 0.35) - 1.0);
    $finish;
  end
endmodule
"""


def model_program(folder, top, model):
    """Compile a small top around one block model and the parameter package."""
    (folder / "top.sv").write_text(top)
    program = folder / "top.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(logic_sim.ROOT / "model" / "model_params.sv"),
                    str(logic_sim.ROOT / "model" / model), str(folder / "top.sv")], check=True)
    return program


@pytest.fixture(scope="module")
def vco_program(tmp_path_factory):
    return model_program(tmp_path_factory.mktemp("vco"), VCO_TOP, "vco_model.sv")


@pytest.mark.parametrize("settle_ns, settle_pct", [(25.0, 0.5), (12.0, -5.0)])
@needs_icarus
def test_vco_model_settles_from_its_starting_error_with_its_time_constant(vco_program, tmp_path, settle_ns, settle_pct):
    typical = logic_sim.read_params(run_logic.TYPICAL)
    typical.update(vco_settle_ns=settle_ns, vco_settle_pct=settle_pct)
    lines = [f"{name} {value!r}" for name, value in typical.items()]
    done = load(vco_program, lines, tmp_path)
    assert done.returncode == 0, done.stdout
    excess, after = map(float, re.search(r"excess (\S+) after (\S+) ns", done.stdout).groups())
    expected = settle_pct * 1e-2 * math.exp(-after / settle_ns)
    assert excess == pytest.approx(expected, rel=0.01) and excess * settle_pct > 0
    assert abs(float(re.search(r"settled (\S+)", done.stdout).group(1))) < 1e-9


@needs_icarus
def test_vco_model_refuses_a_zero_settling_time(vco_program, tmp_path):
    lines = [f"{name} {value!r}" for name, value in logic_sim.read_params(run_logic.TYPICAL).items()]
    lines = [line if not line.startswith("vco_settle_ns ") else "vco_settle_ns 0" for line in lines]
    done = load(vco_program, lines, tmp_path)
    assert done.returncode != 0 and "vco_settle_ns" in done.stdout


def test_code_one_puts_band_one_1p5_percent_above_and_band_zero_below_16_n():
    varied = run_logic.code_one(logic_sim.read_params(run_logic.TYPICAL))
    assert run_logic.band_at_vmid(varied, 1) * 64e-9 == pytest.approx(256 * 1.015, abs=1e-6)
    assert run_logic.band_at_vmid(varied, 0) * 64e-9 < 256 < run_logic.band_at_vmid(varied, 1) * 64e-9


# the loop filter model's preset path

FILTER_TOP = """`timescale 1ns / 1fs
module filter_top;
  import model_params::*;
  real  current = 0.0;
  logic preset = 1'b0;
  logic sample = 1'b0;
  real  vctrl;
  loop_filter_model filter (.current(current), .preset(preset), .sample(sample), .vctrl(vctrl));
  initial begin
    #1;
    filter.v1    = 0.0;
    filter.vctrl = 0.0;
    filter.last  = $realtime;
    preset       = 1'b1;
    #100 sample = 1'b1;
    #0.001 $display("after 100 ns %0.6f", vctrl);
    #299.999 sample = 1'b0;
    #0.001 $display("after 400 ns %0.6f", vctrl);
    $finish;
  end
endmodule
"""


@pytest.fixture(scope="module")
def filter_program(tmp_path_factory):
    return model_program(tmp_path_factory.mktemp("filter"), FILTER_TOP, "loop_filter_model.sv")


@pytest.mark.parametrize("preset_ohm", [10e3, 20e3])
@needs_icarus
def test_filter_model_climbs_to_vmid_with_the_preset_time_constant(filter_program, tmp_path, preset_ohm):
    typical = logic_sim.read_params(run_logic.TYPICAL)
    typical.update(filter_preset_ohm=preset_ohm)
    done = load(filter_program, [f"{name} {value!r}" for name, value in typical.items()], tmp_path)
    assert done.returncode == 0, done.stdout
    tau_ns = preset_ohm * (typical["filter_c1_farad"] + typical["filter_c2_farad"]) * 1e9
    for span in (100, 400):
        level = float(re.search(rf"after {span} ns (\S+)", done.stdout).group(1))
        # vctrl starts at 0 V as preset rises, and climbs toward vmid
        assert level == pytest.approx(typical["vmid"] * (1 - math.exp(-span / tau_ns)), rel=2e-3)


# the model bench's corner sets for the logic bench

@pytest.mark.parametrize("corner", sorted(run_logic.FITTED))
def test_fitted_sets_hold_the_keys_of_the_typical_set_and_name_their_run(corner):
    path = run_logic.FITTED[corner]
    fitted = logic_sim.read_params(path)
    assert set(fitted) == set(logic_sim.read_params(run_logic.TYPICAL))
    assert "tools/fitted_params.py" in path.read_text().splitlines()[1]
    assert f"at the {corner} corner" in path.read_text().splitlines()[0]
