* Loop filter

.subckt loop_filter vctrl preset vmid vdd vss

* filter
* Cpole is the design's 196 fF less the 134 fF that the oscillator's varactors add at vctrl.
Rzero vctrl zero {12.5k*rscale}
Czero zero vss {5.48p*cscale}
Cpole vctrl vss {62f*cscale}

* preset switches
* C1 is charged straight from vmid, because through Rzero alone its climb takes 12.5 kohm x 5.5 pF a time constant.
Npreset_n vctrl preset vmid vss nmos_lvt l=40n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; lvt and long for 1 nA off at fast hot
Npreset_p vctrl presetb vmid vdd pmos_lvt l=40n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; lvt and long for 1 nA off at fast hot
Nzero_n zero preset vmid vss nmos_lvt l=40n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; about 1 kohm on, a fifth of the divider's
Nzero_p zero presetb vmid vdd pmos_lvt l=40n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; about 1 kohm on, a fifth of the divider's
Ninvert_n presetb preset vss vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; drives 16 fins, its edge untimed
Ninvert_p presetb preset vdd vdd pmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; drives 16 fins, its edge untimed

* wire loads
Cw_zero zero vss {0.15f*wire_scale*cscale}
Cw_presetb presetb vss {0.15f*wire_scale*cscale}

.ends loop_filter
