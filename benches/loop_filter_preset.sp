* Loop filter preset and hold

* corner
.param supply=0.7 rscale=1 cscale=1 wire_scale=1
.temp 25
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include spice/junction.inc
.include spice/loop_filter.sp

* supply and midrail reference
* The reference is ideal here, so the settling figures belong to the switch alone.
Vdd vdd 0 {supply}
Vmid vmid 0 {supply/2}

* preset driver, high until 1 us
Vpreset_in preset_in 0 PWL(0 0 1000n 0 1000.02n {supply})
Ndrive_n preset preset_in 0 0 nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; driver
Ndrive_p preset preset_in vdd vdd pmos_slvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; driver
Cw_preset preset 0 {1f*wire_scale*cscale}

* charge pushed into vctrl while the switch is open
* Each 300 ns pulse moves the filter capacitance by the set step, to 0.55 V and then to 0.15 V.
.param charge_up={(0.55-supply/2)*2.839p*cscale/300n} charge_down={-0.4*2.839p*cscale/300n}
Icharge 0 vctrl PWL(0 0 1100n 0 1100.1n {charge_up} 1400n {charge_up} 1400.1n 0 2800n 0 2800.1n {charge_down} 3100n {charge_down} 3100.1n 0)

* filter
Xfilter vctrl preset vmid vdd 0 loop_filter
Cw_vctrl vctrl 0 {1f*wire_scale*cscale}
Cw_vmid vmid 0 {1f*wire_scale*cscale}

.ic v(vctrl)=0.6 v(xfilter.zero)=0.6
.options method=trap

.control
tran 20p 4400n uic

* settling while preset is high
let settle_error = abs(v(vctrl) - v(vmid))
meas tran preset_error find settle_error at=999n
meas tran settle_time when settle_error=1m fall=1

* drift over 1 us with the switch open
meas tran hold_high_start find v(vctrl) at=1600n
meas tran hold_high_end find v(vctrl) at=2600n
meas tran hold_low_start find v(vctrl) at=3300n
meas tran hold_low_end find v(vctrl) at=4300n
let drift_high = hold_high_end - hold_high_start
let drift_low = hold_low_end - hold_low_start
echo "drift_high = $&drift_high"
echo "drift_low = $&drift_low"
.endc
.end
