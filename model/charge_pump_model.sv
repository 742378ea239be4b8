// Charge pump model

`timescale 1ns / 1fs

module charge_pump_model (
  input  logic       up,
  input  logic       dn,
  input  logic [3:0] band,
  input  real        vctrl,
  output real        current
);

  import model_params::*;

  real headroom;
  real vdd;
  real dn_amps;
  real up_amps;

  // Test hook: a bench may scale the current to model a broken pump
  real scale = 1.0;

  initial begin
    headroom = get("pump_headroom_v");
    vdd      = get("vdd");
    current  = 0.0;
  end

  // Current from the band's table; each source fades to zero within the headroom of its rail
  always @(up or dn or band or vctrl) begin
    if ($isunknown(up) || $isunknown(dn))
      $error("charge_pump_model: up or dn is unknown");
    if ($isunknown(band)) begin
      current = 0.0;
    end else begin
      dn_amps = lookup(DN, band, vctrl);
      up_amps = dn_amps * lookup(RATIO, band, vctrl);
      if (vctrl < headroom)
        dn_amps = dn_amps * (vctrl > 0.0 ? vctrl / headroom : 0.0);
      if (vctrl > vdd - headroom)
        up_amps = up_amps * (vctrl < vdd ? (vdd - vctrl) / headroom : 0.0);
      current = scale * ((up === 1'b1 ? up_amps : 0.0) - (dn === 1'b1 ? dn_amps : 0.0));
    end
  end

endmodule
