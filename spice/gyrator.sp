* Gyrator cell

.subckt gyrator x tail load_bias vctrl band0 band1 band2 band3 ivco_ref enable vdd vss

* reference mirrors
Nreference ivco_ref ivco_ref vdd vdd pmos_lvt l=40n nfin=20 asej={junction_area(20)} adej={junction_area(20)} psej={junction_perimeter(20)} pdej={junction_perimeter(20)} ; takes half of ivco_ref, 1.3 uA a fin
Noff ivco_ref enable vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; holds every mirror off while disabled
Ntail_feed tail_mirror ivco_ref vdd vdd pmos_lvt l=40n nfin=46 asej={junction_area(46)} adej={junction_area(46)} psej={junction_perimeter(46)} pdej={junction_perimeter(46)} ; about 60 uA into the tail reference
Ntail_mirror tail_mirror tail_mirror vss vss nmos_lvt l=40n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; 7.6 uA a fin for the tail legs
Nfollow_feed follow_mirror ivco_ref vdd vdd pmos_lvt l=40n nfin=10 asej={junction_area(10)} adej={junction_area(10)} psej={junction_perimeter(10)} pdej={junction_perimeter(10)} ; 13 uA into the follower reference
Nfollow_mirror follow_mirror follow_mirror vss vss nmos_lvt l=40n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; 1.65 uA a fin for the follower sink

* tail current, base and band legs
Ntail tail tail_mirror vss vss nmos_lvt l=40n nfin=17 asej={junction_area(17)} adej={junction_area(17)} psej={junction_perimeter(17)} pdej={junction_perimeter(17)} ; 130 uA at band 0
Nleg0 leg0 tail_mirror vss vss nmos_lvt l=40n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; band bit 0 weight
Nleg0_switch tail band0 leg0 vss nmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; sized for 20 mV drop
Nleg1 leg1 tail_mirror vss vss nmos_lvt l=40n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; band bit 1 weight
Nleg1_switch tail band1 leg1 vss nmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; sized for 20 mV drop
Nleg2 leg2 tail_mirror vss vss nmos_lvt l=40n nfin=5 asej={junction_area(5)} adej={junction_area(5)} psej={junction_perimeter(5)} pdej={junction_perimeter(5)} ; band bit 2 weight
Nleg2_switch tail band2 leg2 vss nmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; sized for 20 mV drop
Nleg3 leg3 tail_mirror vss vss nmos_lvt l=40n nfin=10 asej={junction_area(10)} adej={junction_area(10)} psej={junction_perimeter(10)} pdej={junction_perimeter(10)} ; band bit 3 weight
Nleg3_switch tail band3 leg3 vss nmos_lvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; sized for 20 mV drop

* gyrator core
* N1 is the common-source transconductor from x to node1, N2 the follower back from node2 to x.
N1 node1 x tail vss nmos_slvt l=40n nfin=137 asej={junction_area(137)} adej={junction_area(137)} psej={junction_perimeter(137)} pdej={junction_perimeter(137)} ; weak inversion, 2x length for node1's resistance
N2 vdd node2 x vss nmos_slvt l=20n nfin=59 asej={junction_area(59)} adej={junction_area(59)} psej={junction_perimeter(59)} pdej={junction_perimeter(59)} ; follower, low Vgs for headroom
Nfollow x follow_mirror vss vss nmos_lvt l=40n nfin=212 asej={junction_area(212)} adej={junction_area(212)} psej={junction_perimeter(212)} pdej={junction_perimeter(212)} ; 350 uA keeps the follower's output low-impedance
Nload node1 load_bias vdd vdd pmos_slvt l=80n nfin=96 asej={junction_area(96)} adej={junction_area(96)} psej={junction_perimeter(96)} pdej={junction_perimeter(96)} ; node1 load, long for node1's resistance
Ncap vss x vss vss nmos_slvt l=100n nfin=486 asej={junction_area(486)} adej={junction_area(486)} psej={junction_perimeter(486)} pdej={junction_perimeter(486)} ; tank capacitance, inverted, so it holds over corners

* common-mode feedback
* The load gate follows the mean of both node1s, so the loads pass the tail current at any corner.
* For the differential mode load_bias is a virtual ground and the loads stay current sources.
Rcommon node1 load_bias {1000k*rscale}

* feedback resistor bank, a set band bit shorts its segment
* The least significant segment sits next to node2, where the switch's channel
* capacitance adds least to the nodes between the resistors.
Rfeedback node1 rf1 {15.4k*rscale}
Rsegment3 rf1 rf2 {33.1k*rscale}
Rsegment2 rf2 rf3 {13.4k*rscale}
Rsegment1 rf3 rf4 {7.12k*rscale}
Rsegment0 rf4 rf5 {4.5k*rscale}
Nbypass3 rf1 band3_b rf2 vdd pmos_slvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; on-resistance well below its segment
Nbypass2 rf2 band2_b rf3 vdd pmos_slvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} ; on-resistance well below its segment
Nbypass1 rf3 band1_b rf4 vdd pmos_slvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; on-resistance well below its segment
Nbypass0 rf4 band0_b rf5 vdd pmos_slvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; on-resistance well below its segment

* level shift into node2
* The coupling capacitor lets node2 sit near vdd, so the follower leaves x high enough
* for the tail to stay in saturation at the top band.
Ccouple rf5 node2 {60f*cscale}
Rlevel vdd node2 {100k*rscale}

* tuning varactors, their capacitance falls as vctrl rises
* node1 sits near 0.35 V and node2 near the supply, so the first varactor tunes the
* lower half of the control range and the second the upper half.
Nvaractor1 vctrl node1 vctrl vss nmos_slvt l=40n nfin=90 asej={junction_area(90)} adej={junction_area(90)} psej={junction_perimeter(90)} pdej={junction_perimeter(90)} ; lower half of the tuning range
Nvaractor2 vctrl node2 vctrl vss nmos_slvt l=40n nfin=13 asej={junction_area(13)} adej={junction_area(13)} psej={junction_perimeter(13)} pdej={junction_perimeter(13)} ; upper half, small to keep node2 light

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
Cw_node2 node2 vss {0.15f*wire_scale*cscale}
Cw_rf1 rf1 vss {0.15f*wire_scale*cscale}
Cw_rf2 rf2 vss {0.15f*wire_scale*cscale}
Cw_rf3 rf3 vss {0.15f*wire_scale*cscale}
Cw_rf4 rf4 vss {0.15f*wire_scale*cscale}
Cw_rf5 rf5 vss {0.15f*wire_scale*cscale}
Cw_tail_mirror tail_mirror vss {0.15f*wire_scale*cscale}
Cw_follow_mirror follow_mirror vss {0.15f*wire_scale*cscale}
Cw_leg0 leg0 vss {0.15f*wire_scale*cscale}
Cw_leg1 leg1 vss {0.15f*wire_scale*cscale}
Cw_leg2 leg2 vss {0.15f*wire_scale*cscale}
Cw_leg3 leg3 vss {0.15f*wire_scale*cscale}
Cw_band0_b band0_b vss {0.15f*wire_scale*cscale}
Cw_band1_b band1_b vss {0.15f*wire_scale*cscale}
Cw_band2_b band2_b vss {0.15f*wire_scale*cscale}
Cw_band3_b band3_b vss {0.15f*wire_scale*cscale}

.ends gyrator
