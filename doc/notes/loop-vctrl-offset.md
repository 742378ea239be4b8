# Loop: lock point below the free-run trim

In the loop bench's typical run (band 13, N = 19) the free run with the PFD held in reset trimmed vctrl to 0.3162 V for 4.75 GHz, but the closed loop settled at 0.3003 V. That is 16 mV lower, about 0.5 % of frequency.

The oscillator was still speeding up when the free run read it. A probe run of the whole top at typical, with band 13, vctrl held at 0.3161 V by the filter and the PFD in reset, gave these frequencies from the feedback clock:

| Window | Frequency |
|---|---|
| 10 to 20 ns | 4.745 GHz |
| 40 to 50 ns | 4.765 GHz |
| 80 to 90 ns | 4.775 GHz |

A 100 ns run of the oscillator with both converters at the same band and vctrl shows why. The swing at node1 falls from 400 mV to 305 mV in the first 10 ns and then grows again slowly, to 335 mV at 90 ns, with a time constant of about 25 ns. The frequency follows the swing, from 4.733 GHz at 10 ns to 4.768 GHz at 95 ns. The bias nodes, load_bias and the tail settle within 15 ns. The free run read the period between 15 and 24 ns, so it trimmed vctrl for an oscillator that was 0.5 % slower than it would be in lock. With the gain of band 13 near 1.7 GHz/V, that is 16 mV.

Pump activity does not move the oscillator through the shared bias. Averaged over 36 ns, ivco_ref, icp_ref, vbn, the bias block's sink_gate and the VCO tail were equal to 0.01 mV in the free run and in lock (0.3897 V on ivco_ref, 0.1697 V on the tail).

Note that a vctrl value read at one instant can mislead. In lock vctrl carries a ripple of 15 mV peak to peak at the reference frequency. In the probe run, 200 ns after a large phase error, the filter's zero node still drifted by 0.15 mV/ns while C1 settled through R (68 ns).

The loop bench no longer trims vctrl in a free run. It presets vctrl from the model bench's tuning curve, closes the loop 24 ns into the run and applies the 200 ps step for the comparison with the model 150 ns later, in lock, once the oscillator has settled. On that oscillator the model bench's tuning curve, read within the first 26 ns of each run, still sat about 0.5 % below the settled oscillator. In the loop run of 2026-12-22 at typical the preset from that curve was 0.3301 V, the free run read 4.767 GHz at 24 ns, and the loop settled at a mean vctrl of 0.3002 V, the same lock point as the probe run. With the later oscillator, whose bias has its own constant-gm core, the loop runs of the same day read the free run within 0.2 % of 4.75 GHz at all three corners and settled within 3 mV of the preset.
