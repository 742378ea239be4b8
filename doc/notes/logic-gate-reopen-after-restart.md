# Control logic: clock gate reopened for a nanosecond when the reference came back

In the logic bench's stop case with pclk divided from the reference, clk_en rose for about 1 ns when the reference started again, while vctrl was still at 3 mV after the stop. The gate opened on a clock far below its band.

The prescaler-domain watch cleared its stopped flag on the first reply after the restart. That reply came back through two reference flops and two pre_clk flops, a few nanoseconds before the reference domain had synchronised the same flag and closed its own gate enable. For that moment both terms of clk_en were high.

Each watch now keeps a closing flag that is set with stopped and is cleared only once the reference domain's gate enable, synchronised into the watch's domain, is low. The gate stays closed from the stop until the search and lock have run again, which the stop cases now check.
