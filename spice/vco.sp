* VCO

.subckt vco outp outn vctrl band0 band1 band2 band3 ivco_ref enable vdd vss

* antiphase gyrator pair
xp outp tail tail0 tail1 tail2 tail3 load_bias vctrl band0 band1 band2 band3 ivco_ref enable vdd vss gyrator
xn outn tail tail0 tail1 tail2 tail3 load_bias vctrl band0 band1 band2 band3 ivco_ref enable vdd vss gyrator

* wire loads between the cells
Cw_tail tail vss {1f*wire_scale*cscale}
Cw_tail0 tail0 vss {1f*wire_scale*cscale}
Cw_tail1 tail1 vss {1f*wire_scale*cscale}
Cw_tail2 tail2 vss {1f*wire_scale*cscale}
Cw_tail3 tail3 vss {1f*wire_scale*cscale}
Cw_load_bias load_bias vss {1f*wire_scale*cscale}

.ends vco
