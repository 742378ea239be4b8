# Clock gate skewing the duty

The first sizing of the gate's AND (a NAND with two 6-fin NMOS in series and a 4-fin PMOS, then an inverter of 8 fins NMOS and 9 fins PMOS) made clk_out high for longer than the converter output that feeds it. With a 4.75 GHz sine through the converter, the shift was +0.23% of the period at typical, +0.30% at slow and +0.22% at fast.

A rising edge at clk_out goes through the NAND's series pull-down and the inverter's PMOS, and a falling edge through the NAND's PMOS and the inverter's NMOS. The two paths differed by about 0.5 ps, nearly the same at every corner, so a sizing change alone could remove it.

The output inverter's NMOS is now 9 fins. The gate bench prints the shift as gate_duty_shift_pct: -0.007% at typical, -0.013% at slow and -0.026% at fast in its runs of 2026-12-22. One fin more or less on any of the four devices moves the shift by about 0.3%, so the sizing sits on the fin grid and cannot be set finer.
