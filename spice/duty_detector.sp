* Duty-cycle detector

.subckt duty_detector clk clkb det_en det_zero vbn duty_hi vdd vss

* clock averages, two poles of 5 ns
Rclk_first clk clk_filter {100k*rscale}
Cclk_first clk_filter vss {50f*cscale}
Rclk_second clk_filter clk_average {200k*rscale}
Cclk_second clk_average vss {25f*cscale}
Rclkb_first clkb clkb_filter {100k*rscale}
Cclkb_first clkb_filter vss {50f*cscale}
Rclkb_second clkb_filter clkb_average {200k*rscale}
Cclkb_second clkb_average vss {25f*cscale}

* half-step threshold offset
* The divider scales the clk average by 0.9802 (49.5 to 1), so duty_hi rises at 50.5% duty instead of 50%. A
* higher trim code gives a higher duty and the search keeps a bit while duty_hi is low, so it ends on the last
* code at or below 50.5%, which is the code nearest 50%. The divider sits ahead of the auto-zero switches, so the
* zero phase leaves it in place, and its resistor ratio holds at every corner.
Roffset clk_filter offset_return {4.95meg*rscale}
N1 offset_return det_en vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; rvt for low leakage, on-resistance 0.5% of the divider

* auto-zero input select
* While det_zero is high both preamplifier inputs take the clkb average, through a series switch that is open,
* so no current flows through the closed one and the two inputs are exactly equal.
N2 zero_b det_zero vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; static select
N3 zero_b det_zero vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; static select
N4 clk_average zero_b sense vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; passes 0.35 V into a gate
N5 clkb_average det_zero sense vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; passes 0.35 V into a gate

* preamplifier
N6 preamp_tail vbn preamp_enable vss nmos_slvt l=40n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 10 uA tail
N7 preamp_enable det_en vss vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; enable switch, rvt for low leakage
N8 preamp_minus sense preamp_tail vss nmos_slvt l=40n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} ; 16 fins keep its stored offset times the gain within the output range
N9 preamp_plus clkb_average preamp_tail vss nmos_slvt l=40n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} ; matches N8
Rpreamp_minus vdd preamp_minus {75k*rscale} ; 0.38 V drop, a gain of about 11
Rpreamp_plus vdd preamp_plus {75k*rscale} ; matches Rpreamp_minus

* offset storage
* The comparator inputs are reset to the clkb average while the preamplifier output, its own offset times its
* gain, charges the series capacitors. Afterwards the capacitors subtract that output, and what remains is the
* comparator's offset divided by the preamplifier's gain.
Cstore_plus preamp_plus plus {50f*cscale}
Cstore_minus preamp_minus minus {50f*cscale}
N10 plus det_zero clkb_average vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; reset, off with the gate at ground
N11 minus det_zero clkb_average vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; reset, matches N10

* comparator first stage
N12 tail vbn tail_enable vss nmos_slvt l=40n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 10 uA tail
N13 tail_enable det_en vss vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; enable switch, rvt for low leakage
N14 mirror plus tail vss nmos_slvt l=40n nfin=24 asej={junction_area(24)} adej={junction_area(24)} psej={junction_perimeter(24)} pdej={junction_perimeter(24)} ; plus input, first half
N15 mirror plus tail vss nmos_slvt l=40n nfin=24 asej={junction_area(24)} adej={junction_area(24)} psej={junction_perimeter(24)} pdej={junction_perimeter(24)} ; plus input, second half
N16 first_stage minus tail vss nmos_slvt l=40n nfin=24 asej={junction_area(24)} adej={junction_area(24)} psej={junction_perimeter(24)} pdej={junction_perimeter(24)} ; minus input, first half
N17 first_stage minus tail vss nmos_slvt l=40n nfin=24 asej={junction_area(24)} adej={junction_area(24)} psej={junction_perimeter(24)} pdej={junction_perimeter(24)} ; minus input, second half
* Source resistors lower the mirror's transconductance, so its mismatch counts for less at the input.
N18 mirror mirror mirror_source vdd pmos_slvt l=40n nfin=24 asej={junction_area(24)} adej={junction_area(24)} psej={junction_perimeter(24)} pdej={junction_perimeter(24)} ; wide for matching
N19 first_stage mirror first_source vdd pmos_slvt l=40n nfin=24 asej={junction_area(24)} adej={junction_area(24)} psej={junction_perimeter(24)} pdej={junction_perimeter(24)} ; matches N18
Rmirror_source vdd mirror_source {20k*rscale}
Rfirst_source vdd first_source {20k*rscale}

* comparator second stage
* The load takes its bias through a local low-pass, because its drain swings rail to rail on every decision and
* would kick vbn, which the converters' tails share.
Rload_bias vbn load_bias {100k*rscale}
Cload_bias load_bias vss {50f*cscale}
N20 second_stage first_stage second_source vdd pmos_slvt l=40n nfin=24 asej={junction_area(24)} adej={junction_area(24)} psej={junction_perimeter(24)} pdej={junction_perimeter(24)} ; same density as N18 for the 5 uA load
Rsecond_source vdd second_source {20k*rscale} ; same drop as the mirror, so the stage trips at balance
N21 second_stage load_bias load_enable vss nmos_slvt l=80n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 5 uA load, two fins for matching
N22 load_enable det_en vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; enable switch, rvt for low leakage
N23 second_stage det_en vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; holds the stage high while off
* With det_zero high the comparator's inputs are shorted and both stages would sit at their trip points,
* where a millivolt of offset decides the level and the operating point can be lost. The stage is held
* high through the zero phase instead, as while the detector is off, and the decision follows its release.
N30 second_stage zero_b vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; holds the stage high during auto-zero, several times the load's 5 uA

* output levels
N24 decision second_stage vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; gain stage
N25 decision second_stage vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; gain stage
N26 decision_b decision vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; restores the level
N27 decision_b decision vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; restores the level
N28 duty_hi decision_b vss vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; drives 1 fF
N29 duty_hi decision_b vdd vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; drives 1 fF

* wire loads
Cw_clk_filter clk_filter vss {0.15f*wire_scale*cscale}
Cw_clk_average clk_average vss {0.15f*wire_scale*cscale}
Cw_clkb_filter clkb_filter vss {0.15f*wire_scale*cscale}
Cw_clkb_average clkb_average vss {0.15f*wire_scale*cscale}
Cw_offset_return offset_return vss {0.15f*wire_scale*cscale}
Cw_zero_b zero_b vss {0.15f*wire_scale*cscale}
Cw_sense sense vss {0.15f*wire_scale*cscale}
Cw_preamp_tail preamp_tail vss {0.15f*wire_scale*cscale}
Cw_preamp_enable preamp_enable vss {0.15f*wire_scale*cscale}
Cw_preamp_minus preamp_minus vss {0.15f*wire_scale*cscale}
Cw_preamp_plus preamp_plus vss {0.15f*wire_scale*cscale}
Cw_plus plus vss {0.15f*wire_scale*cscale}
Cw_minus minus vss {0.15f*wire_scale*cscale}
Cw_tail tail vss {0.15f*wire_scale*cscale}
Cw_tail_enable tail_enable vss {0.15f*wire_scale*cscale}
Cw_mirror mirror vss {0.15f*wire_scale*cscale}
Cw_first_stage first_stage vss {0.15f*wire_scale*cscale}
Cw_second_stage second_stage vss {0.15f*wire_scale*cscale}
Cw_load_enable load_enable vss {0.15f*wire_scale*cscale}
Cw_load_bias load_bias vss {0.15f*wire_scale*cscale}
Cw_mirror_source mirror_source vss {0.15f*wire_scale*cscale}
Cw_first_source first_source vss {0.15f*wire_scale*cscale}
Cw_second_source second_source vss {0.15f*wire_scale*cscale}
Cw_decision decision vss {0.15f*wire_scale*cscale}
Cw_decision_b decision_b vss {0.15f*wire_scale*cscale}

.ends duty_detector
