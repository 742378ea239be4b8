* Bias generator

.subckt bias enable icp_ref ivco_ref vbn vmid vdd vss

* reference divider, V = vdd/3
Rref_top vdd vref {466.7k*rscale}
Rref_bottom vref vss {233.3k*rscale}

* preset divider
Rmid_top vdd vmid {150k*rscale}
Rmid_bottom vmid vss {150k*rscale}

* error amplifier
* The tail is a resistor, so the amplifier conducts as soon as enable rises.
* The loop therefore has no zero-current state and needs no separate start-up branch.
Rtail vdd tail {110k*rscale}
N1 drive vref tail vdd pmos_rvt l=40n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} ; input pair, rvt lifts tail above drive when hot
N2 mirror sense tail vdd pmos_rvt l=40n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} ; input pair, fins for 2% offset
N3 mirror mirror mirror_source vss nmos_rvt l=40n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} ; load, rvt sets its drain near drive
N4 drive mirror drive_source vss nmos_rvt l=40n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} ; load, matches N3
Rmirror mirror_source foot {50k*rscale}
Rdrive drive_source foot {50k*rscale}
N5 foot enable vss vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; enable switch, small drop
N6 drive enable vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; off pull-up, low leakage
* Return the compensation to vdd, so the driver's gate follows supply steps.
Ccomp drive vdd {100f*cscale}

* sink gate driver and vbn diode
* Rbn puts the V/R drop above the vbn diode. The diode runs at the
* density of N9, so their gate-source voltages cancel and vbn also carries V/R.
N7 sink_gate drive vdd vdd pmos_rvt l=40n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 10 uA, rvt keeps drive low
Rbn sink_gate vbn {23.7k*rscale}
N8 vbn vbn vss vss nmos_slvt l=40n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 10 uA, mirror reference of the other blocks

* reference sinks
* Rcp, Rvco and Rbn sit slightly off (vdd/3)/I to absorb the amplifier offset
* and the vbn density error at typical.
N9 icp_ref sink_gate sense vss nmos_slvt l=40n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; density of the vbn diode
Rcp sense vss {23.25k*rscale}
N10 ivco_ref sink_gate vco_source vss nmos_slvt l=40n nfin=11 asej={junction_area(11)} adej={junction_area(11)} psej={junction_perimeter(11)} pdej={junction_perimeter(11)} ; 53 uA at the density of N9
Rvco vco_source vss {4.41k*rscale}

* wire loads
Cw_vref vref vss {0.15f*wire_scale*cscale}
Cw_tail tail vss {0.15f*wire_scale*cscale}
Cw_drive drive vss {0.15f*wire_scale*cscale}
Cw_mirror mirror vss {0.15f*wire_scale*cscale}
Cw_mirror_source mirror_source vss {0.15f*wire_scale*cscale}
Cw_drive_source drive_source vss {0.15f*wire_scale*cscale}
Cw_foot foot vss {0.15f*wire_scale*cscale}
Cw_sink_gate sink_gate vss {0.15f*wire_scale*cscale}
Cw_sense sense vss {0.15f*wire_scale*cscale}
Cw_vco_source vco_source vss {0.15f*wire_scale*cscale}

.ends bias
