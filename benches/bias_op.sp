* Bias generator operating point and start-up

.param vsupply=0.70 rscale=1 cscale=1 wire_scale=1
.temp 25
.options method=trap
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include spice/junction.inc
.include spice/bias.sp

* supplies
* The loads and the enable driver run from vload, so supply_ua counts the bias alone.
Vdd vdd 0 pwl(0 {vsupply} 1 {vsupply})
Vload vload 0 pwl(0 {vsupply} 1 {vsupply})

* enable driver
Venable_in enable_in 0 pwl(0 {vsupply} 1 {vsupply})
Nen1p enable_b enable_in vload vload pmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nen1n enable_b enable_in 0 0 nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nen2p enable enable_b vload vload pmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nen2n enable enable_b 0 0 nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}

* bias under test
X1 enable icp_ref ivco_ref vbn vmid vdd 0 bias

* pump and oscillator reference diodes
Vicp icp_load icp_ref 0
Ncp icp_load icp_load vload vload pmos_slvt l=40n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}
Vivco ivco_load ivco_ref 0
Nvco ivco_load ivco_load vload vload pmos_slvt l=40n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)}

* sinks mirrored from vbn
Vsink sink_load sink 0
Nsink_diode sink_load sink_load vload vload pmos_slvt l=40n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)}
Nsink sink vbn 0 0 nmos_slvt l=40n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}
Nsink_other vload vbn 0 0 nmos_slvt l=40n nfin=12 asej={junction_area(12)} adej={junction_area(12)} psej={junction_perimeter(12)} pdej={junction_perimeter(12)}

* vmid probe, zero except in the source resistance step
Iprobe vmid 0 dc 0

* port wires
Cw_enable enable 0 {1f*wire_scale*cscale}
Cw_icp_ref icp_ref 0 {1f*wire_scale*cscale}
Cw_ivco_ref ivco_ref 0 {1f*wire_scale*cscale}
Cw_vbn vbn 0 {1f*wire_scale*cscale}
Cw_vmid vmid 0 {1f*wire_scale*cscale}

.control
set failures = 0

* operating point
op
let icp_ua = i(vicp)*1e6
let ivco_ua = i(vivco)*1e6
let vbn_v = v(vbn)
let vbn_ua = @n.x1.n8[ids]*1e6
let sink_ua = i(vsink)*1e6
let vmid_v = v(vmid)
let supply_ua = -i(vdd)*1e6
echo "icp_ua = $&icp_ua"
echo "ivco_ua = $&ivco_ua"
echo "vbn_v = $&vbn_v"
echo "vbn_ua = $&vbn_ua"
echo "sink_ua = $&sink_ua"
echo "vmid_v = $&vmid_v"
echo "supply_ua = $&supply_ua"

* keep results across analyses as variables
let vs = v(vdd)
let vlow = vs*0.95
let vhigh = vs*1.05
let vhalf = vs/2
let icp_target = 0.9*i(vicp)
set vs_text = "$&vs"
set vlow_text = "$&vlow"
set vhigh_text = "$&vhigh"
set vhalf_text = "$&vhalf"
set icp_target_text = "$&icp_target"
set icp_text = "$&icp_ua"
set ivco_text = "$&ivco_ua"
set vbn_text = "$&vbn_ua"
set vmid_text = "$&vmid_v"

* vmid source resistance
alter Iprobe dc = 100n
op
let vmid_kohm = ($vmid_text - v(vmid))/100e-9/1e3
echo "vmid_kohm = $&vmid_kohm"
alter Iprobe dc = 0

* supply sensitivity, 5% either way
alter @vdd[pwl] = [ 0 $vlow_text 1 $vlow_text ]
alter @vload[pwl] = [ 0 $vlow_text 1 $vlow_text ]
alter @venable_in[pwl] = [ 0 $vlow_text 1 $vlow_text ]
op
let icp_low = i(vicp)*1e6
let ivco_low = i(vivco)*1e6
let vbn_low = @n.x1.n8[ids]*1e6
set icp_low_text = "$&icp_low"
set ivco_low_text = "$&ivco_low"
set vbn_low_text = "$&vbn_low"
alter @vdd[pwl] = [ 0 $vhigh_text 1 $vhigh_text ]
alter @vload[pwl] = [ 0 $vhigh_text 1 $vhigh_text ]
alter @venable_in[pwl] = [ 0 $vhigh_text 1 $vhigh_text ]
op
let icp_supply_sens = (i(vicp)*1e6 - $icp_low_text)/$icp_text/0.1
let ivco_supply_sens = (i(vivco)*1e6 - $ivco_low_text)/$ivco_text/0.1
let vbn_supply_sens = (@n.x1.n8[ids]*1e6 - $vbn_low_text)/$vbn_text/0.1
echo "icp_supply_sens = $&icp_supply_sens"
echo "ivco_supply_sens = $&ivco_supply_sens"
echo "vbn_supply_sens = $&vbn_supply_sens"
alter @vdd[pwl] = [ 0 $vs_text 1 $vs_text ]
alter @vload[pwl] = [ 0 $vs_text 1 $vs_text ]

* off currents with enable low
alter @venable_in[pwl] = [ 0 0 1 0 ]
op
let icp_off_na = i(vicp)*1e9
let ivco_off_na = i(vivco)*1e9
let vbn_off_na = @n.x1.n8[ids]*1e9
let supply_off_ua = -i(vdd)*1e6
echo "icp_off_na = $&icp_off_na"
echo "ivco_off_na = $&ivco_off_na"
echo "vbn_off_na = $&vbn_off_na"
echo "supply_off_ua = $&supply_off_ua"

* start-up from enable, edge at 10 ns
alter @venable_in[pwl] = [ 0 0 10n 0 10.02n $vs_text 1 $vs_text ]
tran 1p 110n
let t_enable = -1
let t_icp90 = -1
let icp_peak = -1
meas tran t_enable when v(enable)=$vhalf_text rise=1
meas tran t_icp90 when i(vicp)=$icp_target_text rise=1
meas tran icp_peak max i(vicp) from=10n to=110n
if t_enable < 0 or t_icp90 < 0 or icp_peak < 0
  echo "error: enable start-up measure failed"
  let failures = $failures + 1
  set failures = "$&failures"
end
let startup_ns = (t_icp90 - t_enable)*1e9
let icp_overshoot_pct = (icp_peak*1e6/$icp_text - 1)*100
echo "startup_ns = $&startup_ns"
echo "icp_overshoot_pct = $&icp_overshoot_pct"

* start-up with the supply, 10 ns ramp, enable high
alter @vdd[pwl] = [ 0 0 10n $vs_text 1 $vs_text ]
alter @vload[pwl] = [ 0 0 10n $vs_text 1 $vs_text ]
alter @venable_in[pwl] = [ 0 0 10n $vs_text 1 $vs_text ]
tran 1p 110n
let t_fast_ramp = -1
meas tran t_fast_ramp when i(vicp)=$icp_target_text rise=1
if t_fast_ramp < 0
  echo "error: fast ramp measure failed"
  let failures = $failures + 1
  set failures = "$&failures"
end
let ramp_fast_ns = (t_fast_ramp - 10n)*1e9
echo "ramp_fast_ns = $&ramp_fast_ns"

* start-up with the supply, 1 us ramp, enable high
alter @vdd[pwl] = [ 0 0 1u $vs_text 2 $vs_text ]
alter @vload[pwl] = [ 0 0 1u $vs_text 2 $vs_text ]
alter @venable_in[pwl] = [ 0 0 1u $vs_text 2 $vs_text ]
tran 10p 1.1u
let t_slow_ramp = -1
meas tran t_slow_ramp when i(vicp)=$icp_target_text rise=1
if t_slow_ramp < 0
  echo "error: slow ramp measure failed"
  let failures = $failures + 1
  set failures = "$&failures"
end
let ramp_slow_ns = (t_slow_ramp - 1u)*1e9
echo "ramp_slow_ns = $&ramp_slow_ns"

* mismatch, 15 mV/sqrt(nfin) threshold sigma on every bias device, 20 fixed seeds
alter @vdd[pwl] = [ 0 $vs_text 1 $vs_text ]
alter @vload[pwl] = [ 0 $vs_text 1 $vs_text ]
alter @venable_in[pwl] = [ 0 $vs_text 1 $vs_text ]
setseed 7
setplot const
let seeds = 20
let icp_seed = vector(seeds)
let ivco_seed = vector(seeds)
let vbn_seed = vector(seeds)
let seed = 0
while seed < seeds
  alter @n.x1.n1[delvtrand] = sgauss(0)*0.015/sqrt(16)
  alter @n.x1.n2[delvtrand] = sgauss(0)*0.015/sqrt(16)
  alter @n.x1.n3[delvtrand] = sgauss(0)*0.015/sqrt(16)
  alter @n.x1.n4[delvtrand] = sgauss(0)*0.015/sqrt(16)
  alter @n.x1.n5[delvtrand] = sgauss(0)*0.015/sqrt(2)
  alter @n.x1.n6[delvtrand] = sgauss(0)*0.015/sqrt(1)
  alter @n.x1.n7[delvtrand] = sgauss(0)*0.015/sqrt(4)
  alter @n.x1.n8[delvtrand] = sgauss(0)*0.015/sqrt(2)
  alter @n.x1.n9[delvtrand] = sgauss(0)*0.015/sqrt(2)
  alter @n.x1.n10[delvtrand] = sgauss(0)*0.015/sqrt(4)
  op
  let icp_seed[seed] = i(vicp)*1e6
  let ivco_seed[seed] = i(vivco)*1e6
  let vbn_seed[seed] = @n.x1.n8[ids]*1e6
  let seed = seed + 1
end
let icp_mismatch_pct = sqrt(mean((icp_seed - mean(icp_seed))^2))/mean(icp_seed)*100
let ivco_mismatch_pct = sqrt(mean((ivco_seed - mean(ivco_seed))^2))/mean(ivco_seed)*100
let vbn_mismatch_pct = sqrt(mean((vbn_seed - mean(vbn_seed))^2))/mean(vbn_seed)*100
echo "icp_mismatch_pct = $&icp_mismatch_pct"
echo "ivco_mismatch_pct = $&ivco_mismatch_pct"
echo "vbn_mismatch_pct = $&vbn_mismatch_pct"

echo "failures = $failures"
.endc

.end
