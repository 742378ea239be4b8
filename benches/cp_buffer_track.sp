* Dummy node tracking while the pump switches

* corner
.param supply=0.7 rscale=1 cscale=1 wire_scale=1 vstart=0.35
.temp 25
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include spice/junction.inc
.include spice/charge_pump.sp
.include spice/cp_buffer.sp
.include spice/loop_filter.sp

* supply and bias
Vdd vdd 0 {supply}
Iicp icp_ref 0 10u
Ivbn vdd vbn 10u
Nvbn vbn vbn 0 0 nmos_slvt l=40n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; bias diode
Vmid vmid 0 {supply/2}
Vpreset preset 0 0

* band code 7
Vband0 band0 0 {supply}
Vband1 band1 0 {supply}
Vband2 band2 0 {supply}
Vband3 band3 0 0

* up and dn pulses
* Each of the four switch signals has its own two-inverter chain, so the
* complements are aligned as a balanced PFD output would be.
* Widths: 40/40 ps from 10 ns, 50/25 ps from 26 ns, 25/50 ps from 42 ns.
Vup_in up_in 0 PWL(
+ 0 0 11000p 0 11010p {supply} 11050p {supply} 11060p 0 15000p 0 15010p {supply} 15050p {supply}
+ 15060p 0 19000p 0 19010p {supply} 19050p {supply} 19060p 0 23000p 0 23010p {supply} 23050p {supply}
+ 23060p 0 27000p 0 27010p {supply} 27060p {supply} 27070p 0 31000p 0 31010p {supply} 31060p {supply}
+ 31070p 0 35000p 0 35010p {supply} 35060p {supply} 35070p 0 39000p 0 39010p {supply} 39060p {supply}
+ 39070p 0 43000p 0 43010p {supply} 43035p {supply} 43045p 0 47000p 0 47010p {supply} 47035p {supply}
+ 47045p 0 51000p 0 51010p {supply} 51035p {supply} 51045p 0 55000p 0 55010p {supply} 55035p {supply}
+ 55045p 0 )
Ndrive_up_1_n up_mid up_in 0 0 nmos_slvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; driver
Ndrive_up_1_p up_mid up_in vdd vdd pmos_slvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} ; driver
Ndrive_up_2_n up up_mid 0 0 nmos_slvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; driver
Ndrive_up_2_p up up_mid vdd vdd pmos_slvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} ; driver
Vupb_in upb_in 0 PWL(
+ 0 {supply} 11000p {supply} 11010p 0 11050p 0 11060p {supply} 15000p {supply} 15010p 0 15050p 0
+ 15060p {supply} 19000p {supply} 19010p 0 19050p 0 19060p {supply} 23000p {supply} 23010p 0 23050p 0
+ 23060p {supply} 27000p {supply} 27010p 0 27060p 0 27070p {supply} 31000p {supply} 31010p 0 31060p 0
+ 31070p {supply} 35000p {supply} 35010p 0 35060p 0 35070p {supply} 39000p {supply} 39010p 0 39060p 0
+ 39070p {supply} 43000p {supply} 43010p 0 43035p 0 43045p {supply} 47000p {supply} 47010p 0 47035p 0
+ 47045p {supply} 51000p {supply} 51010p 0 51035p 0 51045p {supply} 55000p {supply} 55010p 0 55035p 0
+ 55045p {supply} )
Ndrive_upb_1_n upb_mid upb_in 0 0 nmos_slvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; driver
Ndrive_upb_1_p upb_mid upb_in vdd vdd pmos_slvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} ; driver
Ndrive_upb_2_n upb upb_mid 0 0 nmos_slvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; driver
Ndrive_upb_2_p upb upb_mid vdd vdd pmos_slvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} ; driver
Vdn_in dn_in 0 PWL(
+ 0 0 11000p 0 11010p {supply} 11050p {supply} 11060p 0 15000p 0 15010p {supply} 15050p {supply}
+ 15060p 0 19000p 0 19010p {supply} 19050p {supply} 19060p 0 23000p 0 23010p {supply} 23050p {supply}
+ 23060p 0 27000p 0 27010p {supply} 27035p {supply} 27045p 0 31000p 0 31010p {supply} 31035p {supply}
+ 31045p 0 35000p 0 35010p {supply} 35035p {supply} 35045p 0 39000p 0 39010p {supply} 39035p {supply}
+ 39045p 0 43000p 0 43010p {supply} 43060p {supply} 43070p 0 47000p 0 47010p {supply} 47060p {supply}
+ 47070p 0 51000p 0 51010p {supply} 51060p {supply} 51070p 0 55000p 0 55010p {supply} 55060p {supply}
+ 55070p 0 )
Ndrive_dn_1_n dn_mid dn_in 0 0 nmos_slvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; driver
Ndrive_dn_1_p dn_mid dn_in vdd vdd pmos_slvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} ; driver
Ndrive_dn_2_n dn dn_mid 0 0 nmos_slvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; driver
Ndrive_dn_2_p dn dn_mid vdd vdd pmos_slvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} ; driver
Vdnb_in dnb_in 0 PWL(
+ 0 {supply} 11000p {supply} 11010p 0 11050p 0 11060p {supply} 15000p {supply} 15010p 0 15050p 0
+ 15060p {supply} 19000p {supply} 19010p 0 19050p 0 19060p {supply} 23000p {supply} 23010p 0 23050p 0
+ 23060p {supply} 27000p {supply} 27010p 0 27035p 0 27045p {supply} 31000p {supply} 31010p 0 31035p 0
+ 31045p {supply} 35000p {supply} 35010p 0 35035p 0 35045p {supply} 39000p {supply} 39010p 0 39035p 0
+ 39045p {supply} 43000p {supply} 43010p 0 43060p 0 43070p {supply} 47000p {supply} 47010p 0 47060p 0
+ 47070p {supply} 51000p {supply} 51010p 0 51060p 0 51070p {supply} 55000p {supply} 55010p 0 55060p 0
+ 55070p {supply} )
Ndrive_dnb_1_n dnb_mid dnb_in 0 0 nmos_slvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; driver
Ndrive_dnb_1_p dnb_mid dnb_in vdd vdd pmos_slvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} ; driver
Ndrive_dnb_2_n dnb dnb_mid 0 0 nmos_slvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; driver
Ndrive_dnb_2_p dnb dnb_mid vdd vdd pmos_slvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} ; driver

* pump, buffer and filter
Xpump up upb dn dnb icp_ref band0 band1 band2 band3 vctrl dummy vdd 0 charge_pump
Xbuffer vctrl dummy vbn vdd 0 cp_buffer
Xfilter vctrl preset vmid vdd 0 loop_filter

* wires between blocks
Cw_up up 0 {1f*wire_scale*cscale}
Cw_upb upb 0 {1f*wire_scale*cscale}
Cw_dn dn 0 {1f*wire_scale*cscale}
Cw_dnb dnb 0 {1f*wire_scale*cscale}
Cw_vctrl vctrl 0 {1f*wire_scale*cscale}
Cw_dummy dummy 0 {1f*wire_scale*cscale}
Cw_icp_ref icp_ref 0 {1f*wire_scale*cscale}
Cw_vbn vbn 0 {1f*wire_scale*cscale}

.ic v(vctrl)={vstart} v(xfilter.zero)={vstart}
.options method=trap

.control
foreach level 15 35 55
  alterparam vstart = 0.$level
  reset
  tran 1p 58n
  let error = v(dummy) - v(vctrl)
  let size = abs(error)

  * peak error in each phase, mostly the vctrl ripple that dummy cannot follow within a pulse
  meas tran peak_lock_0$level max size from=10n to=26n
  meas tran peak_up_0$level max size from=26n to=42n
  meas tran peak_dn_0$level max size from=42n to=58n

  * error just before the last pulse of each phase
  meas tran settled_lock_0$level find error at=22.95n
  meas tran settled_up_0$level find error at=38.95n
  meas tran settled_dn_0$level find error at=54.95n

  * vctrl ripple over the last cycle of each phase
  meas tran ripple_top_lock_0$level max v(vctrl) from=22.9n to=26n
  meas tran ripple_bottom_lock_0$level min v(vctrl) from=22.9n to=26n
  meas tran ripple_top_up_0$level max v(vctrl) from=38.9n to=42n
  meas tran ripple_bottom_up_0$level min v(vctrl) from=38.9n to=42n

  * filter charge over each phase, as the voltage of C1 and C2 together
  let held = (2.74*v(xfilter.zero) + 0.098*v(vctrl))/2.838
  meas tran held_lock_start_0$level find held at=10n
  meas tran held_up_start_0$level find held at=26n
  meas tran held_dn_start_0$level find held at=42n
  meas tran held_end_0$level find held at=58n
  let step_lock = held_up_start_0$level - held_lock_start_0$level
  let step_up = held_dn_start_0$level - held_up_start_0$level
  let step_dn = held_end_0$level - held_dn_start_0$level
  let ripple_lock = ripple_top_lock_0$level - ripple_bottom_lock_0$level
  let ripple_up = ripple_top_up_0$level - ripple_bottom_up_0$level
  echo "held_step_lock_0$level = $&step_lock"
  echo "held_step_up_0$level = $&step_up"
  echo "held_step_dn_0$level = $&step_dn"
  echo "vctrl_ripple_lock_0$level = $&ripple_lock"
  echo "vctrl_ripple_up_0$level = $&ripple_up"
end
.endc
.end
