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

* ramp bias filters
* The finger drains swing rail to rail on the ramp, and their gate-drain capacitance would kick vbn on every
* edge, so the fingers take their bias through a local low-pass.
Rramp_bias vbn ramp_bias {100k*rscale}
Cramp_bias ramp_bias vss {50f*cscale}
Csource_bias source_bias vdd {50f*cscale}

* ramp pull-down, 14 units plus the code
* Each unit is 5 uA. The ramp slews at the sink or source current, so each code step moves about 1 unit from
* one side to the other and skews the two edges by about 2.3 ps in all. The fingers hang from the ramp with their
* switches at the rail side, because finger nodes switched onto the ramp would share their charge with it on
* every edge and make the steps uneven.
N10 sink edge vss vss nmos_slvt l=20n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} ; edge switch, small drop at 145 uA
N11 ramp ramp_bias sink vss nmos_slvt l=40n nfin=14 asej={junction_area(14)} adej={junction_area(14)} psej={junction_perimeter(14)} pdej={junction_perimeter(14)} ; 14 units fixed
N12 ramp ramp_bias sink0 vss nmos_slvt l=40n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 unit
N13 sink0 trim0 sink vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; bit switch
N14 ramp ramp_bias sink1 vss nmos_slvt l=40n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 units
N15 sink1 trim1 sink vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; bit switch
N16 ramp ramp_bias sink2 vss nmos_slvt l=40n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 units
N17 sink2 trim2 sink vss nmos_slvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; bit switch
N18 ramp ramp_bias sink3 vss nmos_slvt l=40n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; 8 units
N19 sink3 trim3 sink vss nmos_slvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; bit switch

* ramp pull-up, 12 units plus the inverted code
* At code 8 the pull-down has 22 units against 19 here. The split was set in simulation to centre the untrimmed
* duty at typical, because the two sides differ in mirror headroom and in the charge that their idle switch
* nodes trade with the ramp.
N20 source_bias vbn vss vss nmos_slvt l=40n nfin=24 asej={junction_area(24)} adej={junction_area(24)} psej={junction_perimeter(24)} pdej={junction_perimeter(24)} ; 120 uA, wide for matching of the two sides
N21 source_bias source_bias vdd vdd pmos_slvt l=40n nfin=24 asej={junction_area(24)} adej={junction_area(24)} psej={junction_perimeter(24)} pdej={junction_perimeter(24)} ; 5 uA a fin
N22 source edge vdd vdd pmos_slvt l=20n nfin=20 asej={junction_area(20)} adej={junction_area(20)} psej={junction_perimeter(20)} pdej={junction_perimeter(20)} ; edge switch, small drop at 135 uA
N23 ramp source_bias source vdd pmos_slvt l=40n nfin=12 asej={junction_area(12)} adej={junction_area(12)} psej={junction_perimeter(12)} pdej={junction_perimeter(12)} ; 12 units fixed
N24 ramp source_bias source0 vdd pmos_slvt l=40n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 unit
N25 source0 trim0 source vdd pmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; bit switch
N26 ramp source_bias source1 vdd pmos_slvt l=40n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 units
N27 source1 trim1 source vdd pmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; bit switch
N28 ramp source_bias source2 vdd pmos_slvt l=40n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 units
N29 source2 trim2 source vdd pmos_slvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; bit switch
N30 ramp source_bias source3 vdd pmos_slvt l=40n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; 8 units
N31 source3 trim3 source vdd pmos_slvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; bit switch

* output driver and complement
N32 out ramp vss vss nmos_slvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} ; 3.3 fF load in about 20 ps
N33 out ramp vdd vdd pmos_slvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} ; equal delays on the ramp input
N34 outb out vss vss nmos_slvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; threshold at half supply
N35 outb out vdd vdd pmos_slvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; so outb mirrors the duty of out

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

.ends cml_to_cmos
