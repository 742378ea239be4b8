* Divider

.subckt divider clk swallow0 swallow1 pre_clk fb_clk vdd vss

* prescaler and counters
Xprescaler clk mc pre_clk vdd vss prescaler
Xswallow_counter pre_clk load swallow0 swallow1 mc vdd vss swallow_counter
Xprogram_counter pre_clk load fb_clk vdd vss program_counter

* wires between blocks
Cw_mc mc vss {1f*wire_scale*cscale}
Cw_load load vss {1f*wire_scale*cscale}

.ends divider
