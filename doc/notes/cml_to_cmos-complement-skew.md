# outb not complementary to out

In the first sweep the duties of out and outb, both taken at half the supply, added up to 102%. The duty detector compares the averages of the two, so it would have centred out near 51% instead of 50%.

outb was made by a 1-fin NMOS and 2-fin PMOS inverter from out. Its threshold sat well above half the supply, and the edges of out, loaded by the BUFx12f input, are slow enough (about 20 ps) that the threshold error became skew.

The inverter is now 3 fins NMOS and 4 fins PMOS, whose threshold is within 2 mV of half the supply at typical and tracks it at the corners. The sum is now 100.2% to 100.7% over the five corners (benches/cml_trim.sp, duty_outb_code8 plus duty_code8), which moves the trimmed duty by a third of a percent at most.
