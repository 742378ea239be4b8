* Behavioural VCO

* The phase node integrates the output frequency in cycles, so a 1 F
* capacitor fed with f amperes holds the cycle count in volts.
.subckt vco_standin outp outn vctrl band0 band1 band2 band3 ivco_ref enable vdd vss
+ f_mid=4.75e9 gain=2e9 v_mid=0.35 swing=0.1 common=0.3

* phase accumulator
Bfrequency vss phase I = {f_mid} + {gain}*(v(vctrl)-{v_mid})
Cphase phase vss 1
Rleak phase vss 1e12

* outputs with the oscillator's source resistance
Bp sourcep vss V = {common} + {swing}*sin(6.283185307*v(phase))
Bn sourcen vss V = {common} - {swing}*sin(6.283185307*v(phase))
Rp sourcep outp 1k
Rn sourcen outn 1k

* reference current drawn from the bias block
Rreference vdd ivco_ref 20k
.ends vco_standin
