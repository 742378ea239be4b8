// Clock gate model

`timescale 1ns / 1fs

module clock_gate_model (
  input  logic clk,
  input  logic clk_en,
  output logic clk_out
);

  import model_params::*;

  real     delay_ns;
  logic    meta;
  logic    synced;
  logic    passed;
  realtime rise;
  realtime clk_rise;
  realtime clk_high;
  int      runts;

  initial begin
    delay_ns = get("gate_delay_ps") * 1e-3;
    meta     = 1'b0;
    synced   = 1'b0;
    passed   = 1'b0;
    clk_out  = 1'b0;
    clk_rise = 0;
    clk_high = 0;
    rise     = 0;
    runts    = 0;
  end

  // Two flops on the oscillator clock, then a latch open while the clock is low
  always @(posedge clk) begin
    synced <= meta;
    meta   <= clk_en === 1'b1;
  end

  always @(clk or synced)
    if (!clk)
      passed = synced;

  always @(clk or passed)
    clk_out <= #(delay_ns) clk && passed;

  // Every pulse at the output must be as wide as the clock's own high time
  always @(posedge clk)
    clk_rise = $realtime;

  always @(negedge clk)
    clk_high = $realtime - clk_rise;

  always @(posedge clk_out)
    rise = $realtime;

  always @(negedge clk_out)
    if ($realtime - rise < 0.9 * clk_high) begin
      runts++;
      $error("clock_gate_model: runt pulse of %0.1f ps at clk_out", ($realtime - rise) * 1e3);
    end

endmodule
