* Behavioural divider

* Divides by a fixed ratio; the swallow code is not read, so the ratio is a
* parameter of the instance.
.subckt divider_standin clk swallow0 swallow1 pre_clk fb_clk vdd vss ratio=19

* input threshold
Aclk [clk] [clock] threshold
.model threshold adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* prescaler and feedback counters
Aprescale clock prescaled prescaler
.model prescaler d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=1p fall_delay=1p)
Afeedback clock feedback counter
.model counter d_fdiv(div_factor={ratio} high_cycles={floor(ratio/2)} i_count=0 rise_delay=1p fall_delay=1p)

* outputs
Aout [prescaled feedback] [pre_clk fb_clk] level
.model level dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p)
.ends divider_standin
