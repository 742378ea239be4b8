PFD reset pulse and dead zone

.param vsupply=0.7 rscale=1 cscale=1 wire_scale=1
.param tref=4n tedge=20p tstart=1n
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

* enable held high
Ven src_en 0 0
Xen src_en pfd_en vdd vss driver

* clock sources, inverted by the drivers
Vref src_ref 0 PULSE({vsupply} 0 {tstart} {tedge} {tedge} {tref/2} {tref})
Vlag100 src_lag100 0 PULSE({vsupply} 0 {tstart+100p} {tedge} {tedge} {tref/2} {tref})
Vlead100 src_lead100 0 PULSE({vsupply} 0 {tstart-100p} {tedge} {tedge} {tref/2} {tref})
Vlag5 src_lag5 0 PULSE({vsupply} 0 {tstart+5p} {tedge} {tedge} {tref/2} {tref})
Vlead5 src_lead5 0 PULSE({vsupply} 0 {tstart-5p} {tedge} {tedge} {tref/2} {tref})

* in phase
Xr0 src_ref ref0 vdd vss driver
Xf0 src_ref fb0 vdd vss driver
Cr0 ref0 vss {1f*wire_scale*cscale}
Cf0 fb0 vss {1f*wire_scale*cscale}
X0 ref0 fb0 pfd_en up0 upb0 dn0 dnb0 vdd_pfd vss pfd
Xload0 up0 upb0 dn0 dnb0 vtop vmid vbottom vdd vss load

* reference leads by 100 ps
Xr1 src_ref ref1 vdd vss driver
Xf1 src_lag100 fb1 vdd vss driver
Cr1 ref1 vss {1f*wire_scale*cscale}
Cf1 fb1 vss {1f*wire_scale*cscale}
X1 ref1 fb1 pfd_en up1 upb1 dn1 dnb1 vdd vss pfd
Xload1 up1 upb1 dn1 dnb1 vtop vmid vbottom vdd vss load

* reference lags by 100 ps
Xr2 src_ref ref2 vdd vss driver
Xf2 src_lead100 fb2 vdd vss driver
Cr2 ref2 vss {1f*wire_scale*cscale}
Cf2 fb2 vss {1f*wire_scale*cscale}
X2 ref2 fb2 pfd_en up2 upb2 dn2 dnb2 vdd vss pfd
Xload2 up2 upb2 dn2 dnb2 vtop vmid vbottom vdd vss load

* reference leads by 5 ps
Xr3 src_ref ref3 vdd vss driver
Xf3 src_lag5 fb3 vdd vss driver
Cr3 ref3 vss {1f*wire_scale*cscale}
Cf3 fb3 vss {1f*wire_scale*cscale}
X3 ref3 fb3 pfd_en up3 upb3 dn3 dnb3 vdd vss pfd
Xload3 up3 upb3 dn3 dnb3 vtop vmid vbottom vdd vss load

* reference lags by 5 ps
Xr4 src_ref ref4 vdd vss driver
Xf4 src_lead5 fb4 vdd vss driver
Cr4 ref4 vss {1f*wire_scale*cscale}
Cf4 fb4 vss {1f*wire_scale*cscale}
X4 ref4 fb4 pfd_en up4 upb4 dn4 dnb4 vdd vss pfd
Xload4 up4 upb4 dn4 dnb4 vtop vmid vbottom vdd vss load

.options method=trap
.control
tran 1p 11n
let failures = 0
let run_end = time[length(time)-1]
if run_end < 10.99n
  let failures = failures + 1
  echo run stopped early at $&run_end
end

* edges around the third reference cycle
* Each measure is preset to an impossible value, because a failed measure
* leaves the old value in place.
let vh = 0.5*v(vdd)[0]
let tw = 8.5n
let u0r = -1
let u0f = -1
let d0r = -1
let d0f = -1
meas tran u0r when v(up0)=vh rise=1 td=tw
meas tran u0f when v(up0)=vh fall=1 td=tw
meas tran d0r when v(dn0)=vh rise=1 td=tw
meas tran d0f when v(dn0)=vh fall=1 td=tw
let u1r = -1
let u1f = -1
let d1r = -1
let d1f = -1
meas tran u1r when v(up1)=vh rise=1 td=tw
meas tran u1f when v(up1)=vh fall=1 td=tw
meas tran d1r when v(dn1)=vh rise=1 td=tw
meas tran d1f when v(dn1)=vh fall=1 td=tw
let u2r = -1
let u2f = -1
let d2r = -1
let d2f = -1
meas tran u2r when v(up2)=vh rise=1 td=tw
meas tran u2f when v(up2)=vh fall=1 td=tw
meas tran d2r when v(dn2)=vh rise=1 td=tw
meas tran d2f when v(dn2)=vh fall=1 td=tw
let u3r = -1
let u3f = -1
let d3r = -1
let d3f = -1
meas tran u3r when v(up3)=vh rise=1 td=tw
meas tran u3f when v(up3)=vh fall=1 td=tw
meas tran d3r when v(dn3)=vh rise=1 td=tw
meas tran d3f when v(dn3)=vh fall=1 td=tw
let u4r = -1
let u4f = -1
let d4r = -1
let d4f = -1
meas tran u4r when v(up4)=vh rise=1 td=tw
meas tran u4f when v(up4)=vh fall=1 td=tw
meas tran d4r when v(dn4)=vh rise=1 td=tw
meas tran d4f when v(dn4)=vh fall=1 td=tw
let edges = vector(20)
let edges[0] = u0r
let edges[1] = u0f
let edges[2] = d0r
let edges[3] = d0f
let edges[4] = u1r
let edges[5] = u1f
let edges[6] = d1r
let edges[7] = d1f
let edges[8] = u2r
let edges[9] = u2f
let edges[10] = d2r
let edges[11] = d2f
let edges[12] = u3r
let edges[13] = u3f
let edges[14] = d3r
let edges[15] = d3f
let edges[16] = u4r
let edges[17] = u4f
let edges[18] = d4r
let edges[19] = d4f
if vecmin(edges) < 0
  let failures = failures + 1
  echo a measure failed
end

* overlap of up and dn in phase
let last_rise = u0r
if d0r > u0r
  let last_rise = d0r
end
let first_fall = u0f
if d0f < u0f
  let first_fall = d0f
end
let reset_pulse_ps = (first_fall - last_rise)*1e12
let up_width_ps = (u0f - u0r)*1e12
let dn_width_ps = (d0f - d0r)*1e12

* wide pulses at 100 ps phase error
let up_width_lead100_ps = (u1f - u1r)*1e12
let dn_width_lead100_ps = (d1f - d1r)*1e12
let up_width_lag100_ps = (u2f - u2r)*1e12
let dn_width_lag100_ps = (d2f - d2r)*1e12

* net pulse at 0 and 5 ps phase error
let net_zero_ps = up_width_ps - dn_width_ps
let net_lead5_ps = ((u3f - u3r) - (d3f - d3r))*1e12
let net_lag5_ps = ((u4f - u4r) - (d4f - d4r))*1e12

* overlap at 90 percent of the supply
let vf = 0.9*v(vdd)[0]
let u0r90 = -1
let u0f90 = -1
let d0r90 = -1
let d0f90 = -1
meas tran u0r90 when v(up0)=vf rise=1 td=tw
meas tran u0f90 when v(up0)=vf fall=1 td=tw
meas tran d0r90 when v(dn0)=vf rise=1 td=tw
meas tran d0f90 when v(dn0)=vf fall=1 td=tw
let full = vector(4)
let full[0] = u0r90
let full[1] = u0f90
let full[2] = d0r90
let full[3] = d0f90
if vecmin(full) < 0
  let failures = failures + 1
  echo a 90 percent measure failed
end
let last_rise90 = u0r90
if d0r90 > u0r90
  let last_rise90 = d0r90
end
let first_fall90 = u0f90
if d0f90 < u0f90
  let first_fall90 = d0f90
end
let reset_pulse_90_ps = (first_fall90 - last_rise90)*1e12

* depth of the complementary pulses
let upb_min_v = 10
let dnb_min_v = 10
meas tran upb_min_v min v(upb0) from=tw to=10.5n
meas tran dnb_min_v min v(dnb0) from=tw to=10.5n
if upb_min_v > 5
  let failures = failures + 1
  echo the upb depth measure failed
end
if dnb_min_v > 5
  let failures = failures + 1
  echo the dnb depth measure failed
end

* skew of the complementary outputs
let ub0f = -1
let ub0r = -1
let db0f = -1
let db0r = -1
meas tran ub0f when v(upb0)=vh fall=1 td=tw
meas tran ub0r when v(upb0)=vh rise=1 td=tw
meas tran db0f when v(dnb0)=vh fall=1 td=tw
meas tran db0r when v(dnb0)=vh rise=1 td=tw
let skew = vector(4)
let skew[0] = ub0f
let skew[1] = ub0r
let skew[2] = db0f
let skew[3] = db0r
if vecmin(skew) < 0
  let failures = failures + 1
  echo a skew measure failed
end
let up_skew_on_ps = (u0r - ub0f)*1e12
let up_skew_off_ps = (u0f - ub0r)*1e12
let dn_skew_on_ps = (d0r - db0f)*1e12
let dn_skew_off_ps = (d0f - db0r)*1e12

* clock to output delay
meas tran ref_rise when v(ref0)=vh rise=1 td=tw
let ref_to_up_ps = (u0r - ref_rise)*1e12

echo
echo reset_pulse_ps = $&reset_pulse_ps
echo up_width_ps = $&up_width_ps
echo dn_width_ps = $&dn_width_ps
echo up_width_lead100_ps = $&up_width_lead100_ps
echo dn_width_lead100_ps = $&dn_width_lead100_ps
echo up_width_lag100_ps = $&up_width_lag100_ps
echo dn_width_lag100_ps = $&dn_width_lag100_ps
echo reset_pulse_90_ps = $&reset_pulse_90_ps
echo upb_min_v = $&upb_min_v
echo dnb_min_v = $&dnb_min_v
echo up_skew_on_ps = $&up_skew_on_ps
echo up_skew_off_ps = $&up_skew_off_ps
echo dn_skew_on_ps = $&dn_skew_on_ps
echo dn_skew_off_ps = $&dn_skew_off_ps
echo net_zero_ps = $&net_zero_ps
echo net_lead5_ps = $&net_lead5_ps
echo net_lag5_ps = $&net_lag5_ps
echo ref_to_up_ps = $&ref_to_up_ps
echo failures = $&failures
.endc
.end
