# Detector random offset before swapping

The first comparator used 16-fin input devices and an 8-fin PMOS mirror. Eight fixed-seed mismatch runs (15 mV/sqrt(nfin), typical, input duty ramped slowly with det_swap low and high) gave a random offset of 0.43% of duty (sigma), and one seed reached 1.0%.

The input pair and the mirror contributed about equally. Both run in weak inversion at 10 uA, where more fins lower the current mismatch directly. Although the swap cancels the offset when the two decisions are combined, any duty inside plus or minus the offset gets two different answers, which the trim logic then has to resolve.

Each input device is now two 24-fin halves, the mirror is 24 fins and the second stage runs at 5 uA from a 24-fin PMOS. A one-device-at-a-time sensitivity run put the sigma at 0.34%, and eight new seeds give 0.21% with a largest offset of 0.37%. The built-in offset was unchanged by mismatch in every seed, because it sits ahead of the swap.

The swap was then dropped. Between the two switching points the decisions disagree, and a search that averages them still truncates, so the detector now stores its offset in an auto-zero phase instead (see "Offset left after auto-zero").
