# Oscillator benches: the kick at a band change can stop a running pair

With doubled wire loads (`make wires`, 2026-12-22, schematic) the drift bench stopped at the typical corner with "vmid frequencies must rise with the code". In its run of every band at vmid at 125 C and 0.735 V, band 1 read 3.608 GHz, above band 0 at 3.395 GHz and band 2 at 3.594 GHz. The slow and fast corners gave a figure.

The same deck, cut after band 3, and a run of band 1 alone were simulated outside the bench. Band 1 alone settles at 3.496 GHz, which lies between its neighbours. In the stepped run, the kick that the deck applies at each band change landed against the running oscillation and brought the differential swing from 112 mV down to 24 mV. The swing was still growing through band 1's counting window (58 mV in its first half, 87 mV in its second), and the period rose from 273 to 282 ps across the window because the pair runs faster at small swing. Band 2, after the next kick, settled within 1 ns as before. Whether a kick quenches the pair depends on the phase at which it lands, and the CI run at the specified wire loads gave a figure at every corner.

A reading now counts as settled only when the swing in the second half of its window lies within 10 % of the first half's. The drift bench and the oscillator's frequency scans run an unsettled step again alone before they use it. In the cut run that test separates band 1 (50 % growth) from bands 0, 2 and 3 (under 3 %).
