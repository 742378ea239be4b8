* Charge pump dummy buffer

.subckt cp_buffer vctrl dummy vbn vdd vss

* bias
Ntail_n ntail vbn vss vss nmos_slvt l=40n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 10 uA
Nbias_sink pbias vbn vss vss nmos_slvt l=40n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 10 uA
Nbias_diode pbias pbias vdd vdd pmos_slvt l=40n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; p tail reference
Ntail_p ptail pbias vdd vdd pmos_slvt l=40n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; 10 uA

* n input pair
Ninput_n_dummy nload dummy ntail vss nmos_lvt l=40n nfin=64 asej={junction_area(64)} adej={junction_area(64)} psej={junction_perimeter(64)} pdej={junction_perimeter(64)} ; wide for a low offset at 0.55 V
Ninput_n_vctrl first vctrl ntail vss nmos_lvt l=40n nfin=64 asej={junction_area(64)} adej={junction_area(64)} psej={junction_perimeter(64)} pdej={junction_perimeter(64)} ; wide for a low offset at 0.55 V
Nload_diode nload nload vdd vdd pmos_slvt l=40n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} ; low density for drain headroom
Nload_mirror first nload vdd vdd pmos_slvt l=40n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} ; low density for drain headroom

* p input pair folded into the n pair load
Ninput_p_dummy fold_dummy dummy ptail vdd pmos_slvt l=40n nfin=64 asej={junction_area(64)} adej={junction_area(64)} psej={junction_perimeter(64)} pdej={junction_perimeter(64)} ; wide for a low offset at 0.15 V
Ninput_p_vctrl fold_vctrl vctrl ptail vdd pmos_slvt l=40n nfin=64 asej={junction_area(64)} adej={junction_area(64)} psej={junction_perimeter(64)} pdej={junction_perimeter(64)} ; wide for a low offset at 0.15 V
Nfold_diode_dummy fold_dummy fold_dummy vss vss nmos_slvt l=40n nfin=48 asej={junction_area(48)} adej={junction_area(48)} psej={junction_perimeter(48)} pdej={junction_perimeter(48)} ; 2 mV of offset each at 0.15 V, 4.8 mV at 8 fins
Nfold_diode_vctrl fold_vctrl fold_vctrl vss vss nmos_slvt l=40n nfin=48 asej={junction_area(48)} adej={junction_area(48)} psej={junction_perimeter(48)} pdej={junction_perimeter(48)} ; 2 mV of offset each at 0.15 V, 4.8 mV at 8 fins
Nfold_dummy first fold_dummy vss vss nmos_slvt l=40n nfin=48 asej={junction_area(48)} adej={junction_area(48)} psej={junction_perimeter(48)} pdej={junction_perimeter(48)} ; matches its diode
Nfold_vctrl nload fold_vctrl vss vss nmos_slvt l=40n nfin=48 asej={junction_area(48)} adej={junction_area(48)} psej={junction_perimeter(48)} pdej={junction_perimeter(48)} ; matches its diode

* output stage
* Class A. The 20 uA sink covers the UP and DN mismatch current, while the
* hold capacitor takes the charge of each pulse.
Noutput dummy first vdd vdd pmos_slvt l=40n nfin=32 asej={junction_area(32)} adej={junction_area(32)} psej={junction_perimeter(32)} pdej={junction_perimeter(32)} ; density of the load diode
Noutput_sink dummy vbn vss vss nmos_slvt l=40n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 20 uA
Ccomp dummy comp {300f*cscale}
Rcomp comp first {10k*rscale}
Chold dummy vss {500f*cscale}

* wire loads
Cw_ntail ntail vss {0.15f*wire_scale*cscale}
Cw_ptail ptail vss {0.15f*wire_scale*cscale}
Cw_pbias pbias vss {0.15f*wire_scale*cscale}
Cw_nload nload vss {0.15f*wire_scale*cscale}
Cw_first first vss {0.15f*wire_scale*cscale}
Cw_fold_dummy fold_dummy vss {0.15f*wire_scale*cscale}
Cw_fold_vctrl fold_vctrl vss {0.15f*wire_scale*cscale}
Cw_comp comp vss {0.15f*wire_scale*cscale}

.ends cp_buffer
