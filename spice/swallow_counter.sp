* Swallow counter

.subckt swallow_counter pre_clk load swallow0 swallow1 mc vdd vss

* The two stages delay load by one and two cycles of pre_clk. mc is high in
* the load cycle when S is at least 1, in the next when S is at least 2 and in
* the one after when S is 3. Each load rewrites both stages, so a bad
* power-up state is gone after two cycles.

* first stage, first_bar = nand(load, swallow1)
N1 pull_1 load vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum, pre_clk below 2 GHz
N2 pull_1 swallow1 vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum, pre_clk below 2 GHz
N3 latch_1 pre_clk pull_1 vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum, pre_clk below 2 GHz
N4 latch_1 load stack_1 vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; rvt, holds the sampled value longer
N5 stack_1 swallow1 vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; rvt, holds the sampled value longer
N6 precharge_1 pre_clk vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum, pre_clk below 2 GHz
N7 precharge_1 latch_1 foot_1 vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; slvt, evaluates before the output stage
N8 foot_1 pre_clk vss vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; slvt, evaluates before the output stage
N9 first_bar precharge_1 vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; rvt, rises after the next stage evaluates
N10 first_bar pre_clk hold_1 vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; rvt single fin, turns on late
N11 hold_1 precharge_1 vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; rvt single fin, turns on late

* second stage, second = not first_bar
N12 pull_2 first_bar vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum, pre_clk below 2 GHz
N13 latch_2 pre_clk pull_2 vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum, pre_clk below 2 GHz
N14 latch_2 first_bar vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; rvt, holds the sampled value longer
N15 precharge_2 pre_clk vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum, pre_clk below 2 GHz
N16 precharge_2 latch_2 foot_2 vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; slvt, evaluates before the output stage
N17 foot_2 pre_clk vss vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; slvt, evaluates before the output stage
N18 second precharge_2 vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; rvt, rises after the next stage evaluates
N19 second pre_clk hold_2 vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; rvt single fin, turns on late
N20 hold_2 precharge_2 vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; rvt single fin, turns on late

* first and third cycles
N21 pull_or second vdd vdd pmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins, up to three in series
N22 pull_or swallow0 vdd vdd pmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins, up to three in series
N23 mc_bar load pull_or vdd pmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins, up to three in series
N24 pull_or_2 swallow0 pull_or vdd pmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins, up to three in series
N25 mc_bar swallow1 pull_or_2 vdd pmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins, up to three in series
N26 mc_bar load pull_down vss nmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum, light internal load
N27 pull_down swallow0 vss vss nmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum, light internal load
N28 pull_down swallow1 vss vss nmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum, light internal load
N29 mc_bar second pull_down_2 vss nmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum, light internal load
N30 pull_down_2 swallow0 vss vss nmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum, light internal load

* second cycle and output
N31 mc mc_bar vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum, pre_clk below 2 GHz
N32 mc first_bar vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum, pre_clk below 2 GHz
N33 mc mc_bar nand_stack vss nmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins, two in series
N34 nand_stack first_bar vss vss nmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins, two in series

* wire loads
Cw_pull_1 pull_1 vss {0.15f*wire_scale*cscale}
Cw_latch_1 latch_1 vss {0.15f*wire_scale*cscale}
Cw_stack_1 stack_1 vss {0.15f*wire_scale*cscale}
Cw_precharge_1 precharge_1 vss {0.15f*wire_scale*cscale}
Cw_foot_1 foot_1 vss {0.15f*wire_scale*cscale}
Cw_first_bar first_bar vss {0.15f*wire_scale*cscale}
Cw_hold_1 hold_1 vss {0.15f*wire_scale*cscale}
Cw_pull_2 pull_2 vss {0.15f*wire_scale*cscale}
Cw_latch_2 latch_2 vss {0.15f*wire_scale*cscale}
Cw_precharge_2 precharge_2 vss {0.15f*wire_scale*cscale}
Cw_foot_2 foot_2 vss {0.15f*wire_scale*cscale}
Cw_second second vss {0.15f*wire_scale*cscale}
Cw_hold_2 hold_2 vss {0.15f*wire_scale*cscale}
Cw_mc_bar mc_bar vss {0.15f*wire_scale*cscale}
Cw_pull_or pull_or vss {0.15f*wire_scale*cscale}
Cw_pull_or_2 pull_or_2 vss {0.15f*wire_scale*cscale}
Cw_pull_down pull_down vss {0.15f*wire_scale*cscale}
Cw_pull_down_2 pull_down_2 vss {0.15f*wire_scale*cscale}
Cw_nand_stack nand_stack vss {0.15f*wire_scale*cscale}

.ends swallow_counter
