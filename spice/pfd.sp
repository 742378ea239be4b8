* Phase-frequency detector

.subckt pfd ref_in fb_clk pfd_en up upb dn dnb vdd vss

* input buffers
Nref_inv_p ref_inv ref_in vdd vdd pmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; light load on the reference line
Nref_inv_n ref_inv ref_in vss vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; light load on the reference line
Nref_buf_p ref_buf ref_inv vdd vdd pmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; drives the edge gate
Nref_buf_n ref_buf ref_inv vss vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; drives the edge gate
Nfb_inv_p fb_inv fb_clk vdd vdd pmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; light load on the divider output
Nfb_inv_n fb_inv fb_clk vss vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; light load on the divider output
Nfb_buf_p fb_buf fb_inv vdd vdd pmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; drives the edge gate
Nfb_buf_n fb_buf fb_inv vss vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; drives the edge gate

* up edge gate
Nup_edge_pa up_edge_mid ref_buf vdd vdd pmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; two-high stack
Nup_edge_pb up_edge up_state up_edge_mid vdd pmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; two-high stack
Nup_edge_na up_edge ref_buf vss vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; clock edge starts the output
Nup_edge_nb up_edge up_state vss vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum

* up latch
Nup_wait_pa up_wait_mid up_wait_b vdd vdd pmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; two-high stack
Nup_wait_pb up_wait up_edge up_wait_mid vdd pmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; two-high stack
Nup_wait_na up_wait up_edge vss vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum
Nup_wait_nb up_wait up_wait_b vss vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum
Nup_wait_b_pa up_wait_b_mid reset vdd vdd pmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; two-high stack
Nup_wait_b_pb up_wait_b up_wait up_wait_b_mid vdd pmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; two-high stack
Nup_wait_b_na up_wait_b up_wait vss vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum
Nup_wait_b_nb up_wait_b reset vss vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum

* up state gate
Nup_state_pa up_state_mid1 reset vdd vdd pmos_slvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; three-high stack
Nup_state_pb up_state_mid2 up_wait up_state_mid1 vdd pmos_slvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; three-high stack
Nup_state_pc up_state up_edge up_state_mid2 vdd pmos_slvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; three-high stack, edge input at the output
Nup_state_na up_state up_edge vss vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum
Nup_state_nb up_state up_wait vss vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum
Nup_state_nc up_state reset vss vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; clears the output quickly

* down edge gate
Ndn_edge_pa dn_edge_mid fb_buf vdd vdd pmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; two-high stack
Ndn_edge_pb dn_edge dn_state dn_edge_mid vdd pmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; two-high stack
Ndn_edge_na dn_edge fb_buf vss vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; clock edge starts the output
Ndn_edge_nb dn_edge dn_state vss vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum

* down latch
Ndn_wait_pa dn_wait_mid dn_wait_b vdd vdd pmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; two-high stack
Ndn_wait_pb dn_wait dn_edge dn_wait_mid vdd pmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; two-high stack
Ndn_wait_na dn_wait dn_edge vss vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum
Ndn_wait_nb dn_wait dn_wait_b vss vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum
Ndn_wait_b_pa dn_wait_b_mid reset vdd vdd pmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; two-high stack
Ndn_wait_b_pb dn_wait_b dn_wait dn_wait_b_mid vdd pmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; two-high stack
Ndn_wait_b_na dn_wait_b dn_wait vss vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum
Ndn_wait_b_nb dn_wait_b reset vss vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum

* down state gate
Ndn_state_pa dn_state_mid1 reset vdd vdd pmos_slvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; three-high stack
Ndn_state_pb dn_state_mid2 dn_wait dn_state_mid1 vdd pmos_slvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; three-high stack
Ndn_state_pc dn_state dn_edge dn_state_mid2 vdd pmos_slvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; three-high stack, edge input at the output
Ndn_state_na dn_state dn_edge vss vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum
Ndn_state_nb dn_state dn_wait vss vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum
Ndn_state_nc dn_state reset vss vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; clears the output quickly

* up level, restored to full swing
Nup_state_b_p up_state_b up_state vdd vdd pmos_slvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; light load on the state node
Nup_state_b_n up_state_b up_state vss vss nmos_slvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; light load on the state node
Nup_level_p up_level up_state_b vdd vdd pmos_slvt l=20n nfin=12 asej={junction_area(12)} adej={junction_area(12)} psej={junction_perimeter(12)} pdej={junction_perimeter(12)} ; drives the NAND, the gated stage and the pass gate
Nup_level_n up_level up_state_b vss vss nmos_slvt l=20n nfin=12 asej={junction_area(12)} adej={junction_area(12)} psej={junction_perimeter(12)} pdej={junction_perimeter(12)} ; drives the NAND, the gated stage and the pass gate

* dn level, restored to full swing
Ndn_state_b_p dn_state_b dn_state vdd vdd pmos_slvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; light load on the state node
Ndn_state_b_n dn_state_b dn_state vss vss nmos_slvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; light load on the state node
Ndn_level_p dn_level dn_state_b vdd vdd pmos_slvt l=20n nfin=12 asej={junction_area(12)} adej={junction_area(12)} psej={junction_perimeter(12)} pdej={junction_perimeter(12)} ; drives the NAND, the gated stage and the pass gate
Ndn_level_n dn_level dn_state_b vss vss nmos_slvt l=20n nfin=12 asej={junction_area(12)} adej={junction_area(12)} psej={junction_perimeter(12)} pdej={junction_perimeter(12)} ; drives the NAND, the gated stage and the pass gate

* both-high NAND
* Each level is on top of one stack, so the delay to both_high_b does not depend on which edge came last.
Nboth_high_pa both_high_b up_level vdd vdd pmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; releases the delay line
Nboth_high_pb both_high_b dn_level vdd vdd pmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; releases the delay line
Nboth_high_na both_high_b up_level both_high_mid vss nmos_slvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; up on top, half of the pull-down
Nboth_high_nb both_high_mid dn_level vss vss nmos_slvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; up on top, half of the pull-down
Nboth_high_nc both_high_b dn_level both_high_mid2 vss nmos_slvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; dn on top, half of the pull-down
Nboth_high_nd both_high_mid2 up_level vss vss nmos_slvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; dn on top, half of the pull-down

* delay line
* The outputs end a fixed delay after the later level rises, and reset clears the states only after that,
* so the end of each pulse does not depend on how far the state node has risen. Four stages give about
* 27 ps of overlap at typical and 37 ps at slow.
Ndelay1_p delay1 both_high_b vdd vdd pmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; minimum load on the NAND
Ndelay1_n delay1 both_high_b vss vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; minimum load on the NAND
Ndelay2_p delay2 delay1 vdd vdd pmos_slvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; taper
Ndelay2_n delay2 delay1 vss vss nmos_slvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; taper
Ndelay3_p delay3 delay2 vdd vdd pmos_slvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; taper
Ndelay3_n delay3 delay2 vss vss nmos_slvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; taper
Ndelay4_p end_b delay3 vdd vdd pmos_slvt l=20n nfin=20 asej={junction_area(20)} adej={junction_area(20)} psej={junction_perimeter(20)} pdej={junction_perimeter(20)} ; four gated stages, the pass gate and reset
Ndelay4_n end_b delay3 vss vss nmos_slvt l=20n nfin=20 asej={junction_area(20)} adej={junction_area(20)} psej={junction_perimeter(20)} pdej={junction_perimeter(20)} ; four gated stages, the pass gate and reset
Nend_pass_n end_pass vdd end_b vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; a little slower than the gated stage, so the complement's PMOS turns off after the NMOS switch
Nend_pass_p end_pass vss end_b vdd pmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; a little slower than the gated stage, so the complement's PMOS turns off after the NMOS switch

* reset gate
Nreset_pa reset end_b vdd vdd pmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; clears the states after the outputs end
Nreset_pb reset pfd_en vdd vdd pmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; holds reset while disabled
Nreset_na reset end_b reset_mid vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; releases reset
Nreset_nb reset_mid pfd_en vss vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; releases reset

* up and upb drivers
Nup_stage_pa up_stage up_level vdd vdd pmos_slvt l=20n nfin=5 asej={junction_area(5)} adej={junction_area(5)} psej={junction_perimeter(5)} pdej={junction_perimeter(5)} ; ends the pulse on end_b
Nup_stage_pb up_stage end_b vdd vdd pmos_slvt l=20n nfin=5 asej={junction_area(5)} adej={junction_area(5)} psej={junction_perimeter(5)} pdej={junction_perimeter(5)} ; ends the pulse on end_b
Nup_stage_na up_stage up_level up_stage_mid vss nmos_slvt l=20n nfin=10 asej={junction_area(10)} adej={junction_area(10)} psej={junction_perimeter(10)} pdej={junction_perimeter(10)} ; twice the pull-up for the stack
Nup_stage_nb up_stage_mid end_b vss vss nmos_slvt l=20n nfin=10 asej={junction_area(10)} adej={junction_area(10)} psej={junction_perimeter(10)} pdej={junction_perimeter(10)} ; twice the pull-up for the stack
Nup_p up up_stage vdd vdd pmos_slvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; 8 ps edges into 40 switch fins and 1 fF
Nup_n up up_stage vss vss nmos_slvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; 8 ps edges into 40 switch fins and 1 fF
Nup_pass_n up_pass vdd up_level vss nmos_slvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; one stage of delay aligns the pair
Nup_pass_p up_pass vss up_level vdd pmos_slvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; one stage of delay aligns the pair
Nupb_pa upb up_pass vdd vdd pmos_slvt l=20n nfin=12 asej={junction_area(12)} adej={junction_area(12)} psej={junction_perimeter(12)} pdej={junction_perimeter(12)} ; rise as fast as up's fall
Nupb_pb upb end_pass vdd vdd pmos_slvt l=20n nfin=12 asej={junction_area(12)} adej={junction_area(12)} psej={junction_perimeter(12)} pdej={junction_perimeter(12)} ; rise as fast as up's fall
Nupb_na upb up_pass upb_mid vss nmos_slvt l=20n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} ; stack
Nupb_nb upb_mid end_pass vss vss nmos_slvt l=20n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} ; stack

* dn and dnb drivers
Ndn_stage_pa dn_stage dn_level vdd vdd pmos_slvt l=20n nfin=5 asej={junction_area(5)} adej={junction_area(5)} psej={junction_perimeter(5)} pdej={junction_perimeter(5)} ; ends the pulse on end_b
Ndn_stage_pb dn_stage end_b vdd vdd pmos_slvt l=20n nfin=5 asej={junction_area(5)} adej={junction_area(5)} psej={junction_perimeter(5)} pdej={junction_perimeter(5)} ; ends the pulse on end_b
Ndn_stage_na dn_stage dn_level dn_stage_mid vss nmos_slvt l=20n nfin=10 asej={junction_area(10)} adej={junction_area(10)} psej={junction_perimeter(10)} pdej={junction_perimeter(10)} ; twice the pull-up for the stack
Ndn_stage_nb dn_stage_mid end_b vss vss nmos_slvt l=20n nfin=10 asej={junction_area(10)} adej={junction_area(10)} psej={junction_perimeter(10)} pdej={junction_perimeter(10)} ; twice the pull-up for the stack
Ndn_p dn dn_stage vdd vdd pmos_slvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; 8 ps edges into 24 switch fins and 1 fF
Ndn_n dn dn_stage vss vss nmos_slvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; 8 ps edges into 24 switch fins and 1 fF
Ndn_pass_n dn_pass vdd dn_level vss nmos_slvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; one stage of delay aligns the pair
Ndn_pass_p dn_pass vss dn_level vdd pmos_slvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; one stage of delay aligns the pair
Ndnb_pa dnb dn_pass vdd vdd pmos_slvt l=20n nfin=12 asej={junction_area(12)} adej={junction_area(12)} psej={junction_perimeter(12)} pdej={junction_perimeter(12)} ; rise as fast as dn's fall
Ndnb_pb dnb end_pass vdd vdd pmos_slvt l=20n nfin=12 asej={junction_area(12)} adej={junction_area(12)} psej={junction_perimeter(12)} pdej={junction_perimeter(12)} ; rise as fast as dn's fall
Ndnb_na dnb dn_pass dnb_mid vss nmos_slvt l=20n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} ; stack
Ndnb_nb dnb_mid end_pass vss vss nmos_slvt l=20n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} ; stack

* wire loads
Cw_both_high_b both_high_b vss {0.15f*wire_scale*cscale}
Cw_both_high_mid both_high_mid vss {0.15f*wire_scale*cscale}
Cw_both_high_mid2 both_high_mid2 vss {0.15f*wire_scale*cscale}
Cw_delay1 delay1 vss {0.15f*wire_scale*cscale}
Cw_delay2 delay2 vss {0.15f*wire_scale*cscale}
Cw_delay3 delay3 vss {0.15f*wire_scale*cscale}
Cw_dn_edge dn_edge vss {0.15f*wire_scale*cscale}
Cw_dn_edge_mid dn_edge_mid vss {0.15f*wire_scale*cscale}
Cw_dn_level dn_level vss {0.15f*wire_scale*cscale}
Cw_dn_pass dn_pass vss {0.15f*wire_scale*cscale}
Cw_dn_stage dn_stage vss {0.15f*wire_scale*cscale}
Cw_dn_stage_mid dn_stage_mid vss {0.15f*wire_scale*cscale}
Cw_dn_state dn_state vss {0.15f*wire_scale*cscale}
Cw_dn_state_b dn_state_b vss {0.15f*wire_scale*cscale}
Cw_dn_state_mid1 dn_state_mid1 vss {0.15f*wire_scale*cscale}
Cw_dn_state_mid2 dn_state_mid2 vss {0.15f*wire_scale*cscale}
Cw_dn_wait dn_wait vss {0.15f*wire_scale*cscale}
Cw_dn_wait_b dn_wait_b vss {0.15f*wire_scale*cscale}
Cw_dn_wait_b_mid dn_wait_b_mid vss {0.15f*wire_scale*cscale}
Cw_dn_wait_mid dn_wait_mid vss {0.15f*wire_scale*cscale}
Cw_dnb_mid dnb_mid vss {0.15f*wire_scale*cscale}
Cw_end_b end_b vss {0.15f*wire_scale*cscale}
Cw_end_pass end_pass vss {0.15f*wire_scale*cscale}
Cw_fb_buf fb_buf vss {0.15f*wire_scale*cscale}
Cw_fb_inv fb_inv vss {0.15f*wire_scale*cscale}
Cw_ref_buf ref_buf vss {0.15f*wire_scale*cscale}
Cw_ref_inv ref_inv vss {0.15f*wire_scale*cscale}
Cw_reset reset vss {0.15f*wire_scale*cscale}
Cw_reset_mid reset_mid vss {0.15f*wire_scale*cscale}
Cw_up_edge up_edge vss {0.15f*wire_scale*cscale}
Cw_up_edge_mid up_edge_mid vss {0.15f*wire_scale*cscale}
Cw_up_level up_level vss {0.15f*wire_scale*cscale}
Cw_up_pass up_pass vss {0.15f*wire_scale*cscale}
Cw_up_stage up_stage vss {0.15f*wire_scale*cscale}
Cw_up_stage_mid up_stage_mid vss {0.15f*wire_scale*cscale}
Cw_up_state up_state vss {0.15f*wire_scale*cscale}
Cw_up_state_b up_state_b vss {0.15f*wire_scale*cscale}
Cw_up_state_mid1 up_state_mid1 vss {0.15f*wire_scale*cscale}
Cw_up_state_mid2 up_state_mid2 vss {0.15f*wire_scale*cscale}
Cw_up_wait up_wait vss {0.15f*wire_scale*cscale}
Cw_up_wait_b up_wait_b vss {0.15f*wire_scale*cscale}
Cw_up_wait_b_mid up_wait_b_mid vss {0.15f*wire_scale*cscale}
Cw_up_wait_mid up_wait_mid vss {0.15f*wire_scale*cscale}
Cw_upb_mid upb_mid vss {0.15f*wire_scale*cscale}

.ends pfd
