* okegyratorsynth analog top

.subckt okegyratorsynth ref_in clk_out pre_clk duty_hi band0 band1 band2 band3 swallow0 swallow1
+ trim0 trim1 trim2 trim3 enable preset pfd_en det_en det_zero clk_en vdd vss

* bias and oscillator
xbias enable icp_ref ivco_ref vbn vmid vdd vss bias
xvco outp outn vctrl band0 band1 band2 band3 ivco_ref enable vdd vss vco

* output path, the detector tapped ahead of the gate
xout outp outn trim0 trim1 trim2 trim3 vbn converter_out converter_outb vdd vss cml_to_cmos
xdetector converter_out converter_outb det_en det_zero vbn duty_hi vdd vss duty_detector
xgate converter_out clk_en clk_out vdd vss clock_gate

* feedback path, divider copy with its trim at mid-code
xfeed outp outn vss vss vss vdd vbn div_clk div_clkb vdd vss cml_to_cmos
xdivider div_clk swallow0 swallow1 pre_clk fb_clk vdd vss divider

* phase detector, pump and filter
xpfd ref_in fb_clk pfd_en up upb dn dnb vdd vss pfd
xpump up upb dn dnb icp_ref band0 band1 band2 band3 vctrl dummy vdd vss charge_pump
xbuffer vctrl dummy vbn vdd vss cp_buffer
xfilter vctrl preset vmid vdd vss loop_filter

* wire loads between blocks
Cw_icp_ref icp_ref vss {1f*wire_scale*cscale}
Cw_ivco_ref ivco_ref vss {1f*wire_scale*cscale}
Cw_vbn vbn vss {1f*wire_scale*cscale}
Cw_vmid vmid vss {1f*wire_scale*cscale}
Cw_outp outp vss {1f*wire_scale*cscale}
Cw_outn outn vss {1f*wire_scale*cscale}
Cw_converter_out converter_out vss {1f*wire_scale*cscale}
Cw_converter_outb converter_outb vss {1f*wire_scale*cscale}
Cw_clk_out clk_out vss {1f*wire_scale*cscale}
Cw_div_clk div_clk vss {1f*wire_scale*cscale}
Cw_div_clkb div_clkb vss {1f*wire_scale*cscale}
Cw_pre_clk pre_clk vss {1f*wire_scale*cscale}
Cw_fb_clk fb_clk vss {1f*wire_scale*cscale}
Cw_up up vss {1f*wire_scale*cscale}
Cw_upb upb vss {1f*wire_scale*cscale}
Cw_dn dn vss {1f*wire_scale*cscale}
Cw_dnb dnb vss {1f*wire_scale*cscale}
Cw_vctrl vctrl vss {1f*wire_scale*cscale}
Cw_dummy dummy vss {1f*wire_scale*cscale}
Cw_duty_hi duty_hi vss {1f*wire_scale*cscale}

.ends okegyratorsynth
