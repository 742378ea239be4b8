// Phase-frequency detector model

`timescale 1ns / 1fs

module pfd_model (
  input  logic ref_in,
  input  logic fb_clk,
  input  logic pfd_en,
  output logic up,
  output logic dn
);

  import model_params::*;

  real  delay_ns;
  real  reset_ns;
  logic up_state;
  logic dn_state;

  initial begin
    delay_ns = get("pfd_delay_ps") * 1e-3;
    reset_ns = get("pfd_reset_ps") * 1e-3;
    up_state = 1'b0;
    dn_state = 1'b0;
    up       = 1'b0;
    dn       = 1'b0;
  end

  // Edge states
  always @(posedge ref_in)
    if (pfd_en === 1'b1)
      up_state = 1'b1;

  always @(posedge fb_clk)
    if (pfd_en === 1'b1)
      dn_state = 1'b1;

  // Both states set: clear them after the reset pulse. Edges during the pulse are lost, as in the circuit.
  always @(up_state or dn_state or pfd_en)
    if (pfd_en !== 1'b1) begin
      up_state = 1'b0;
      dn_state = 1'b0;
    end else if (up_state && dn_state) begin
      #(reset_ns);
      up_state = 1'b0;
      dn_state = 1'b0;
    end

  // Outputs follow the states after the detector's delay
  always @(up_state)
    up <= #(delay_ns) up_state;

  always @(dn_state)
    dn <= #(delay_ns) dn_state;

endmodule
