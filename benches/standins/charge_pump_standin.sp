* Behavioural charge pump

.subckt charge_pump_standin up upb dn dnb icp_ref band0 band1 band2 band3 vctrl dummy vdd vss current=30u

* switched sources, smooth around half supply
Bpump vss vctrl I = {current}*(0.5+0.5*tanh((v(up)-v(vdd)/2)/0.02)) - {current}*(0.5+0.5*tanh((v(dn)-v(vdd)/2)/0.02))

* reference current drawn from the bias block
Rreference vdd icp_ref 40k
Rdummy dummy vctrl 1k
.ends charge_pump_standin
