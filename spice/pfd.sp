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

* reset gate and hold
* The reset pulse is set by these two gates alone, with no delay line. A
* second fin on the PMOS that raises reset cuts the pulse by about 9 ps, so the
* pulse is trimmed on the NAND NMOS width instead.
Nboth_high_pa both_high_b up_state vdd vdd pmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum
Nboth_high_pb both_high_b dn_state vdd vdd pmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; minimum
Nboth_high_na both_high_b up_state both_high_mid vss nmos_slvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; sets the reset pulse width
Nboth_high_nb both_high_mid dn_state vss vss nmos_slvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; sets the reset pulse width
Nreset_pa reset both_high_b vdd vdd pmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; raises reset, sets the pulse width
Nreset_pb reset pfd_en vdd vdd pmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; holds reset while disabled
Nreset_na reset both_high_b reset_mid vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; releases reset after the clear
Nreset_nb reset_mid pfd_en vss vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; releases reset after the clear

* up and upb drivers
Nup_stage_p up_stage up_state vdd vdd pmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; matched to the pass gate path
Nup_stage_n up_stage up_state vss vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; matched to the pass gate path
Nup_p up up_stage vdd vdd pmos_slvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; pump switch gate and 1 fF
Nup_n up up_stage vss vss nmos_slvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; pump switch gate and 1 fF
Nup_pass_n up_pass vdd up_state vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; one stage of delay aligns the pair
Nup_pass_p up_pass vss up_state vdd pmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; one stage of delay aligns the pair
Nupb_p upb up_pass vdd vdd pmos_slvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; pump switch gate and 1 fF
Nupb_n upb up_pass vss vss nmos_slvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; pump switch gate and 1 fF

* dn and dnb drivers
Ndn_stage_p dn_stage dn_state vdd vdd pmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; matched to the pass gate path
Ndn_stage_n dn_stage dn_state vss vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; matched to the pass gate path
Ndn_p dn dn_stage vdd vdd pmos_slvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; pump switch gate and 1 fF
Ndn_n dn dn_stage vss vss nmos_slvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; pump switch gate and 1 fF
Ndn_pass_n dn_pass vdd dn_state vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; one stage of delay aligns the pair
Ndn_pass_p dn_pass vss dn_state vdd pmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; one stage of delay aligns the pair
Ndnb_p dnb dn_pass vdd vdd pmos_slvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; pump switch gate and 1 fF
Ndnb_n dnb dn_pass vss vss nmos_slvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; pump switch gate and 1 fF

* wire loads
Cw_both_high_b both_high_b vss {0.15f*wire_scale*cscale}
Cw_both_high_mid both_high_mid vss {0.15f*wire_scale*cscale}
Cw_dn_edge dn_edge vss {0.15f*wire_scale*cscale}
Cw_dn_edge_mid dn_edge_mid vss {0.15f*wire_scale*cscale}
Cw_dn_wait dn_wait vss {0.15f*wire_scale*cscale}
Cw_dn_wait_mid dn_wait_mid vss {0.15f*wire_scale*cscale}
Cw_dn_wait_b dn_wait_b vss {0.15f*wire_scale*cscale}
Cw_dn_wait_b_mid dn_wait_b_mid vss {0.15f*wire_scale*cscale}
Cw_dn_stage dn_stage vss {0.15f*wire_scale*cscale}
Cw_dn_state dn_state vss {0.15f*wire_scale*cscale}
Cw_dn_pass dn_pass vss {0.15f*wire_scale*cscale}
Cw_dn_state_mid1 dn_state_mid1 vss {0.15f*wire_scale*cscale}
Cw_dn_state_mid2 dn_state_mid2 vss {0.15f*wire_scale*cscale}
Cw_fb_inv fb_inv vss {0.15f*wire_scale*cscale}
Cw_fb_buf fb_buf vss {0.15f*wire_scale*cscale}
Cw_ref_inv ref_inv vss {0.15f*wire_scale*cscale}
Cw_ref_buf ref_buf vss {0.15f*wire_scale*cscale}
Cw_reset reset vss {0.15f*wire_scale*cscale}
Cw_reset_mid reset_mid vss {0.15f*wire_scale*cscale}
Cw_up_edge up_edge vss {0.15f*wire_scale*cscale}
Cw_up_edge_mid up_edge_mid vss {0.15f*wire_scale*cscale}
Cw_up_wait up_wait vss {0.15f*wire_scale*cscale}
Cw_up_wait_mid up_wait_mid vss {0.15f*wire_scale*cscale}
Cw_up_wait_b up_wait_b vss {0.15f*wire_scale*cscale}
Cw_up_wait_b_mid up_wait_b_mid vss {0.15f*wire_scale*cscale}
Cw_up_stage up_stage vss {0.15f*wire_scale*cscale}
Cw_up_state up_state vss {0.15f*wire_scale*cscale}
Cw_up_pass up_pass vss {0.15f*wire_scale*cscale}
Cw_up_state_mid1 up_state_mid1 vss {0.15f*wire_scale*cscale}
Cw_up_state_mid2 up_state_mid2 vss {0.15f*wire_scale*cscale}

.ends pfd
