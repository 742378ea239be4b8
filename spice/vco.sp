* VCO

.subckt vco outp outn vctrl band0 band1 band2 band3 ivco_ref enable vdd vss

* antiphase gyrator pair
xp outp tail load_bias vctrl band0 band1 band2 band3 ivco_ref enable vdd vss gyrator
xn outn tail load_bias vctrl band0 band1 band2 band3 ivco_ref enable vdd vss gyrator

* wire loads between the cells
Cw_tail tail vss {1f*wire_scale*cscale}
Cw_load_bias load_bias vss {1f*wire_scale*cscale}

.ends vco
