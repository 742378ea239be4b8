* Bias generator

.subckt bias enable icp_ref ivco_ref vbn vmid vdd vss

* reference divider, V = vdd/3
Rref_top vdd vref {466.7k*rscale}
Rref_bottom vref vss {233.3k*rscale}

* preset divider
* 5 kohm from vmid brings C1 from a rail to within a millivolt in 0.3 us at slow, for 35 uA.
Rmid_top vdd vmid {10k*rscale}
Rmid_bottom vmid vss {10k*rscale}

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

* pump reference sink
* Rcp and Rbn sit slightly off (vdd/3)/I to absorb the amplifier offset
* and the vbn density error at typical.
N9 icp_ref sink_gate sense vss nmos_slvt l=40n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; density of the vbn diode
Rcp sense vss {23.25k*rscale}

* constant-gm core for the oscillator
* Nunit and Nwide run at the density and flavour of the gyrator's transconductors, 1.1 uA a fin
* at typical, so their gm, ln(4)/Rgm in weak inversion, is the gm of the cell. The core shares
* no node with the pump reference above.
Nunit unit unit vss vss nmos_slvt l=40n nfin=48 asej={junction_area(48)} adej={junction_area(48)} psej={junction_perimeter(48)} pdej={junction_perimeter(48)} ; reference density of the gyrator cell
Nwide wide unit wide_source vss nmos_slvt l=40n nfin=192 asej={junction_area(192)} adej={junction_area(192)} psej={junction_perimeter(192)} pdej={junction_perimeter(192)} ; K = 4
Rgm wide_source vss {0.935k*rscale}
Nfeed_unit unit pgate vdd vdd pmos_lvt l=80n nfin=32 asej={junction_area(32)} adej={junction_area(32)} psej={junction_perimeter(32)} pdej={junction_perimeter(32)} ; 2x length for matching
Nfeed_wide wide pgate vdd vdd pmos_lvt l=80n nfin=32 asej={junction_area(32)} adej={junction_area(32)} psej={junction_perimeter(32)} pdej={junction_perimeter(32)} ; matches Nfeed_unit
Nfeed_diode pgate pgate vdd vdd pmos_lvt l=80n nfin=32 asej={junction_area(32)} adej={junction_area(32)} psej={junction_perimeter(32)} pdej={junction_perimeter(32)} ; sets pgate for both feeds

* core amplifier
* The amplifier holds wide at the voltage of unit, so both core devices see the same drain
* voltage and drain-induced barrier lowering cannot skew ln(K). It drives pgate through
* Ndrive, which keeps its output near 0.28 V, clear of the input pair's tail when hot.
Rcore_tail vdd core_tail {40k*rscale}
Ncore_in_a core_drive wide core_tail vdd pmos_rvt l=40n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} ; input pair, rvt lifts the tail
Ncore_in_b core_mirror unit core_tail vdd pmos_rvt l=40n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} ; matches Ncore_in_a
Ncore_load_a core_mirror core_mirror core_mirror_source vss nmos_rvt l=40n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} ; mirror load
Ncore_load_b core_drive core_mirror core_drive_source vss nmos_rvt l=40n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} ; matches Ncore_load_a
Rcore_mirror core_mirror_source core_foot {50k*rscale}
Rcore_drive core_drive_source core_foot {50k*rscale}
Ncore_foot core_foot enable vss vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; enable switch
Ccore_comp core_drive vss {200f*cscale}
Ndrive pgate core_drive drive_enable vss nmos_slvt l=40n nfin=32 asej={junction_area(32)} adej={junction_area(32)} psej={junction_perimeter(32)} pdej={junction_perimeter(32)} ; low gate voltage at 53 uA
Ndrive_enable drive_enable enable vss vss nmos_slvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; enable switch
Ncore_off pgate enable vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; holds the feeds off while disabled

* start-up branch
* A small current into unit removes the zero-current state. It moves the core current by
* under 1% over the supply range.
Rstart enable unit {4000k*rscale}

* oscillator reference sink
Nivco ivco_ref unit vss vss nmos_slvt l=40n nfin=48 asej={junction_area(48)} adej={junction_area(48)} psej={junction_perimeter(48)} pdej={junction_perimeter(48)} ; one unit, 53 uA at typical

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
Cw_unit unit vss {0.15f*wire_scale*cscale}
Cw_wide wide vss {0.15f*wire_scale*cscale}
Cw_wide_source wide_source vss {0.15f*wire_scale*cscale}
Cw_pgate pgate vss {0.15f*wire_scale*cscale}
Cw_core_tail core_tail vss {0.15f*wire_scale*cscale}
Cw_core_drive core_drive vss {0.15f*wire_scale*cscale}
Cw_core_mirror core_mirror vss {0.15f*wire_scale*cscale}
Cw_core_mirror_source core_mirror_source vss {0.15f*wire_scale*cscale}
Cw_core_drive_source core_drive_source vss {0.15f*wire_scale*cscale}
Cw_core_foot core_foot vss {0.15f*wire_scale*cscale}
Cw_drive_enable drive_enable vss {0.15f*wire_scale*cscale}

.ends bias
