* 4/5 prescaler

.subckt prescaler clk mc pre_clk vdd vss

* Each stage is a TSPC flip-flop whose output takes the value of its first
* node at the rising clock edge. The evaluate pair is slvt and the output
* pull-down rvt, so the precharged node falls before the output stage turns
* on, and an output that stays high droops by less than a third of the supply.

* first stage, q1_bar = nand(q2_bar, q3_bar)
N1 pull_1 q2_bar vdd vdd pmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins for fmax margin
N2 pull_1 q3_bar vdd vdd pmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins for fmax margin
N3 latch_1 clk pull_1 vdd pmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins for fmax margin
N4 latch_1 q2_bar stack_1 vss nmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins for fmax margin
N5 stack_1 q3_bar vss vss nmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins for fmax margin
N6 precharge_1 clk vdd vdd pmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins for fmax margin
N7 precharge_1 latch_1 foot_1 vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; slvt, evaluates before the output stage
N8 foot_1 clk vss vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; slvt, evaluates before the output stage
N9 q1_bar precharge_1 vdd vdd pmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins for fmax margin
N10 q1_bar clk hold_1 vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; rvt single fin, turns on late
N11 hold_1 precharge_1 vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; rvt single fin, turns on late

* second stage, q2 = not q1_bar
N12 pull_2 q1_bar vdd vdd pmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins for fmax margin
N13 latch_2 clk pull_2 vdd pmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins for fmax margin
N14 latch_2 q1_bar vss vss nmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins for fmax margin
N15 precharge_2 clk vdd vdd pmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins for fmax margin
N16 precharge_2 latch_2 foot_2 vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; slvt, evaluates before the output stage
N17 foot_2 clk vss vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; slvt, evaluates before the output stage
N18 q2 precharge_2 vdd vdd pmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins for fmax margin
N19 q2 clk hold_2 vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; rvt single fin, turns on late
N20 hold_2 precharge_2 vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; rvt single fin, turns on late

* Sample mc only at the edge where q2 falls. mc may change at any other
* time, which leaves the counters about two clock periods after the rising
* edge of pre_clk.

* modulus stage, q3_bar = nand(q2, mc)
N21 pull_3 q2 vdd vdd pmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins for fmax margin
N22 pull_3 mc vdd vdd pmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins for fmax margin
N23 latch_3 clk pull_3 vdd pmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins for fmax margin
N24 latch_3 q2 stack_3 vss nmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins for fmax margin
N25 stack_3 mc vss vss nmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins for fmax margin
N26 precharge_3 clk vdd vdd pmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins for fmax margin
N27 precharge_3 latch_3 foot_3 vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; slvt, evaluates before the output stage
N28 foot_3 clk vss vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; slvt, evaluates before the output stage
N29 q3_bar precharge_3 vdd vdd pmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins for fmax margin
N30 q3_bar clk hold_3 vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; rvt single fin, turns on late
N31 hold_3 precharge_3 vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; rvt single fin, turns on late

* feedback inverter
N32 q2_bar q2 vdd vdd pmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; in the count loop, 2 fins
N33 q2_bar q2 vss vss nmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; in the count loop, 2 fins

* output driver
N34 pre_clk q2_bar vdd vdd pmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; drives 1 fF and both counters
N35 pre_clk q2_bar vss vss nmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; drives 1 fF and both counters

* wire loads
Cw_pull_1 pull_1 vss {0.15f*wire_scale*cscale}
Cw_latch_1 latch_1 vss {0.15f*wire_scale*cscale}
Cw_stack_1 stack_1 vss {0.15f*wire_scale*cscale}
Cw_precharge_1 precharge_1 vss {0.15f*wire_scale*cscale}
Cw_foot_1 foot_1 vss {0.15f*wire_scale*cscale}
Cw_q1_bar q1_bar vss {0.15f*wire_scale*cscale}
Cw_hold_1 hold_1 vss {0.15f*wire_scale*cscale}
Cw_pull_2 pull_2 vss {0.15f*wire_scale*cscale}
Cw_latch_2 latch_2 vss {0.15f*wire_scale*cscale}
Cw_precharge_2 precharge_2 vss {0.15f*wire_scale*cscale}
Cw_foot_2 foot_2 vss {0.15f*wire_scale*cscale}
Cw_q2 q2 vss {0.15f*wire_scale*cscale}
Cw_hold_2 hold_2 vss {0.15f*wire_scale*cscale}
Cw_pull_3 pull_3 vss {0.15f*wire_scale*cscale}
Cw_latch_3 latch_3 vss {0.15f*wire_scale*cscale}
Cw_stack_3 stack_3 vss {0.15f*wire_scale*cscale}
Cw_precharge_3 precharge_3 vss {0.15f*wire_scale*cscale}
Cw_foot_3 foot_3 vss {0.15f*wire_scale*cscale}
Cw_q3_bar q3_bar vss {0.15f*wire_scale*cscale}
Cw_hold_3 hold_3 vss {0.15f*wire_scale*cscale}
Cw_q2_bar q2_bar vss {0.15f*wire_scale*cscale}

.ends prescaler
