* Behavioural VCO

.subckt vco_standin outp outn vctrl band0 band1 band2 band3 ivco_ref enable vdd vss
+ f_low=4.35e9 f_high=5.15e9 swing=0.1 common=0.3

* controlled sine, linear in vctrl over the control range
Aoscillator vctrl sourcep oscillator
.model oscillator sine(cntl_array=[0.15 0.55] freq_array=[{f_low} {f_high}] out_low={common-swing} out_high={common+swing})
Bn sourcen vss V = {2*common} - v(sourcep)

* outputs with the oscillator's source resistance
Rp sourcep outp 1k
Rn sourcen outn 1k

* reference current drawn from the bias block
Rreference vdd ivco_ref 20k
.ends vco_standin
