# Charge pump: UP/DN mismatch above its 3% budget

The plan gives the pump's mirrors a budget of 3% sigma on the UP/DN current ratio. With 8 seeds of 15 mV/sqrt(nfin) threshold offsets on every transistor of the bias, pump, buffer and filter, the pump bench's match runs (both switches held on, vctrl held at 0.15, 0.35 and 0.55 V) gave a sigma of 6.1% at typical, 7.9% at slow and 6.4% at fast, and a worst I_strong/I_weak of 1.15 (schematic, 2026-12-22).

The replica loop forces the replica UP source to match the replica DN sink at the replica node, so what is left is the mismatch between each main device and its replica copy, and the amplifier's offset. Mismatch on one group of devices at a time, at typical, gave the share of each:

| Devices with offsets | Sigma at 0.15 V | 0.35 V | 0.55 V |
|---|---|---|---|
| DN sink and its replica (2 x 32 fins, l = 40 nm, stacked) | 3.0% | 3.5% | 3.5% |
| UP source and its replica (2 x 32 fins, stacked) | 2.2% | 2.1% | 1.6% |
| replica amplifier | 2.5% | 0.4% | 2.4% |
| reference, band legs and sink diode | 1.4% | 0.2% | 1.0% |
| switches, buffer, bias | under 0.1% | under 0.1% | under 0.1% |

Each term would have to halve to meet 3%, which takes four times the fins in the sinks, the sources and the amplifier's input pairs. The mirrors were kept as they are. The static phase error is the product of the ratio error and the reset pulse, and the reset pulse is 39 ps at slow rather than the 50 ps of the budget. The pump bench gives a static phase error of at most 6.4 ps over the 8 seeds and three lock points at slow, against the specification's 20 ps. A ratio three sigma out (1.24 at slow) would give about 9 ps.

The pump now runs at about half the current of those runs (32 uA at code 0 instead of 55 to 81 uA) with the same mirror devices, so each runs at a lower overdrive and its threshold offset weighs more. The pump bench of 2026-12-22 (schematic) gives a sigma of 9.0% at typical, 7.4% at slow and 10.5% at fast. The worst I_strong/I_weak is 1.19 at fast, and the static phase error is at most 9.0 ps (slow), both within their limits.
