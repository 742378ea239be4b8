// Oscillator model

`timescale 1ns / 1fs

module vco_model (
  input  logic       enable,
  input  logic [3:0] band,
  input  real        vctrl,
  output logic       out,
  output real        frequency
);

  import model_params::*;

  real     start_ns;
  real     vdd;
  real     half_ns;
  real     settle_ns;
  real     settle_pct;
  realtime band_changed_at;

  // Test hook: a bench may scale the frequency to model a disturbance
  real scale = 1.0;

  initial begin
    start_ns        = get("vco_start_ns");
    vdd             = get("vdd");
    settle_ns       = get("vco_settle_ns");
    settle_pct      = get("vco_settle_pct");
    band_changed_at = -1.0e6;
    out             = 1'b0;
    frequency       = 0.0;
    if (settle_ns <= 0.0)
      $fatal(1, "vco_model: vco_settle_ns is %0.3f, not above 0", settle_ns);
  end

  // After a band change the frequency approaches its new value exponentially, from settle_pct away
  always @(band)
    band_changed_at = $realtime;

  function automatic real settling();
    return 1.0 + settle_pct * 1e-2 * $exp(-($realtime - band_changed_at) / settle_ns);
  endfunction

  // Oscillate from the table, one half period at a time, at the control voltage of its start
  always begin
    if (enable !== 1'b1) begin
      out       = 1'b0;
      frequency = 0.0;
      @(posedge enable);
      #(start_ns);
    end else begin
      if ($isunknown(band))
        $error("vco_model: band is unknown while enabled");
      if (vctrl < 0.0 || vctrl > vdd)
        $error("vco_model: vctrl %0.3f V outside 0 to %0.3f V", vctrl, vdd);
      frequency = scale * lookup(VCO, band, vctrl) * settling();
      if (frequency <= 0.0) begin
        // A band that does not oscillate here holds its output low; look again after a nanosecond
        frequency = 0.0;
        out       = 1'b0;
        #1;
      end else begin
        half_ns = 0.5e9 / frequency;
        #(half_ns) out = enable ? ~out : 1'b0;
      end
    end
  end

endmodule
