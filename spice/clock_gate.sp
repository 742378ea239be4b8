* Output clock gate

.subckt clock_gate clk clk_en clk_out vdd vss

* late clock for the synchroniser
* The flip-flops and the latch run on clk delayed by two inverters. The latch then opens only after clk has
* fallen at the AND, so a change of the enable never meets a falling clock edge there.
Nlate_bar_n clk_bar clk vss vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; light load on clk
Nlate_bar_p clk_bar clk vdd vdd pmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; light load on clk
Nlate_n clk_late clk_bar vss vss nmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; drives ten clock gates
Nlate_p clk_late clk_bar vdd vdd pmos_lvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; drives ten clock gates

* first flip-flop, first_q = not clk_en
* Both flip-flops are TSPC stages whose output takes the value of their first node at the rising edge.
N1 first_pull clk_en vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum
N2 first_input clk_late first_pull vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum
N3 first_input clk_en vss vss nmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum
N4 first_precharge clk_late vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum
N5 first_precharge first_input first_foot vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; slvt, evaluates before the output stage
N6 first_foot clk_late vss vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; slvt, evaluates before the output stage
N7 first_q first_precharge vdd vdd pmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; drives the second stage
N8 first_q clk_late first_hold vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; rvt single fin, turns on late
N9 first_hold first_precharge vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; rvt single fin, turns on late

* second flip-flop, second_q = clk_en two cycles late
N10 second_pull first_q vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum
N11 second_input clk_late second_pull vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum
N12 second_input first_q vss vss nmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum
N13 second_precharge clk_late vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum
N14 second_precharge second_input second_foot vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; slvt, evaluates before the output stage
N15 second_foot clk_late vss vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; slvt, evaluates before the output stage
N16 second_q second_precharge vdd vdd pmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; drives the latch
N17 second_q clk_late second_hold vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; rvt single fin, turns on late
N18 second_hold second_precharge vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; rvt single fin, turns on late

* latch, transparent while clk_late is low
N19 latch_pull second_q vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum
N20 latch_input clk_late latch_pull vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum
N21 latch_input second_q vss vss nmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum
N22 enable_pull latch_input vdd vdd pmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; drives the AND
N23 enable clk_late enable_pull vdd pmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; drives the AND
N24 enable latch_input vss vss nmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; drives the AND

* AND, clk_out = clk and enable
* The clock input sits at the output side of the stack, so the inner node stays at ground while the gate is open.
N25 gated clk gated_foot vss nmos_slvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} ; stack of two, sized as a 3-fin inverter
N26 gated_foot enable vss vss nmos_slvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} ; stack of two, sized as a 3-fin inverter
N27 gated clk vdd vdd pmos_slvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; rise matched to the stack
N28 gated enable vdd vdd pmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; holds clk_out low while closed
N29 clk_out gated vss vss nmos_slvt l=20n nfin=9 asej={junction_area(9)} adej={junction_area(9)} psej={junction_perimeter(9)} pdej={junction_perimeter(9)} ; BUFx12f input and 1 fF, sized with N30 for equal rise and fall delays
N30 clk_out gated vdd vdd pmos_slvt l=20n nfin=9 asej={junction_area(9)} adej={junction_area(9)} psej={junction_perimeter(9)} pdej={junction_perimeter(9)} ; BUFx12f input and 1 fF, sized with N29 for equal rise and fall delays

* clear while the clock or clk_en stands still
* Three timers close the gate with a static path on every node it stores on. One acts once clk_en has stayed
* low for about 3.5 ns and clears both flip-flops and the latch. The others act once the clock has stood high or
* low for about 1.4 ns, whatever clk_en, and clear the second flip-flop and the latch. Every delay outlasts the
* longest clock half-period (0.2 ns at the lowest band) and the synchroniser's closing (three periods, 1.2 ns),
* so no timer acts on a running clock or cuts a pulse. The clock timers leave the first flip-flop alone, because
* they would fight clk_en there. The high timer lets go on the first falling edge, a whole low phase before the
* second flip-flop samples. The low timer only holds second_q, which the latch does not pass until the next
* low phase.
Nidle_bar_n clk_en_bar clk_en vss vss nmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; drives the timer resistor and a NAND input
Nidle_bar_p clk_en_bar clk_en vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; drives the timer resistor and a NAND input
Ridle clk_en_bar idle {500k*rscale} ; clk_en low for about 3.5 ns before the clear
Cidle idle vss {10f*cscale} ; with Ridle, well past the synchroniser's 1.2 ns closing
Nidle_reset idle clk_en vss vss nmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; empties Cidle in about 0.1 ns, so every opening restarts the delay
Nidle_enable_p idle_clear_bar clk_en_bar vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; ends the clear two gate delays after clk_en rises
Nidle_timer_p idle_clear_bar idle vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum
Nidle_enable_n idle_clear_bar clk_en_bar idle_foot vss nmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum, its fall is not timed
Nidle_timer_n idle_foot idle vss vss nmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum, its fall is not timed
Rhigh clk_bar high_bar {750k*rscale} ; clock high for about 1.4 ns before the clear
Chigh high_bar vss {2f*cscale} ; with Rhigh, seven times the longest half-period
Nhigh_reset high_bar clk_late vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; fills Chigh within 20 ps of a falling edge
Rlow clk_late low_bar {750k*rscale} ; clock low for about 1.4 ns, as the high timer
Clow low_bar vss {2f*cscale} ; with Rlow, seven times the longest half-period
Nlow_reset low_bar clk_bar vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; fills Clow within 20 ps of a rising edge
Nstage_idle_p stage_clear idle_clear_bar vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum
Nstage_high_p stage_clear high_bar vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum
Nstage_idle_n stage_clear idle_clear_bar stage_foot vss nmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum
Nstage_high_n stage_foot high_bar vss vss nmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum
Nstage_bar_n stage_clear_bar stage_clear vss vss nmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; one single-fin gate
Nstage_bar_p stage_clear_bar stage_clear vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; one single-fin gate
Nlatch_idle_p latch_clear idle_clear_bar vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum
Nlatch_high_p latch_clear high_bar vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum
Nlatch_low_p latch_clear low_bar vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum
Nlatch_idle_n latch_clear idle_clear_bar latch_foot vss nmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum
Nlatch_high_n latch_foot high_bar latch_middle vss nmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum
Nlatch_low_n latch_middle low_bar vss vss nmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum
Nlatch_bar_n latch_clear_bar latch_clear vss vss nmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; one single-fin gate
Nlatch_bar_p latch_clear_bar latch_clear vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; one single-fin gate
Nclear_first_input first_input idle_clear_bar vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; holds only, N3 is off
Nclear_first_q first_q idle_clear_bar vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; holds only, N8 and N9 give way once first_precharge falls
Nclear_second_input second_input stage_clear vss vss nmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; holds only, N10 or N11 is off while it acts
Nclear_second_precharge second_precharge stage_clear_bar vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; holds only, N14 is off once second_input is low
Nclear_second_q second_q latch_clear vss vss nmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; holds only, N16 is off once second_precharge is high
Nclear_latch latch_input latch_clear_bar vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; holds only, N21 is off once second_q is low

* wire loads
Cw_clk_bar clk_bar vss {0.15f*wire_scale*cscale}
Cw_clk_late clk_late vss {0.15f*wire_scale*cscale}
Cw_first_pull first_pull vss {0.15f*wire_scale*cscale}
Cw_first_input first_input vss {0.15f*wire_scale*cscale}
Cw_first_precharge first_precharge vss {0.15f*wire_scale*cscale}
Cw_first_foot first_foot vss {0.15f*wire_scale*cscale}
Cw_first_q first_q vss {0.15f*wire_scale*cscale}
Cw_first_hold first_hold vss {0.15f*wire_scale*cscale}
Cw_second_pull second_pull vss {0.15f*wire_scale*cscale}
Cw_second_input second_input vss {0.15f*wire_scale*cscale}
Cw_second_precharge second_precharge vss {0.15f*wire_scale*cscale}
Cw_second_foot second_foot vss {0.15f*wire_scale*cscale}
Cw_second_q second_q vss {0.15f*wire_scale*cscale}
Cw_second_hold second_hold vss {0.15f*wire_scale*cscale}
Cw_latch_pull latch_pull vss {0.15f*wire_scale*cscale}
Cw_latch_input latch_input vss {0.15f*wire_scale*cscale}
Cw_enable_pull enable_pull vss {0.15f*wire_scale*cscale}
Cw_enable enable vss {0.15f*wire_scale*cscale}
Cw_gated gated vss {0.15f*wire_scale*cscale}
Cw_gated_foot gated_foot vss {0.15f*wire_scale*cscale}
Cw_clk_en_bar clk_en_bar vss {0.15f*wire_scale*cscale}
Cw_idle idle vss {0.15f*wire_scale*cscale}
Cw_idle_clear_bar idle_clear_bar vss {0.15f*wire_scale*cscale}
Cw_idle_foot idle_foot vss {0.15f*wire_scale*cscale}
Cw_high_bar high_bar vss {0.15f*wire_scale*cscale}
Cw_low_bar low_bar vss {0.15f*wire_scale*cscale}
Cw_stage_clear stage_clear vss {0.15f*wire_scale*cscale}
Cw_stage_foot stage_foot vss {0.15f*wire_scale*cscale}
Cw_stage_clear_bar stage_clear_bar vss {0.15f*wire_scale*cscale}
Cw_latch_clear latch_clear vss {0.15f*wire_scale*cscale}
Cw_latch_foot latch_foot vss {0.15f*wire_scale*cscale}
Cw_latch_middle latch_middle vss {0.15f*wire_scale*cscale}
Cw_latch_clear_bar latch_clear_bar vss {0.15f*wire_scale*cscale}

.ends clock_gate
