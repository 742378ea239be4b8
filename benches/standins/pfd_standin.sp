* Behavioural PFD

.subckt pfd_standin ref_in fb_clk pfd_en up upb dn dnb vdd vss reset_delay=30p

* input thresholds
Ain [ref_in fb_clk pfd_en] [reference feedback enable] threshold
.model threshold adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* three-state core
Aone one constant_high
.model constant_high d_pullup
Aup one reference null clear up_q up_qb flop
Adn one feedback null clear dn_q dn_qb flop
.model flop d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p)

* reset after both outputs rise, or while disabled
Aboth [up_q dn_q] both and_gate
.model and_gate d_and(rise_delay={reset_delay} fall_delay=5p)
Adisabled enable disabled inverter
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
Aclear [both disabled] clear or_gate
.model or_gate d_or(rise_delay=1p fall_delay=1p)

* outputs
Aout [up_q up_qb dn_q dn_qb] [up upb dn dnb] level
.model level dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.ends pfd_standin
