# Loop: oscillator started from node1 crept through the free run

The loop deck started the oscillator with .ic on both node1s (0.5 and 0.4 V). With the cascoded gyrator cell the oscillator then took 3 to 4 ns to start, and its frequency crept by about 1% over the next 8 ns, while the deck took the feedback period from the free run to place the reference edge.

The loop deck now solves the true operating point, with the bias block's .nodeset values of the oscillator decks, and starts the pair with a current kick of 200 uA for 40 ps across outp and outn. Where KLU loses the operating point the deck runs again with the sparse solver. The free run is 16 ns, and the feedback period is taken over its last 11 ns.

In the loop bench runs of 2026-12-22 (transistors, band picked for N = 19) the free run read 4.7487 GHz at typical, 4.7531 GHz at slow and 4.7467 GHz at fast, within 0.07% of 4.75 GHz. The loop settled within 2 mV of the vctrl preset from the model bench's tuning curve at every corner.
