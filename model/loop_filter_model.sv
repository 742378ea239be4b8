// Loop filter model

`timescale 1ns / 1fs

module loop_filter_model (
  input  real  current,
  input  logic preset,
  input  logic sample,
  output real  vctrl
);

  import model_params::*;

  localparam real STEP_NS = 0.02;

  real     resistance;
  real     preset_resistance;
  real     c1;
  real     c2;
  real     vmid;
  real     vdd;
  real     tau;
  real     preset_tau;
  real     held;
  logic    preset_held;
  real     v1;
  realtime last;

  initial begin
    resistance        = get("filter_r_ohm");
    preset_resistance = get("filter_preset_ohm");
    c1                = get("filter_c1_farad");
    c2                = get("filter_c2_farad");
    vmid              = get("vmid");
    vdd               = get("vdd");
    tau               = resistance * c1 * c2 / (c1 + c2);
    preset_tau        = preset_resistance * (c1 + c2);
    held              = 0.0;
    preset_held       = 1'b1;
    v1                = vmid;
    vctrl             = vmid;
    last              = 0;
  end

  // Exact step with the current and preset held since the last event. The voltage across R relaxes with the
  // time constant R C1 C2 / (C1 + C2). The charge grows linearly, or with preset high relaxes toward
  // (C1 + C2) (vmid + I Rp) with the time constant Rp (C1 + C2) of the preset path.
  function automatic void advance();
    real dt;
    real charge;
    real settled_charge;
    real across;
    real settled;
    dt   = ($realtime - last) * 1e-9;
    last = $realtime;
    if (dt > 0.0) begin
      charge = c1 * v1 + c2 * vctrl;
      if (preset_held === 1'b1) begin
        settled_charge = (c1 + c2) * (vmid + held * preset_resistance);
        charge         = settled_charge + (charge - settled_charge) * $exp(-dt / preset_tau);
        settled        = 0.0;
      end else begin
        charge  = charge + held * dt;
        settled = held * tau / c2;
      end
      across = settled + (vctrl - v1 - settled) * $exp(-dt / tau);
      v1     = (charge - c2 * across) / (c1 + c2);
      vctrl  = v1 + across;
      if (vctrl < 0.0 || vctrl > vdd)
        $error("loop_filter_model: vctrl %0.3f V outside 0 to %0.3f V", vctrl, vdd);
    end
    held        = current;
    preset_held = preset;
  endfunction

  always @(current or preset or sample)
    advance();

  // Step while a source is on, so that the pump sees vctrl near a rail
  always begin
    wait (held != 0.0);
    #(STEP_NS);
    advance();
  end

endmodule
