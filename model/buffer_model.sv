// Output buffer and duty detector model

`timescale 1ns / 1fs

module buffer_model (
  input  logic       vco,
  input  logic [3:0] trim,
  input  logic       det_en,
  input  logic       det_zero,
  output logic       duty_hi,
  output real        duty
);

  import model_params::*;

  real     threshold;
  real     offset_raw;
  real     residual;
  real     zero_ns;
  real     settle_ns;
  real     offset;
  realtime zero_start;
  logic    decision;

  initial begin
    threshold  = get("detector_threshold_pct");
    offset_raw = get("detector_offset_pct");
    residual   = get("detector_residual_pct");
    zero_ns    = get("detector_zero_ns");
    settle_ns  = get("detector_settle_ns");
    offset     = offset_raw;
    zero_start = 0;
    duty       = 50.0;
    decision   = 1'b0;
    duty_hi    = 1'b0;
  end

  // Duty at the converter output against the trim code
  always @(trim)
    if ($isunknown(trim))
      $error("buffer_model: trim is unknown");
    else
      duty = duty_pct[trim];

  // Auto-zero: a long enough phase leaves the residual offset, a short one keeps the raw offset
  always @(posedge det_zero) begin
    if (det_en !== 1'b1)
      $error("buffer_model: det_zero rose while det_en is low");
    zero_start = $realtime;
  end

  always @(negedge det_zero)
    offset = ($realtime - zero_start >= zero_ns) ? residual : offset_raw;

  always @(negedge det_en)
    offset = offset_raw;

  // Decision after the averaging filter settles; held low while the detector is off or zeroing
  always @(duty or offset or det_en or det_zero)
    decision = det_en === 1'b1 && det_zero !== 1'b1 && duty > threshold + offset;

  always @(decision)
    duty_hi <= #(settle_ns) decision;

endmodule
