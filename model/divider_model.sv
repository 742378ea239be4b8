// Divider model

`timescale 1ns / 1fs

module divider_model (
  input  logic       vco,
  input  logic [1:0] swallow,
  output logic       pre_clk,
  output logic       fb_clk
);

  import model_params::*;

  real     delay_ns;
  real     max_hz;
  realtime last_edge;
  int      vco_edges;
  int      modulus;
  int      program_count;
  int      swallow_left;

  initial begin
    delay_ns      = get("divider_delay_ps") * 1e-3;
    max_hz        = get("prescaler_max_hz");
    last_edge     = 0;
    vco_edges     = 0;
    modulus       = 4;
    program_count = 0;
    swallow_left  = 0;
    pre_clk       = 1'b0;
    fb_clk        = 1'b0;
  end

  always @(posedge vco) begin
    // Prescaler rating
    if (last_edge > 0 && $realtime - last_edge < 1.0e9 / max_hz)
      $error("divider_model: %0.3f GHz is above the prescaler's %0.3f GHz",
             1.0 / ($realtime - last_edge), max_hz * 1e-9);
    last_edge = $realtime;

    // Prescaler: 4 or 5 oscillator cycles a pre_clk cycle
    vco_edges++;
    if (vco_edges == 2)
      pre_clk <= #(delay_ns) 1'b0;
    if (vco_edges >= modulus) begin
      vco_edges = 0;
      pre_clk <= #(delay_ns) 1'b1;

      // Program counter of 4 prescaler cycles; the swallow counter holds the modulus at 5 for the first S
      program_count = (program_count + 1) % 4;
      if (program_count == 0) begin
        if ($isunknown(swallow))
          $error("divider_model: swallow is unknown");
        swallow_left = swallow;
        fb_clk <= #(delay_ns) 1'b1;
      end else if (program_count == 2) begin
        fb_clk <= #(delay_ns) 1'b0;
      end
      if (swallow_left > 0) begin
        modulus = 5;
        swallow_left--;
      end else begin
        modulus = 4;
      end
    end
  end

endmodule
