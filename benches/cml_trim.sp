* CML-to-CMOS converter trim sweep

* corner
.param vsup=0.7 rscale=1 cscale=1 wire_scale=1
.temp 25
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm

* stimulus
.param fin=4.75g amplitude=0.1 vcm=0.3 tcode=3n
.csparam vsupply={vsup}
.csparam frequency_in={fin}
.csparam code_time={tcode}

.include spice/junction.inc
.include spice/cml_to_cmos.sp

* Copy the kit cell into the build folder before the run:
* python3 benches/extract_kit_cell.py BUFx12f_ASAP7_75t_R build/kit/BUFx12f_ASAP7_75t_R.sp
.include build/kit/BUFx12f_ASAP7_75t_R.sp

.options method=trap

* supplies
Vdd_main vdd_main 0 {vsup}
Vdd_divider vdd_divider 0 {vsup}
Vdd_bench vdd_bench 0 {vsup}

* bias diode
Ibias vdd_bench vbn 10u
Nbias vbn vbn 0 0 nmos_slvt l=40n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Cw_vbn vbn 0 {1f*wire_scale*cscale}

* VCO stand-in, 1 kOhm a side
Vosc_p osc_p 0 sin({vcm} {amplitude} {fin})
Vosc_n osc_n 0 sin({vcm} {-amplitude} {fin})
Rosc_p osc_p outp 1k
Rosc_n osc_n outn 1k
Cw_outp outp 0 {1f*wire_scale*cscale}
Cw_outn outn 0 {1f*wire_scale*cscale}

* trim code, stepped 0 to 15 through two inverters a bit
.subckt logic_driver in out vdd
Nn1 mid in 0 0 nmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nn2 out mid 0 0 nmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Np2 out mid vdd vdd pmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
.ends logic_driver
Vbit0 bit0 0 pulse(0 {vsup} {tcode} 20p 20p {tcode-20p} {2*tcode})
Vbit1 bit1 0 pulse(0 {vsup} {2*tcode} 20p 20p {2*tcode-20p} {4*tcode})
Vbit2 bit2 0 pulse(0 {vsup} {4*tcode} 20p 20p {4*tcode-20p} {8*tcode})
Vbit3 bit3 0 pulse(0 {vsup} {8*tcode} 20p 20p {8*tcode-20p} {16*tcode})
Xbit0 bit0 trim0 vdd_bench logic_driver
Xbit1 bit1 trim1 vdd_bench logic_driver
Xbit2 bit2 trim2 vdd_bench logic_driver
Xbit3 bit3 trim3 vdd_bench logic_driver
Cw_trim0 trim0 0 {1f*wire_scale*cscale}
Cw_trim1 trim1 0 {1f*wire_scale*cscale}
Cw_trim2 trim2 0 {1f*wire_scale*cscale}
Cw_trim3 trim3 0 {1f*wire_scale*cscale}

* main converter into the kit buffer
Xmain outp outn trim0 trim1 trim2 trim3 vbn out outb vdd_main 0 cml_to_cmos
Cw_out out 0 {1f*wire_scale*cscale}
Cw_outb outb 0 {1f*wire_scale*cscale}
Xbuffer 0 vdd_bench out clk_buffered BUFx12f_ASAP7_75t_R
Cbuffer_load clk_buffered 0 {2f*cscale}

* divider copy into a prescaler clock input, trim tied to 8
Xdivider outp outn 0 0 0 vdd_divider vbn divider_clk divider_clkb vdd_divider 0 cml_to_cmos
Cw_divider_clk divider_clk 0 {1f*wire_scale*cscale}
Cw_divider_clkb divider_clkb 0 {1f*wire_scale*cscale}
Nprescaler_n prescaler_n divider_clk 0 0 nmos_slvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)}
Nprescaler_p prescaler_p divider_clk vdd_bench vdd_bench pmos_slvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)}
Rprescaler_n prescaler_n vdd_bench 20k
Rprescaler_p prescaler_p 0 20k

* known 30% duty for the measurement check
Vcheck check 0 pulse(0 {vsup} 0 10p 10p {0.3/fin-10p} {1/fin})
Rcheck check 0 1k

.control
let stop_time = 16*code_time
tran 1p $&stop_time
let end_ns = 1e9*time[length(time)-1]
let sim_complete = end_ns ge (1e9*stop_time - 0.001)
echo "sim_end_ns = $&end_ns"
echo "sim_complete = $&sim_complete"

* take the high-time share of each sample interval, crossings interpolated
let threshold = vsupply/2
let samples = length(time)
let t_start = time[0,samples-2]
let t_end = time[1,samples-1]
let interval = t_end - t_start
foreach node out outb divider_clk check
  let level = v($node) - threshold
  let before = level[0,samples-2]
  let after = level[1,samples-1]
  let high_before = before gt 0
  let high_after = after gt 0
  let same = high_before eq high_after
  let high_$node = same*high_before + (1-same)*((high_before*before + high_after*after)/(abs(after-before)+same))
end

* measure the last 9 periods of each code
let period = 1/frequency_in
let code = 0
let duty = vector(16)
while code < 16
  let window_end = (code+1)*code_time - 20p
  let window = (t_start ge (window_end - 9*period)) and (t_end le window_end)
  let share = mean(interval*window)
  let duty_now = 100*mean(high_out*interval*window)/share
  let duty[code] = duty_now
  echo "duty_code$&code = $&duty_now"
  if code = 8
    let duty_outb_code8 = 100*mean(high_outb*interval*window)/share
    let duty_divider = 100*mean(high_divider_clk*interval*window)/share
    let current_main = -1e6*mean(i(vdd_main)*interval*window)/share
    let current_divider = -1e6*mean(i(vdd_divider)*interval*window)/share
    let window_start = window_end - 9*period
  end
  let code = code + 1
end
echo "duty_outb_code8 = $&duty_outb_code8"
echo "duty_divider = $&duty_divider"

* check the swing at code 8
meas tran out_high max v(out) from=$&window_start to=$&window_end
meas tran out_low min v(out) from=$&window_start to=$&window_end
meas tran divider_high max v(divider_clk) from=$&window_start to=$&window_end
meas tran divider_low min v(divider_clk) from=$&window_start to=$&window_end
let out_swing = (out_high - out_low)/vsupply
let divider_swing = (divider_high - divider_low)/vsupply
echo "out_swing_fraction = $&out_swing"
echo "divider_swing_fraction = $&divider_swing"

* summarise the trim
let steps = duty[1,15] - duty[0,14]
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let range_low = duty[0] - duty[8]
let range_high = duty[15] - duty[8]
let monotonic = step_min gt 0
echo "trim_monotonic = $&monotonic"
echo "trim_step_min = $&step_min"
echo "trim_step_max = $&step_max"
echo "trim_range_low = $&range_low"
echo "trim_range_high = $&range_high"

* supply current at code 8
let power_uw = vsupply*(current_main + current_divider)
echo "supply_current_main_ua = $&current_main"
echo "supply_current_divider_ua = $&current_divider"
echo "power_two_converters_uw = $&power_uw"

* check the measurement on a known 30% duty
let window = (t_start ge 2n) and (t_end le 2n + 9*period)
let duty_check = 100*mean(high_check*interval*window)/mean(interval*window)
echo "duty_check = $&duty_check"
.endc

.end
