* Charge pump UP and DN match

* corner
.param supply=0.7 rscale=1 cscale=1 wire_scale=1
.temp 25
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include spice/junction.inc
.include spice/charge_pump.sp
.include spice/cp_buffer.sp

* supplies and bias
Vdd vdd 0 {supply}
Vdd_pump vdd_pump 0 {supply}
Vdd_buffer vdd_buffer 0 {supply}
Iicp icp_ref 0 10u
Ivbn vdd vbn 10u
Nvbn vbn vbn 0 0 nmos_slvt l=40n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; bias diode

* band code 7
Vband0 band0 0 {supply}
Vband1 band1 0 {supply}
Vband2 band2 0 {supply}
Vband3 band3 0 0

* up and dn drivers, held on
Vup_in up_in 0 {supply}
Ninv_up_n upb up_in 0 0 nmos_slvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; driver
Ninv_up_p upb up_in vdd vdd pmos_slvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} ; driver
Ninv_upb_n up upb 0 0 nmos_slvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; driver
Ninv_upb_p up upb vdd vdd pmos_slvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} ; driver
Vdn_in dn_in 0 {supply}
Ninv_dn_n dnb dn_in 0 0 nmos_slvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; driver
Ninv_dn_p dnb dn_in vdd vdd pmos_slvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} ; driver
Ninv_dnb_n dn dnb 0 0 nmos_slvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; driver
Ninv_dnb_p dn dnb vdd vdd pmos_slvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} ; driver

* pump and buffer, vctrl forced
Xpump up upb dn dnb icp_ref band0 band1 band2 band3 vctrl dummy vdd_pump 0 charge_pump
Xbuffer vctrl dummy vbn vdd_buffer 0 cp_buffer
Vctrl vctrl 0 0.35

* wires between blocks
Cw_dummy dummy 0 {1f*wire_scale*cscale}
Cw_icp_ref icp_ref 0 {1f*wire_scale*cscale}

.control

* UP and DN currents with both switches on
foreach level 15 35 55
  alter vctrl dc = 0.$level
  op
  let iup = -@n.xpump.nup_top[ids]
  let idn = @n.xpump.ndn_top[ids]
  let updn = iup/idn
  let ratio = updn
  if ratio < 1
    let ratio = 1/ratio
  end
  let offset = v(xpump.replica) - v(vctrl)
  let track = v(dummy) - v(vctrl)
  let pump_current = -i(vdd_pump)
  let buffer_current = -i(vdd_buffer)
  echo "iup_0$level = $&iup"
  echo "idn_0$level = $&idn"
  echo "updn_0$level = $&updn"
  echo "ratio_0$level = $&ratio"
  echo "pgate_0$level = $&v(xpump.pgate)"
  echo "replica_offset_0$level = $&offset"
  echo "dummy_offset_0$level = $&track"
  echo "icp_ref_0$level = $&v(icp_ref)"
  echo "pump_current_0$level = $&pump_current"
  echo "buffer_current_0$level = $&buffer_current"
end

* pump current at the end codes, vctrl 0.35 V
alter vctrl dc = 0.35
alter vband0 dc = 0
alter vband1 dc = 0
alter vband2 dc = 0
op
let icp = -@n.xpump.nup_top[ids]
echo "icp_code0 = $&icp"
alter vband0 dc = $&v(vdd)
alter vband1 dc = $&v(vdd)
alter vband2 dc = $&v(vdd)
alter vband3 dc = $&v(vdd)
op
let icp = -@n.xpump.nup_top[ids]
echo "icp_code15 = $&icp"
alter vband3 dc = 0

* vctrl leakage with both switches off
alter vup_in dc = 0
alter vdn_in dc = 0
foreach level 15 35 55
  alter vctrl dc = 0.$level
  op
  let leak = -i(vctrl)
  echo "leak_0$level = $&leak"
end
.endc
.end
