* Program counter

.subckt program_counter pre_clk load fb_clk vdd vss

* The two stages form a Johnson counter (a, b) that steps 00, 10, 11, 01.
* Every state lies on that cycle, so the counter needs no reset.

* first stage, a = not b
N1 pull_a b vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum, pre_clk below 2 GHz
N2 latch_a pre_clk pull_a vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum, pre_clk below 2 GHz
N3 latch_a b vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; rvt, holds the sampled value longer
N4 precharge_a pre_clk vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum, pre_clk below 2 GHz
N5 precharge_a latch_a foot_a vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; slvt, evaluates before the output stage
N6 foot_a pre_clk vss vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; slvt, evaluates before the output stage
N7 a precharge_a vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; rvt, rises after the next stage evaluates
N8 a pre_clk hold_a vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; rvt single fin, turns on late
N9 hold_a precharge_a vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; rvt single fin, turns on late

* second stage, b_bar = not a
N10 pull_b a vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum, pre_clk below 2 GHz
N11 latch_b pre_clk pull_b vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum, pre_clk below 2 GHz
N12 latch_b a vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; rvt, holds the sampled value longer
N13 precharge_b pre_clk vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum, pre_clk below 2 GHz
N14 precharge_b latch_b foot_b vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; slvt, evaluates before the output stage
N15 foot_b pre_clk vss vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; slvt, evaluates before the output stage
N16 b_bar precharge_b vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; rvt, rises after the next stage evaluates
N17 b_bar pre_clk hold_b vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; rvt single fin, turns on late
N18 hold_b precharge_b vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; rvt single fin, turns on late

* feedback inverter
N19 b b_bar vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum, light internal load
N20 b b_bar vss vss nmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum, light internal load

* load decode, state 00
N21 load_pull a vdd vdd pmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins, two in series
N22 load b load_pull vdd pmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins, two in series
N23 load a vss vss nmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum, light internal load
N24 load b vss vss nmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum, light internal load

* Drive fb_clk from b_bar through one inverter, so its rising edge follows
* the clock edge that starts the cycle by a fixed delay.

* feedback clock driver
N25 fb_clk b_bar vdd vdd pmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; drives 1 fF and the PFD input
N26 fb_clk b_bar vss vss nmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; drives 1 fF and the PFD input

* wire loads
Cw_pull_a pull_a vss {0.15f*wire_scale*cscale}
Cw_latch_a latch_a vss {0.15f*wire_scale*cscale}
Cw_precharge_a precharge_a vss {0.15f*wire_scale*cscale}
Cw_foot_a foot_a vss {0.15f*wire_scale*cscale}
Cw_a a vss {0.15f*wire_scale*cscale}
Cw_hold_a hold_a vss {0.15f*wire_scale*cscale}
Cw_pull_b pull_b vss {0.15f*wire_scale*cscale}
Cw_latch_b latch_b vss {0.15f*wire_scale*cscale}
Cw_precharge_b precharge_b vss {0.15f*wire_scale*cscale}
Cw_foot_b foot_b vss {0.15f*wire_scale*cscale}
Cw_b_bar b_bar vss {0.15f*wire_scale*cscale}
Cw_hold_b hold_b vss {0.15f*wire_scale*cscale}
Cw_b b vss {0.15f*wire_scale*cscale}
Cw_load_pull load_pull vss {0.15f*wire_scale*cscale}

.ends program_counter
