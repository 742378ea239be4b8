PFD enable and hold

.param vsupply=0.7 rscale=1 cscale=1 wire_scale=1
.param tref=4n tfb=3.534n tedge=20p trelease=60n
.temp 25
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include spice/junction.inc
.include spice/pfd.sp

* supplies
Vdd vdd 0 {vsupply}
Vpfd vdd_pfd 0 {vsupply}
Vss vss 0 0
Vtop vtop 0 {vsupply-0.1}
Vmid vmid 0 {vsupply/2}
Vbottom vbottom 0 0.1

* logic driver
.subckt driver in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nn out in vss vss nmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
.ends driver

* pump switch load
* Each switch device keeps 0.1 V from source to drain. With both ends on one
* node the fast-corner run crawls at femtosecond steps.
.subckt load up upb dn dnb vtop vmid vbottom vdd vss
Cup up vss {1f*wire_scale*cscale}
Cupb upb vss {1f*wire_scale*cscale}
Cdn dn vss {1f*wire_scale*cscale}
Cdnb dnb vss {1f*wire_scale*cscale}
Nup vmid up vtop vdd pmos_slvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)}
Nupb vmid upb vtop vdd pmos_slvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)}
Ndn vmid dn vbottom vss nmos_slvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)}
Ndnb vmid dnb vbottom vss nmos_slvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)}
.ends load

* reference at 250 MHz, feedback at 283 MHz
* The feedback starts so that it is high and the reference low at the release,
* so the two sides leave the hold in different states.
Vref src_ref 0 PULSE({vsupply} 0 1n {tedge} {tedge} {tref/2} {tref})
Vfb src_fb 0 PULSE({vsupply} 0 2.456n {tedge} {tedge} {tfb/2} {tfb})
Xref src_ref ref vdd vss driver
Xfb src_fb fb vdd vss driver
Cref ref vss {1f*wire_scale*cscale}
Cfb fb vss {1f*wire_scale*cscale}

* enable raised at half time
Ven src_en 0 PWL(0 {vsupply} {trelease} {vsupply} {trelease+tedge} 0)
Xen src_en pfd_en vdd vss driver
Cen pfd_en vss {1f*wire_scale*cscale}

* detector and pump load
X1 ref fb pfd_en up upb dn dnb vdd_pfd vss pfd
Xload up upb dn dnb vtop vmid vbottom vdd vss load

.options method=trap
.control
tran 1p 120n
let tstop = 120n
let failures = 0
let run_end = time[length(time)-1]
if run_end < 119.99n
  let failures = failures + 1
  echo run stopped early at $&run_end
end
let vh = 0.5*v(vdd)[0]

* release instant and first edges after it
* Each measure is preset to an impossible value, because a failed measure
* leaves the old value in place.
let t_release = -1
let ref_first = -1
let fb_first = -1
let up_first = -1
let dn_first = -1
meas tran t_release when v(pfd_en)=vh rise=1
meas tran ref_first when v(ref)=vh rise=1 td=t_release
meas tran fb_first when v(fb)=vh rise=1 td=t_release
meas tran up_first when v(up)=vh rise=1 td=t_release
meas tran dn_first when v(dn)=vh rise=1 td=t_release
let times = vector(5)
let times[0] = t_release
let times[1] = ref_first
let times[2] = fb_first
let times[3] = up_first
let times[4] = dn_first
if vecmin(times) < -0.5
  let failures = failures + 1
  echo an edge measure failed
end

* outputs while held
let up_max_disabled = -1
let dn_max_disabled = -1
let upb_min_disabled = -1
let dnb_min_disabled = -1
meas tran up_max_disabled max v(up) from=0 to=t_release
meas tran dn_max_disabled max v(dn) from=0 to=t_release
meas tran upb_min_disabled min v(upb) from=0 to=t_release
meas tran dnb_min_disabled min v(dnb) from=0 to=t_release

* outputs between release and the first edge
let up_max_release = -1
let dn_max_release = -1
meas tran up_max_release max v(up) from=t_release to=ref_first
meas tran dn_max_release max v(dn) from=t_release to=fb_first

* share of time each output is high once enabled
* The feedback runs faster, so dn must hold the larger share.
let up_high = v(up) gt vh
let dn_high = v(dn) gt vh
let up_time = -1
let dn_time = -1
meas tran up_time integ up_high from=t_release to=tstop
meas tran dn_time integ dn_high from=t_release to=tstop
let up_fraction_enabled = up_time/(tstop - t_release)
let dn_fraction_enabled = dn_time/(tstop - t_release)

* supply current
let i_disabled = 1
let i_enabled = 1
meas tran i_disabled avg i(Vpfd) from=2n to=t_release
meas tran i_enabled avg i(Vpfd) from=t_release to=tstop
let supply_disabled_ua = -i_disabled*1e6
let supply_enabled_ua = -i_enabled*1e6

let levels = vector(10)
let levels[0] = up_max_disabled
let levels[1] = dn_max_disabled
let levels[2] = upb_min_disabled
let levels[3] = dnb_min_disabled
let levels[4] = up_max_release
let levels[5] = dn_max_release
let levels[6] = up_time
let levels[7] = dn_time
let levels[8] = supply_disabled_ua
let levels[9] = supply_enabled_ua
if vecmin(levels) < -0.5
  let failures = failures + 1
  echo a level measure failed
end
let first_up_delay_ps = (up_first - ref_first)*1e12
let first_dn_delay_ps = (dn_first - fb_first)*1e12

echo
echo up_max_disabled = $&up_max_disabled
echo dn_max_disabled = $&dn_max_disabled
echo upb_min_disabled = $&upb_min_disabled
echo dnb_min_disabled = $&dnb_min_disabled
echo up_max_release = $&up_max_release
echo dn_max_release = $&dn_max_release
echo first_up_delay_ps = $&first_up_delay_ps
echo first_dn_delay_ps = $&first_dn_delay_ps
echo up_fraction_enabled = $&up_fraction_enabled
echo dn_fraction_enabled = $&dn_fraction_enabled
echo supply_disabled_ua = $&supply_disabled_ua
echo supply_enabled_ua = $&supply_enabled_ua
echo failures = $&failures
.endc
.end
