* Duty-cycle detector

.subckt duty_detector clk clkb det_en det_swap vbn duty_hi vdd vss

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
* code at or below 50.5%, which is the code nearest 50%. The divider sits ahead of the swap to keep its sign
* when the inputs are exchanged, and its resistor ratio holds at every corner.
Roffset clk_filter offset_return {4.95meg*rscale}
N1 offset_return det_en vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; rvt for low leakage, on-resistance 0.5% of the divider

* input swap
N2 swap_b det_swap vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; static select
N3 swap_b det_swap vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; static select
N4 clk_average swap_b plus vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; passes 0.35 V into a gate
N5 clkb_average swap_b minus vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; passes 0.35 V into a gate
N6 clk_average det_swap minus vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; passes 0.35 V into a gate
N7 clkb_average det_swap plus vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; passes 0.35 V into a gate

* first stage
* Each input device is two 24-fin halves, so the pair and its mirror hold the random offset near 0.34% of duty.
N8 tail vbn tail_enable vss nmos_slvt l=40n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 10 uA tail
N9 tail_enable det_en vss vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; enable switch, rvt for low leakage
N10 mirror plus tail vss nmos_slvt l=40n nfin=24 asej={junction_area(24)} adej={junction_area(24)} psej={junction_perimeter(24)} pdej={junction_perimeter(24)} ; plus input, first half
N11 mirror plus tail vss nmos_slvt l=40n nfin=24 asej={junction_area(24)} adej={junction_area(24)} psej={junction_perimeter(24)} pdej={junction_perimeter(24)} ; plus input, second half
N12 first_stage minus tail vss nmos_slvt l=40n nfin=24 asej={junction_area(24)} adej={junction_area(24)} psej={junction_perimeter(24)} pdej={junction_perimeter(24)} ; minus input, first half
N13 first_stage minus tail vss nmos_slvt l=40n nfin=24 asej={junction_area(24)} adej={junction_area(24)} psej={junction_perimeter(24)} pdej={junction_perimeter(24)} ; minus input, second half
N14 mirror mirror vdd vdd pmos_slvt l=40n nfin=24 asej={junction_area(24)} adej={junction_area(24)} psej={junction_perimeter(24)} pdej={junction_perimeter(24)} ; wide for matching
N15 first_stage mirror vdd vdd pmos_slvt l=40n nfin=24 asej={junction_area(24)} adej={junction_area(24)} psej={junction_perimeter(24)} pdej={junction_perimeter(24)} ; matches N14

* second stage
N16 second_stage first_stage vdd vdd pmos_slvt l=40n nfin=24 asej={junction_area(24)} adej={junction_area(24)} psej={junction_perimeter(24)} pdej={junction_perimeter(24)} ; same density as N14 for the 5 uA load
N17 second_stage vbn load_enable vss nmos_slvt l=40n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 5 uA load
N18 load_enable det_en vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; enable switch, rvt for low leakage
N19 second_stage det_en vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; holds the stage high while off

* output levels
N20 decision second_stage vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; gain stage
N21 decision second_stage vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; gain stage
N22 decision_b decision vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; restores the level
N23 decision_b decision vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; restores the level

* Undo the swap at the output so that duty_hi keeps its meaning in both states.
N24 decision swap_b duty_hi vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; drives 1 fF
N25 decision det_swap duty_hi vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; drives 1 fF
N26 decision_b det_swap duty_hi vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; drives 1 fF
N27 decision_b swap_b duty_hi vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; drives 1 fF

* wire loads
Cw_clk_filter clk_filter vss {0.15f*wire_scale*cscale}
Cw_clk_average clk_average vss {0.15f*wire_scale*cscale}
Cw_clkb_filter clkb_filter vss {0.15f*wire_scale*cscale}
Cw_clkb_average clkb_average vss {0.15f*wire_scale*cscale}
Cw_offset_return offset_return vss {0.15f*wire_scale*cscale}
Cw_swap_b swap_b vss {0.15f*wire_scale*cscale}
Cw_plus plus vss {0.15f*wire_scale*cscale}
Cw_minus minus vss {0.15f*wire_scale*cscale}
Cw_tail tail vss {0.15f*wire_scale*cscale}
Cw_tail_enable tail_enable vss {0.15f*wire_scale*cscale}
Cw_mirror mirror vss {0.15f*wire_scale*cscale}
Cw_first_stage first_stage vss {0.15f*wire_scale*cscale}
Cw_second_stage second_stage vss {0.15f*wire_scale*cscale}
Cw_load_enable load_enable vss {0.15f*wire_scale*cscale}
Cw_decision decision vss {0.15f*wire_scale*cscale}
Cw_decision_b decision_b vss {0.15f*wire_scale*cscale}

.ends duty_detector
