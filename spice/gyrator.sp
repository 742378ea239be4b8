* Gyrator cell

.subckt gyrator x tail tail0 tail1 tail2 tail3 load_bias vctrl band0 band1 band2 band3 ivco_ref enable vdd vss

* reference mirrors
Nreference ivco_ref ivco_ref vdd vdd pmos_lvt l=40n nfin=20 asej={junction_area(20)} adej={junction_area(20)} psej={junction_perimeter(20)} pdej={junction_perimeter(20)} ; takes half of ivco_ref
Noff ivco_ref enable vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; holds every mirror off while disabled
Ntail_feed tail_mirror ivco_ref vdd vdd pmos_lvt l=40n nfin=60 asej={junction_area(60)} adej={junction_area(60)} psej={junction_perimeter(60)} pdej={junction_perimeter(60)} ; about 83 uA into the tail reference, set for a flat frequency over temperature
Ntail_mirror tail_mirror tail_mirror vss vss nmos_slvt l=40n nfin=120 asej={junction_area(120)} adej={junction_area(120)} psej={junction_perimeter(120)} pdej={junction_perimeter(120)} ; 0.7 uA a fin, weak inversion
Nfollow_feed follow_mirror ivco_ref vdd vdd pmos_lvt l=40n nfin=10 asej={junction_area(10)} adej={junction_area(10)} psej={junction_perimeter(10)} pdej={junction_perimeter(10)} ; 14 uA into the follower reference
Nfollow_mirror follow_mirror follow_mirror vss vss nmos_lvt l=40n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; 1.7 uA a fin for the follower sink

* mirror gate filters
* The follower sink multiplies its reference by 26 and the tail by 3, so without these the
* reference's noise near the oscillation frequency reached x and set most of the phase noise.
* The 20 ns time constant adds nothing to the start-up that the bias block does not already take.
Rtail_filter tail_mirror tail_gate {10k*rscale} ; with 2 pF, an 8 MHz corner; its own noise stays inside the loop bandwidth
Ctail_filter tail_gate vss {2p*cscale} ; 18 Ohm at 4.5 GHz against the 10 kOhm, so noise there falls by about 560
Rfollow_filter follow_mirror follow_gate {10k*rscale} ; with 2 pF, an 8 MHz corner; its own noise stays inside the loop bandwidth
Cfollow_filter follow_gate vss {2p*cscale} ; holds the sink's gate still at the oscillation frequency

* tail current, base and band legs
* Every leg runs at 0.7 uA a fin, so it stays in saturation down to about 0.1 V.
* Each leg feeds its own shared tail and transconductor fingers, so a band bit adds fins
* with its current and the transconductors keep the reference density at every band.
Ntail tail tail_gate vss vss nmos_slvt l=40n nfin=180 asej={junction_area(180)} adej={junction_area(180)} psej={junction_perimeter(180)} pdej={junction_perimeter(180)} ; 125 uA at band 0
Nleg0 leg0 tail_gate vss vss nmos_slvt l=40n nfin=13 asej={junction_area(13)} adej={junction_area(13)} psej={junction_perimeter(13)} pdej={junction_perimeter(13)} ; band bit 0, one unit
Nleg0_switch tail0 band0 leg0 vss nmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 10 mV drop
Nleg1 leg1 tail_gate vss vss nmos_slvt l=40n nfin=26 asej={junction_area(26)} adej={junction_area(26)} psej={junction_perimeter(26)} pdej={junction_perimeter(26)} ; band bit 1, two units
Nleg1_switch tail1 band1 leg1 vss nmos_lvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; 10 mV drop
Nleg2 leg2 tail_gate vss vss nmos_slvt l=40n nfin=52 asej={junction_area(52)} adej={junction_area(52)} psej={junction_perimeter(52)} pdej={junction_perimeter(52)} ; band bit 2, four units
Nleg2_switch tail2 band2 leg2 vss nmos_lvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} ; 10 mV drop
Nleg3 leg3 tail_gate vss vss nmos_slvt l=40n nfin=104 asej={junction_area(104)} adej={junction_area(104)} psej={junction_perimeter(104)} pdej={junction_perimeter(104)} ; band bit 3, eight units
Nleg3_switch tail3 band3 leg3 vss nmos_lvt l=20n nfin=12 asej={junction_area(12)} adej={junction_area(12)} psej={junction_perimeter(12)} pdej={junction_perimeter(12)} ; 10 mV drop

* transconductor fingers from x to node1, cascoded
N1 node1_cascode x tail vss nmos_slvt l=40n nfin=107 asej={junction_area(107)} adej={junction_area(107)} psej={junction_perimeter(107)} pdej={junction_perimeter(107)} ; base finger at the reference density
N1_0 node1_cascode x tail0 vss nmos_slvt l=40n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; finger of band bit 0
N1_1 node1_cascode x tail1 vss nmos_slvt l=40n nfin=15 asej={junction_area(15)} adej={junction_area(15)} psej={junction_perimeter(15)} pdej={junction_perimeter(15)} ; finger of band bit 1
N1_2 node1_cascode x tail2 vss nmos_slvt l=40n nfin=31 asej={junction_area(31)} adej={junction_area(31)} psej={junction_perimeter(31)} pdej={junction_perimeter(31)} ; finger of band bit 2
N1_3 node1_cascode x tail3 vss nmos_slvt l=40n nfin=61 asej={junction_area(61)} adej={junction_area(61)} psej={junction_perimeter(61)} pdej={junction_perimeter(61)} ; finger of band bit 3
* The cascode keeps node1's conductance low when hot, where the fingers' own drain
* conductance triples and would take away most of the negative resistance.
Ncascode node1 cascode_gate node1_cascode vss nmos_slvt l=20n nfin=100 asej={junction_area(100)} adej={junction_area(100)} psej={junction_perimeter(100)} pdej={junction_perimeter(100)} ; short, to keep node1 light
Rcascode_top vdd cascode_gate {512.8k*rscale}
Rcascode_bottom cascode_gate vss {1818k*rscale}
Ccascode cascode_gate vss {100f*cscale}

* follower from node2 back to x, and the tank
N2 vdd node2 x vss nmos_slvt l=20n nfin=41 asej={junction_area(41)} adej={junction_area(41)} psej={junction_perimeter(41)} pdej={junction_perimeter(41)} ; small, so its gate-source capacitance does not bypass the feedback
Nfollow x follow_gate vss vss nmos_lvt l=40n nfin=212 asej={junction_area(212)} adej={junction_area(212)} psej={junction_perimeter(212)} pdej={junction_perimeter(212)} ; 370 uA sets the swing at x
Ncap vss x vss vss nmos_slvt l=100n nfin=340 asej={junction_area(340)} adej={junction_area(340)} psej={junction_perimeter(340)} pdej={junction_perimeter(340)} ; fixed part of the tank, inverted, sized to centre the bands on the band search targets

* node1 load and its bias
* Each load gate follows its own node1 through Rcommon, so at DC the loads are diodes for the
* differential mode too. A threshold offset between the cells then moves the node1s apart by tens
* of millivolts. Loads that stay current sources at DC let the tail pair split them by 0.3 V at the
* slow corner, which stopped the oscillation. Cjoin ties both gates to load_bias above about a
* megahertz, so the loads are current sources at the oscillation frequency. It is large because the
* loads' gate-drain capacitance drives the gates. With 500 fF band 15 lost a quarter of its swing
* at 60% bias on fast transistors at 125 C and 0.665 V.
Nload node1 load_gate vdd vdd pmos_slvt l=160n nfin=260 asej={junction_area(260)} adej={junction_area(260)} psej={junction_perimeter(260)} pdej={junction_perimeter(260)} ; long, sets the tuning curve's temperature slope
* Rcommon is a compromise. Lower values let the loads follow a change of tail current sooner,
* but they take negative resistance from the low bands at high vctrl when hot.
Rcommon node1 load_gate {150k*rscale}
Cjoin load_gate load_bias {2000f*cscale}
Rjoin load_gate load_bias {2000k*rscale}

* feedback resistor bank, a set band bit shorts its segment
* The coupling capacitor comes first, so the bank sits at the supply with node2 and the
* bypass switches see the full supply on their gates.
Ccouple node1 bank {60f*cscale}
Rfeedback bank rf1 {7.844k*rscale}
Rsegment3 rf1 rf2 {8.178k*rscale}
Rsegment2 rf2 rf3 {4.352k*rscale}
Rsegment1 rf3 rf4 {2.732k*rscale}
Rsegment0 rf4 node2 {1.833k*rscale}
Nbypass3 rf1 band3_b rf2 vdd pmos_slvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; on-resistance below its segment
Nbypass2 rf2 band2_b rf3 vdd pmos_slvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} ; on-resistance below its segment
Nbypass1 rf3 band1_b rf4 vdd pmos_slvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; on-resistance below its segment
Nbypass0 rf4 band0_b node2 vdd pmos_slvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; on-resistance below its segment
* node2 sits at the supply, so the follower leaves x high enough for the tails.
Rlevel vdd node2 {700k*rscale}

* tuning varactors, their capacitance falls as vctrl rises
* Four flavours with their gates at the supply start to invert at vctrl of 0.27, 0.34, 0.41 and
* 0.47 V, and a tapped slvt one at 0.15 V, which keeps the slope even over the control range.
* The group on x acts alike in every band, and the small one on node2 adds range.
* Large coupling capacitors and small gate resistors let the gates settle within about 40 ns
* after a vctrl step, so the tuning gain holds at the loop's frequencies.
Cx_top x x_top {1000f*cscale}
Rx_top vdd x_top {40k*rscale}
Nx_sram vctrl x_top vctrl vss nmos_sram l=100n nfin=50 asej={junction_area(50)} adej={junction_area(50)} psej={junction_perimeter(50)} pdej={junction_perimeter(50)} ; smaller, so the middle of the curve does not outrun its top
Nx_rvt vctrl x_top vctrl vss nmos_rvt l=100n nfin=60 asej={junction_area(60)} adej={junction_area(60)} psej={junction_perimeter(60)} pdej={junction_perimeter(60)} ; part of the top group
Nx_lvt vctrl x_top vctrl vss nmos_lvt l=100n nfin=60 asej={junction_area(60)} adej={junction_area(60)} psej={junction_perimeter(60)} pdej={junction_perimeter(60)} ; part of the top group
Nx_slvt vctrl x_top vctrl vss nmos_slvt l=100n nfin=80 asej={junction_area(80)} adej={junction_area(80)} psej={junction_perimeter(80)} pdej={junction_perimeter(80)} ; largest, its upper tail holds the slope at 0.55 V at low supply
Cx_tap x x_tap {750f*cscale}
Rx_tap_top vdd x_tap {72.7k*rscale}
Rx_tap_bottom x_tap vss {88.9k*rscale}
Nx_tap vctrl x_tap vctrl vss nmos_slvt l=100n nfin=180 asej={junction_area(180)} adej={junction_area(180)} psej={junction_perimeter(180)} pdej={junction_perimeter(180)} ; lower half
Nvaractor_sram vctrl node2 vctrl vss nmos_sram l=40n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; part of the top group
Nvaractor_rvt vctrl node2 vctrl vss nmos_rvt l=40n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; part of the top group
Nvaractor_lvt vctrl node2 vctrl vss nmos_lvt l=40n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; part of the top group
Nvaractor_slvt vctrl node2 vctrl vss nmos_slvt l=40n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; part of the top group
Ctap node2 tap {300f*cscale}
Rtap_top vdd tap {145k*rscale}
Rtap_bottom tap vss {178k*rscale}
Nvaractor_tap vctrl tap vctrl vss nmos_slvt l=40n nfin=24 asej={junction_area(24)} adej={junction_area(24)} psej={junction_perimeter(24)} pdej={junction_perimeter(24)} ; lower half

* band bit complements
Nband0_p band0_b band0 vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; static
Nband0_n band0_b band0 vss vss nmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; static
Nband1_p band1_b band1 vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; static
Nband1_n band1_b band1 vss vss nmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; static
Nband2_p band2_b band2 vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; static
Nband2_n band2_b band2 vss vss nmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; static
Nband3_p band3_b band3 vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; static
Nband3_n band3_b band3 vss vss nmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; static

* wire loads
Cw_node1 node1 vss {0.15f*wire_scale*cscale}
Cw_node1_cascode node1_cascode vss {0.15f*wire_scale*cscale}
Cw_cascode_gate cascode_gate vss {0.15f*wire_scale*cscale}
Cw_load_gate load_gate vss {0.15f*wire_scale*cscale}
Cw_node2 node2 vss {0.15f*wire_scale*cscale}
Cw_bank bank vss {0.15f*wire_scale*cscale}
Cw_rf1 rf1 vss {0.15f*wire_scale*cscale}
Cw_rf2 rf2 vss {0.15f*wire_scale*cscale}
Cw_rf3 rf3 vss {0.15f*wire_scale*cscale}
Cw_rf4 rf4 vss {0.15f*wire_scale*cscale}
Cw_tap tap vss {0.15f*wire_scale*cscale}
Cw_x_top x_top vss {0.15f*wire_scale*cscale}
Cw_x_tap x_tap vss {0.15f*wire_scale*cscale}
Cw_tail_mirror tail_mirror vss {0.15f*wire_scale*cscale}
Cw_follow_mirror follow_mirror vss {0.15f*wire_scale*cscale}
Cw_tail_gate tail_gate vss {0.15f*wire_scale*cscale}
Cw_follow_gate follow_gate vss {0.15f*wire_scale*cscale}
Cw_leg0 leg0 vss {0.15f*wire_scale*cscale}
Cw_leg1 leg1 vss {0.15f*wire_scale*cscale}
Cw_leg2 leg2 vss {0.15f*wire_scale*cscale}
Cw_leg3 leg3 vss {0.15f*wire_scale*cscale}
Cw_band0_b band0_b vss {0.15f*wire_scale*cscale}
Cw_band1_b band1_b vss {0.15f*wire_scale*cscale}
Cw_band2_b band2_b vss {0.15f*wire_scale*cscale}
Cw_band3_b band3_b vss {0.15f*wire_scale*cscale}

.ends gyrator
