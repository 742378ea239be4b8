* CML-to-CMOS converter

.subckt cml_to_cmos outp outn trim0 trim1 trim2 trim3 vbn out outb vdd vss

* input coupling and gate bias
* The VCO common mode spans 0.15 to 0.45 V, so the pair is AC-coupled and biased at 0.7 of the supply.
Cin_p outp gate_p {10f*cscale}
Cin_n outn gate_n {10f*cscale}
Rgate_p gate_p gate_bias {200k*rscale}
Rgate_n gate_n gate_bias {200k*rscale}
Rbias_top vdd gate_bias {150k*rscale}
Rbias_bottom gate_bias vss {350k*rscale}

* CML pair
N1 load_n gate_p tail vss nmos_slvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; 0.8 fF input, 3.75 uA a fin
N2 load_p gate_n tail vss nmos_slvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; matches N1
N3 tail vbn vss vss nmos_slvt l=40n nfin=12 asej={junction_area(12)} adej={junction_area(12)} psej={junction_perimeter(12)} pdej={junction_perimeter(12)} ; 60 uA tail
Rload_n vdd load_n {5k*rscale}
Rload_p vdd load_p {5k*rscale}

* Load the unused side like the used one to keep the Miller capacitance of the pair, and so the VCO load,
* balanced.
Cbalance load_n vss {4f*cscale}

* self-biased first inverter
* The feedback resistor holds the input at the inverter's own threshold, so the edge sits at the mean of the
* CML swing.
Ccouple load_p inverter_in {4f*cscale}
Rfeedback inverter_out inverter_in {500k*rscale}
N4 inverter_out inverter_in vss vss nmos_slvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; threshold matching against load on the coupling cap
N5 inverter_out inverter_in vdd vdd pmos_slvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} ; threshold near half supply

* sharpen
N6 edge inverter_out vss vss nmos_slvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} ; drives the ramp switches
N7 edge inverter_out vdd vdd pmos_slvt l=20n nfin=9 asej={junction_area(9)} adej={junction_area(9)} psej={junction_perimeter(9)} pdej={junction_perimeter(9)} ; threshold near half supply

* ramp bias
* Every current source of the ramp has a source resistor that drops about 0.15 V, so that its current depends
* far less on its threshold mismatch and the trim steps stay even. The two bias diodes have the same drop, so
* the units stay at 5 uA. The NMOS fingers take their bias through a local low-pass, because their drains swing
* rail to rail on the ramp and their gate-drain capacitance would kick the bias on every edge.
N8 source_bias vbn vss vss nmos_slvt l=40n nfin=24 asej={junction_area(24)} adej={junction_area(24)} psej={junction_perimeter(24)} pdej={junction_perimeter(24)} ; 120 uA, wide for matching of the two sides
N9 source_bias source_bias source_diode vdd pmos_slvt l=40n nfin=24 asej={junction_area(24)} adej={junction_area(24)} psej={junction_perimeter(24)} pdej={junction_perimeter(24)} ; 5 uA a fin
Rsource_diode vdd source_diode {1.25k*rscale}
N10 sink_diode source_bias feed_source vdd pmos_slvt l=40n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 20 uA into the NMOS bias diode
Rfeed_source vdd feed_source {7.5k*rscale}
N11 sink_diode sink_diode sink_diode_source vss nmos_slvt l=40n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 5 uA a fin
Rsink_diode sink_diode_source vss {7.5k*rscale}
Rramp_bias sink_diode ramp_bias {100k*rscale}
Cramp_bias ramp_bias vss {50f*cscale}
Csource_bias source_bias vdd {50f*cscale}

* ramp pull-down, 27 units plus the code
* Each unit is 5 uA. The ramp slews at the sink or source current, so each code step moves 1 unit from one side
* to the other and skews the two edges by about 2 ps in all at typical. The fixed units set that step, because
* the skew of a unit falls with the square of the current around it. The fingers hang from the ramp with their
* switches at the rail side, because finger nodes switched onto the ramp would share their charge with it on
* every edge and make the steps uneven.
N12 sink edge vss vss nmos_slvt l=20n nfin=24 asej={junction_area(24)} adej={junction_area(24)} psej={junction_perimeter(24)} pdej={junction_perimeter(24)} ; edge switch, small drop at 210 uA
N13 ramp ramp_bias sink_fixed vss nmos_slvt l=40n nfin=27 asej={junction_area(27)} adej={junction_area(27)} psej={junction_perimeter(27)} pdej={junction_perimeter(27)} ; 27 units fixed
Rsink_fixed sink_fixed sink {1.11k*rscale}
N14 ramp ramp_bias finger0 vss nmos_slvt l=40n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 unit
Rsink0 finger0 sink0 {30k*rscale}
N15 sink0 trim0 sink vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; bit switch
N16 ramp ramp_bias finger1 vss nmos_slvt l=40n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 units
Rsink1 finger1 sink1 {15k*rscale}
N17 sink1 trim1 sink vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; bit switch
N18 ramp ramp_bias finger2 vss nmos_slvt l=40n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 units
Rsink2 finger2 sink2 {7.5k*rscale}
N19 sink2 trim2 sink vss nmos_slvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; bit switch
N20 ramp ramp_bias finger3 vss nmos_slvt l=40n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; 8 units
Rsink3 finger3 sink3 {3.75k*rscale}
N21 sink3 trim3 sink vss nmos_slvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; bit switch

* ramp pull-up, 22 units plus the inverted code
* At code 8 the pull-down has 35 units against 29 here. The split was set in simulation to centre the untrimmed
* duty between the corners, because the two sides differ in headroom and in the charge that their idle switch
* nodes trade with the ramp.
N22 source edge vdd vdd pmos_slvt l=20n nfin=28 asej={junction_area(28)} adej={junction_area(28)} psej={junction_perimeter(28)} pdej={junction_perimeter(28)} ; edge switch, small drop at 185 uA
N23 ramp source_bias source_fixed vdd pmos_slvt l=40n nfin=22 asej={junction_area(22)} adej={junction_area(22)} psej={junction_perimeter(22)} pdej={junction_perimeter(22)} ; 22 units fixed
Rsource_fixed source source_fixed {1.36k*rscale}
N24 ramp source_bias pull0 vdd pmos_slvt l=40n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 unit
Rsource0 source0 pull0 {30k*rscale}
N25 source0 trim0 source vdd pmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; bit switch
N26 ramp source_bias pull1 vdd pmos_slvt l=40n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 units
Rsource1 source1 pull1 {15k*rscale}
N27 source1 trim1 source vdd pmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; bit switch
N28 ramp source_bias pull2 vdd pmos_slvt l=40n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 units
Rsource2 source2 pull2 {7.5k*rscale}
N29 source2 trim2 source vdd pmos_slvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; bit switch
N30 ramp source_bias pull3 vdd pmos_slvt l=40n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; 8 units
Rsource3 source3 pull3 {3.75k*rscale}
N31 source3 trim3 source vdd pmos_slvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; bit switch

* output driver and complement
N32 out ramp vss vss nmos_slvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} ; 3.3 fF load in about 20 ps
N33 out ramp vdd vdd pmos_slvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} ; equal delays on the ramp input
N34 outb out vss vss nmos_slvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} ; ratio with N35 set so outb mirrors out under the detector's load
N35 outb out vdd vdd pmos_slvt l=20n nfin=7 asej={junction_area(7)} adej={junction_area(7)} psej={junction_perimeter(7)} pdej={junction_perimeter(7)} ; fins for matching

* wire loads
Cw_gate_p gate_p vss {0.15f*wire_scale*cscale}
Cw_gate_n gate_n vss {0.15f*wire_scale*cscale}
Cw_gate_bias gate_bias vss {0.15f*wire_scale*cscale}
Cw_tail tail vss {0.15f*wire_scale*cscale}
Cw_load_n load_n vss {0.15f*wire_scale*cscale}
Cw_load_p load_p vss {0.15f*wire_scale*cscale}
Cw_inverter_in inverter_in vss {0.15f*wire_scale*cscale}
Cw_inverter_out inverter_out vss {0.15f*wire_scale*cscale}
Cw_edge edge vss {0.15f*wire_scale*cscale}
Cw_ramp ramp vss {0.15f*wire_scale*cscale}
Cw_sink sink vss {0.15f*wire_scale*cscale}
Cw_sink0 sink0 vss {0.15f*wire_scale*cscale}
Cw_sink1 sink1 vss {0.15f*wire_scale*cscale}
Cw_sink2 sink2 vss {0.15f*wire_scale*cscale}
Cw_sink3 sink3 vss {0.15f*wire_scale*cscale}
Cw_ramp_bias ramp_bias vss {0.15f*wire_scale*cscale}
Cw_source_bias source_bias vss {0.15f*wire_scale*cscale}
Cw_source source vss {0.15f*wire_scale*cscale}
Cw_source0 source0 vss {0.15f*wire_scale*cscale}
Cw_source1 source1 vss {0.15f*wire_scale*cscale}
Cw_source2 source2 vss {0.15f*wire_scale*cscale}
Cw_source3 source3 vss {0.15f*wire_scale*cscale}
Cw_source_diode source_diode vss {0.15f*wire_scale*cscale}
Cw_feed_source feed_source vss {0.15f*wire_scale*cscale}
Cw_sink_diode sink_diode vss {0.15f*wire_scale*cscale}
Cw_sink_diode_source sink_diode_source vss {0.15f*wire_scale*cscale}
Cw_sink_fixed sink_fixed vss {0.15f*wire_scale*cscale}
Cw_source_fixed source_fixed vss {0.15f*wire_scale*cscale}
Cw_finger0 finger0 vss {0.15f*wire_scale*cscale}
Cw_finger1 finger1 vss {0.15f*wire_scale*cscale}
Cw_finger2 finger2 vss {0.15f*wire_scale*cscale}
Cw_finger3 finger3 vss {0.15f*wire_scale*cscale}
Cw_pull0 pull0 vss {0.15f*wire_scale*cscale}
Cw_pull1 pull1 vss {0.15f*wire_scale*cscale}
Cw_pull2 pull2 vss {0.15f*wire_scale*cscale}
Cw_pull3 pull3 vss {0.15f*wire_scale*cscale}

.ends cml_to_cmos
