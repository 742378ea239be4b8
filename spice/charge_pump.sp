* Charge pump

.subckt charge_pump up upb dn dnb icp_ref band0 band1 band2 band3 vctrl dummy vdd vss

* reference diode
* The 55 mV source resistors divide the mirror offset by about 2.5. A larger
* drop would starve the bias block's icp_ref sink at slow and cold.
Rreference vdd reference_source {132k/24*rscale}
Nreference icp_ref icp_ref reference_source vdd pmos_slvt l=40n nfin=24 asej={junction_area(24)} adej={junction_area(24)} psej={junction_perimeter(24)} pdej={junction_perimeter(24)} ; 0.42 uA a fin at 10 uA, the density of every leg

* band legs
* Each leg fin gives 0.21 uA of Icp through the 2:1 sink mirror, 0.6% of it. The legs
* fit Icp to 1/(Kvco/f) of each code at typical in units of one fin: 172 at code 0,
* +3 for band0, +1 for band1, -1 for band2 and -4 for band3. Legs 2 and 3 run while
* their bit is low. Each leg's resistor is 132k/nfin, which keeps it at the reference density.
* Icp is about 38 uA at code 0 and vmid at typical.
Rbase vdd base_source {132k/167*rscale}
Nbase nbias icp_ref base_source vdd pmos_slvt l=40n nfin=167 asej={junction_area(167)} adej={junction_area(167)} psej={junction_perimeter(167)} pdej={junction_perimeter(167)} ; 167 units, always on
Rleg0 vdd leg0_source {132k/3*rscale}
Nleg0 leg0 icp_ref leg0_source vdd pmos_slvt l=40n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; band0, +3 units
Rleg1 vdd leg1_source {132k/1*rscale}
Nleg1 leg1 icp_ref leg1_source vdd pmos_slvt l=40n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; band1, +1 unit
Rleg2 vdd leg2_source {132k/1*rscale}
Nleg2 leg2 icp_ref leg2_source vdd pmos_slvt l=40n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; band2 low, -1 unit when set
Rleg3 vdd leg3_source {132k/4*rscale}
Nleg3 leg3 icp_ref leg3_source vdd pmos_slvt l=40n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; band3 low, -4 units when set
Nswitch0 leg0 band0 nbias vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; carries 1.1 uA
Nswitch1 leg1 band1 nbias vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; carries 0.37 uA
Nswitch2 leg2 band2_b nbias vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; carries 0.37 uA
Nswitch3 leg3 band3_b nbias vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; carries 1.5 uA

* band bit complements
Nband2_p band2_b band2 vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; static inverter, minimum size
Nband2_n band2_b band2 vss vss nmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; static inverter, minimum size
Nband3_p band3_b band3 vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; static inverter, minimum size
Nband3_n band3_b band3 vss vss nmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; static inverter, minimum size

* sink diode
* Icp is 128/240 of the leg current, not half. The loop's gain at lock lies within 12 % of the weaker
* source's DC current, and 128/240 centres the bandwidth between slow (lowest) and fast (highest).
Ndiode_top nbias nbias diode_mid vss nmos_lvt l=40n nfin=240 asej={junction_area(240)} adej={junction_area(240)} psej={junction_perimeter(240)} pdej={junction_perimeter(240)} ; 128/240 of the leg current to the DN sink
Ndiode_bottom diode_mid nbias diode_foot vss nmos_lvt l=40n nfin=240 asej={junction_area(240)} adej={junction_area(240)} psej={junction_perimeter(240)} pdej={junction_perimeter(240)} ; 128/240 of the leg current to the DN sink
Rdiode diode_foot vss {132k/240*rscale} ; 132k/nfin, about 40 mV, the drop that the DN sink copies

* DN sink
Ndn_top dn_source nbias dn_mid vss nmos_lvt l=40n nfin=128 asej={junction_area(128)} adej={junction_area(128)} psej={junction_perimeter(128)} pdej={junction_perimeter(128)} ; 1.8% ratio sigma with its replica
Ndn_bottom dn_mid nbias dn_foot vss nmos_lvt l=40n nfin=128 asej={junction_area(128)} adej={junction_area(128)} psej={junction_perimeter(128)} pdej={junction_perimeter(128)} ; 1.8% ratio sigma with its replica
Rdn dn_foot vss {132k/128*rscale} ; 132k/nfin, the diode's drop, divides the stack's offset by 1 + gm R

* DN steering
Ndn_on_n dn_source dn vctrl vss nmos_slvt l=20n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} ; carries DN at low vctrl
Ndn_on_p dn_source dnb vctrl vdd pmos_slvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; helps at mid and high vctrl
Ndn_off_n dn_source dnb dummy vss nmos_slvt l=20n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} ; copy of the vctrl branch
Ndn_off_p dn_source dn dummy vdd pmos_slvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; copy of the vctrl branch

* UP source
* The UP source runs at a third of the reference density, so its resistors are set for a
* 45 mV drop rather than by 132k/nfin, which would leave it 20 mV of degeneration.
Rup vdd up_head {1.2k*rscale} ; 45 mV at 38 uA
Nup_top up_mid pgate up_head vdd pmos_lvt l=20n nfin=256 asej={junction_area(256)} adej={junction_area(256)} psej={junction_perimeter(256)} pdej={junction_perimeter(256)} ; 256 fins over Rup for the mirror's 3 % share
Nup_bottom up_source pgate up_mid vdd pmos_lvt l=20n nfin=256 asej={junction_area(256)} adej={junction_area(256)} psej={junction_perimeter(256)} pdej={junction_perimeter(256)} ; 256 fins over Rup for the mirror's 3 % share

* UP steering
Nup_on_p up_source upb vctrl vdd pmos_slvt l=20n nfin=32 asej={junction_area(32)} adej={junction_area(32)} psej={junction_perimeter(32)} pdej={junction_perimeter(32)} ; 25 mV drop at 0.55 V and slow
Nup_on_n up_source up vctrl vss nmos_slvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; carries UP at low vctrl
Nup_off_p up_source up dummy vdd pmos_slvt l=20n nfin=32 asej={junction_area(32)} adej={junction_area(32)} psej={junction_perimeter(32)} pdej={junction_perimeter(32)} ; copy of the vctrl branch
Nup_off_n up_source upb dummy vss nmos_slvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; copy of the vctrl branch

* replica branch
* Full-size copies of the sources and of the on switches, so the replica node
* sees exactly the drops of the pump output.
Rreplica_up vdd replica_up_head {1.2k*rscale} ; copy of Rup
Nreplica_up_top replica_up_mid pgate replica_up_head vdd pmos_lvt l=20n nfin=256 asej={junction_area(256)} adej={junction_area(256)} psej={junction_perimeter(256)} pdej={junction_perimeter(256)} ; copy of the UP source
Nreplica_up_bottom replica_up pgate replica_up_mid vdd pmos_lvt l=20n nfin=256 asej={junction_area(256)} adej={junction_area(256)} psej={junction_perimeter(256)} pdej={junction_perimeter(256)} ; copy of the UP source
Nreplica_up_p replica_up vss replica vdd pmos_slvt l=20n nfin=32 asej={junction_area(32)} adej={junction_area(32)} psej={junction_perimeter(32)} pdej={junction_perimeter(32)} ; on copy of the UP switch
Nreplica_up_n replica_up vdd replica vss nmos_slvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; on copy of the UP switch
Nreplica_dn_n replica_dn vdd replica vss nmos_slvt l=20n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} ; on copy of the DN switch
Nreplica_dn_p replica_dn vss replica vdd pmos_slvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; on copy of the DN switch
Nreplica_dn_top replica_dn nbias replica_dn_mid vss nmos_lvt l=40n nfin=128 asej={junction_area(128)} adej={junction_area(128)} psej={junction_perimeter(128)} pdej={junction_perimeter(128)} ; copy of the DN sink
Nreplica_dn_bottom replica_dn_mid nbias replica_dn_foot vss nmos_lvt l=40n nfin=128 asej={junction_area(128)} adej={junction_area(128)} psej={junction_perimeter(128)} pdej={junction_perimeter(128)} ; copy of the DN sink
Rreplica_dn replica_dn_foot vss {132k/128*rscale} ; copy of Rdn

* replica lag network
* The replica node has a gain near 30 from pgate. Rlag and Clag cut it to
* about 1.5 above 27 MHz, which keeps the loop stable with a small Ccomp.
Rlag replica lag {3k*rscale}
Clag lag vss {2p*cscale}

* amplifier bias
* The amplifier's sinks copy the diode stack at its density, so they follow Icp over the corners.
* A plain device on nbias takes the diode's 40 mV source drop as extra drive, which spreads its
* current by a factor of 2.1 from slow to fast.
Nbias_sink_top amp_bias nbias bias_sink_mid vss nmos_lvt l=40n nfin=13 asej={junction_area(13)} adej={junction_area(13)} psej={junction_perimeter(13)} pdej={junction_perimeter(13)} ; about 4 uA
Nbias_sink_bottom bias_sink_mid nbias bias_sink_foot vss nmos_lvt l=40n nfin=13 asej={junction_area(13)} adej={junction_area(13)} psej={junction_perimeter(13)} pdej={junction_perimeter(13)} ; about 4 uA
Rbias_sink bias_sink_foot vss {132k/13*rscale} ; 132k/nfin, so the sink copies the diode's density
Nbias_diode amp_bias amp_bias vdd vdd pmos_slvt l=40n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; p tail reference

* amplifier, n input pair
Ntail_n_top ntail nbias tail_n_mid vss nmos_lvt l=40n nfin=13 asej={junction_area(13)} adej={junction_area(13)} psej={junction_perimeter(13)} pdej={junction_perimeter(13)} ; about 4 uA
Ntail_n_bottom tail_n_mid nbias tail_n_foot vss nmos_lvt l=40n nfin=13 asej={junction_area(13)} adej={junction_area(13)} psej={junction_perimeter(13)} pdej={junction_perimeter(13)} ; about 4 uA
Rtail_n tail_n_foot vss {132k/13*rscale} ; 132k/nfin, so the tail copies the diode's density
Ninput_n_replica first replica ntail vss nmos_lvt l=40n nfin=32 asej={junction_area(32)} adej={junction_area(32)} psej={junction_perimeter(32)} pdej={junction_perimeter(32)} ; lvt keeps the tail low at 0.55 V
Ninput_n_vctrl nload vctrl ntail vss nmos_lvt l=40n nfin=32 asej={junction_area(32)} adej={junction_area(32)} psej={junction_perimeter(32)} pdej={junction_perimeter(32)} ; lvt keeps the tail low at 0.55 V
Nload_diode nload nload vdd vdd pmos_slvt l=40n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} ; low density for drain headroom
Nload_mirror first nload vdd vdd pmos_slvt l=40n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} ; low density for drain headroom

* amplifier, p input pair folded into the n pair load
Ntail_p ptail amp_bias vdd vdd pmos_slvt l=40n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; about 4 uA
Ninput_p_replica fold_replica replica ptail vdd pmos_slvt l=40n nfin=32 asej={junction_area(32)} adej={junction_area(32)} psej={junction_perimeter(32)} pdej={junction_perimeter(32)} ; 3.7 mV offset sigma
Ninput_p_vctrl fold_vctrl vctrl ptail vdd pmos_slvt l=40n nfin=32 asej={junction_area(32)} adej={junction_area(32)} psej={junction_perimeter(32)} pdej={junction_perimeter(32)} ; 3.7 mV offset sigma
Nfold_diode_replica fold_replica fold_replica vss vss nmos_slvt l=40n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} ; fins for offset
Nfold_diode_vctrl fold_vctrl fold_vctrl vss vss nmos_slvt l=40n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} ; fins for offset
Nfold_replica nload fold_replica vss vss nmos_slvt l=40n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} ; fins for offset
Nfold_vctrl first fold_vctrl vss vss nmos_slvt l=40n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} ; fins for offset

* amplifier, second stage
Nsecond pgate first vdd vdd pmos_slvt l=40n nfin=32 asej={junction_area(32)} adej={junction_area(32)} psej={junction_perimeter(32)} pdej={junction_perimeter(32)} ; density of the load diode
Nsecond_sink_top pgate nbias second_sink_mid vss nmos_lvt l=40n nfin=30 asej={junction_area(30)} adej={junction_area(30)} psej={junction_perimeter(30)} pdej={junction_perimeter(30)} ; about 9 uA
Nsecond_sink_bottom second_sink_mid nbias second_sink_foot vss nmos_lvt l=40n nfin=30 asej={junction_area(30)} adej={junction_area(30)} psej={junction_perimeter(30)} pdej={junction_perimeter(30)} ; about 9 uA
Rsecond_sink second_sink_foot vss {132k/30*rscale} ; 132k/nfin, so the sink copies the diode's density
Ccomp pgate comp {600f*cscale}
Rcomp comp first {4.5k*rscale}

* wire loads
Cw_reference_source reference_source vss {0.15f*wire_scale*cscale}
Cw_base_source base_source vss {0.15f*wire_scale*cscale}
Cw_leg0_source leg0_source vss {0.15f*wire_scale*cscale}
Cw_leg1_source leg1_source vss {0.15f*wire_scale*cscale}
Cw_leg2_source leg2_source vss {0.15f*wire_scale*cscale}
Cw_leg3_source leg3_source vss {0.15f*wire_scale*cscale}
Cw_leg0 leg0 vss {0.15f*wire_scale*cscale}
Cw_leg1 leg1 vss {0.15f*wire_scale*cscale}
Cw_leg2 leg2 vss {0.15f*wire_scale*cscale}
Cw_leg3 leg3 vss {0.15f*wire_scale*cscale}
Cw_band2_b band2_b vss {0.15f*wire_scale*cscale}
Cw_band3_b band3_b vss {0.15f*wire_scale*cscale}
Cw_nbias nbias vss {0.15f*wire_scale*cscale}
Cw_diode_mid diode_mid vss {0.15f*wire_scale*cscale}
Cw_dn_source dn_source vss {0.15f*wire_scale*cscale}
Cw_dn_mid dn_mid vss {0.15f*wire_scale*cscale}
Cw_up_source up_source vss {0.15f*wire_scale*cscale}
Cw_up_mid up_mid vss {0.15f*wire_scale*cscale}
Cw_pgate pgate vss {0.15f*wire_scale*cscale}
Cw_replica replica vss {0.15f*wire_scale*cscale}
Cw_replica_up replica_up vss {0.15f*wire_scale*cscale}
Cw_replica_up_mid replica_up_mid vss {0.15f*wire_scale*cscale}
Cw_replica_dn replica_dn vss {0.15f*wire_scale*cscale}
Cw_replica_dn_mid replica_dn_mid vss {0.15f*wire_scale*cscale}
Cw_lag lag vss {0.15f*wire_scale*cscale}
Cw_amp_bias amp_bias vss {0.15f*wire_scale*cscale}
Cw_ntail ntail vss {0.15f*wire_scale*cscale}
Cw_nload nload vss {0.15f*wire_scale*cscale}
Cw_first first vss {0.15f*wire_scale*cscale}
Cw_ptail ptail vss {0.15f*wire_scale*cscale}
Cw_fold_replica fold_replica vss {0.15f*wire_scale*cscale}
Cw_fold_vctrl fold_vctrl vss {0.15f*wire_scale*cscale}
Cw_comp comp vss {0.15f*wire_scale*cscale}
Cw_diode_foot diode_foot vss {0.15f*wire_scale*cscale}
Cw_dn_foot dn_foot vss {0.15f*wire_scale*cscale}
Cw_up_head up_head vss {0.15f*wire_scale*cscale}
Cw_replica_up_head replica_up_head vss {0.15f*wire_scale*cscale}
Cw_replica_dn_foot replica_dn_foot vss {0.15f*wire_scale*cscale}
Cw_bias_sink_mid bias_sink_mid vss {0.15f*wire_scale*cscale}
Cw_bias_sink_foot bias_sink_foot vss {0.15f*wire_scale*cscale}
Cw_tail_n_mid tail_n_mid vss {0.15f*wire_scale*cscale}
Cw_tail_n_foot tail_n_foot vss {0.15f*wire_scale*cscale}
Cw_second_sink_mid second_sink_mid vss {0.15f*wire_scale*cscale}
Cw_second_sink_foot second_sink_foot vss {0.15f*wire_scale*cscale}

.ends charge_pump
