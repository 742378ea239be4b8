# Control logic: clock gate held shut after a restart with the gate override set

With the gate override set in lock at N = 17, the reference was stopped for 1 µs and started again. The loop searched again and locked, yet clk_en stayed low 5 µs after the restart while STATUS.clk_en read 1. Clearing the override did not open the gate either.

Each watch held the gate closed after a stop until the reference domain's own gate enable, synchronised into the watch, had fallen. The override holds that enable high, so the hold never ended. STATUS.clk_en read the reference domain's enable, not the enable at the gate, so it could not show the hold.

A watch's stopped flag is now its hold on the gate, and it clears only on the reply to the first toggle sent after the stop. The first reply answers a toggle sent before the stop and is not enough, because it can arrive before the reference domain has seen the stop. By the second reply the reference domain has taken the stop in and closed its own gate enable, unless the override holds it open, so the gate does not open for a moment on the first reply, as described in the note on the clock gate reopened when the reference came back. STATUS.clk_en now reads the enable at the gate's pin through two pclk flops.

The logic bench's override_stop case failed four checks on the RTL of 52c1daf (gate still closed 5 µs after the restart, STATUS.clk_en 1 against 0 at the pin, gate still closed after the override was cleared) and passes at de4bdda (`python3 tb/run_logic.py`, model, typical typed-in parameters).
