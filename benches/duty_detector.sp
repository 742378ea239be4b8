* Duty detector threshold

* corner
.param vsup=0.7 rscale=1 cscale=1 wire_scale=1
.temp 25
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm

* stimulus
* The clock duty ramps from 49.7% to 51.3% and back in 150 ns each way, first with det_swap low, then high.
* Averaging the up and down crossings removes the lag of the averaging filters. The duty then holds at 42% and
* steps to 50.8% at 721 ns to time a decision, and det_en falls at 800 ns for the off current.
.param fin=4.75g duty_low=0.497 duty_high=0.513
.csparam vsupply={vsup}
.csparam frequency_in={fin}

.include spice/junction.inc
.include spice/duty_detector.sp

.options method=trap

* supplies
Vdd_detector vdd_detector 0 {vsup}
Vdd_bench vdd_bench 0 {vsup}

* bias diode
Ibias vdd_bench vbn 10u
Nbias vbn vbn 0 0 nmos_slvt l=40n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Cw_vbn vbn 0 {1f*wire_scale*cscale}

* clock with a programmed duty
* The triangle is compared with the level 1 - duty, and each phase goes through two inverters for real edges.
Vtriangle triangle 0 pulse(0 1 0 {0.5/fin-0.05p} {0.5/fin-0.05p} 0.1p {1/fin})
Vlevel level 0 pwl(0 {1-duty_low} 20n {1-duty_low} 170n {1-duty_high} 180n {1-duty_high} 330n {1-duty_low}
+ 340n {1-duty_low} 490n {1-duty_high} 500n {1-duty_high} 650n {1-duty_low} 660n {1-duty_low} 661n 0.58 720n 0.58 721n 0.492)
Bclk_raw clk_source 0 v={vsup}*(0.5+0.5*tanh(50*(v(triangle)-v(level))))
Bclkb_raw clkb_source 0 v={vsup}*(0.5-0.5*tanh(50*(v(triangle)-v(level))))
Rclk_source clk_source clk_raw 1k
Rclkb_source clkb_source clkb_raw 1k
.subckt logic_driver in out vdd
Nn1 mid in 0 0 nmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Np1 mid in vdd vdd pmos_lvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)}
Nn2 out mid 0 0 nmos_lvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)}
Np2 out mid vdd vdd pmos_lvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}
.ends logic_driver
Xclk clk_raw clk vdd_bench logic_driver
Xclkb clkb_raw clkb vdd_bench logic_driver
Cw_clk clk 0 {1f*wire_scale*cscale}
Cw_clkb clkb 0 {1f*wire_scale*cscale}

* enable and swap
Vswap swap_raw 0 pwl(0 0 335n 0 335.02n {vsup})
Venable enable_raw 0 pwl(0 {vsup} 800n {vsup} 800.02n 0)
Xswap swap_raw det_swap vdd_bench logic_driver
Xenable enable_raw det_en vdd_bench logic_driver
Cw_det_swap det_swap 0 {1f*wire_scale*cscale}
Cw_det_en det_en 0 {1f*wire_scale*cscale}

* detector into a logic input
Xdetector clk clkb det_en det_swap vbn duty_hi vdd_detector 0 duty_detector
Cw_duty_hi duty_hi 0 {1f*wire_scale*cscale}
Nlogic_n logic_in duty_hi 0 0 nmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nlogic_p logic_in duty_hi vdd_bench vdd_bench pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}

* start the averages near 49.7% duty
.ic v(xdetector.clk_filter)=0.341 v(xdetector.clk_average)=0.341 v(xdetector.clkb_filter)=0.352 v(xdetector.clkb_average)=0.352

.control
tran 1p 830n 0 2p
let end_ns = 1e9*time[length(time)-1]
let sim_complete = end_ns ge 829.999
echo "sim_end_ns = $&end_ns"
echo "sim_complete = $&sim_complete"

* find the crossings of duty_hi
let threshold = vsupply/2
meas tran flip_up_swap_low when v(duty_hi)=$&threshold rise=1 td=20n
meas tran flip_down_swap_low when v(duty_hi)=$&threshold fall=1 td=170n
meas tran flip_up_swap_high when v(duty_hi)=$&threshold rise=1 td=340n
meas tran flip_down_swap_high when v(duty_hi)=$&threshold fall=1 td=490n
meas tran settle_flip when v(duty_hi)=$&threshold rise=1 td=721n

* take the high-time share of each sample interval on clk and clkb
let samples = length(time)
let t_start = time[0,samples-2]
let t_end = time[1,samples-1]
let interval = t_end - t_start
foreach node clk clkb
  let level = v($node) - threshold
  let before = level[0,samples-2]
  let after = level[1,samples-1]
  let high_before = before gt 0
  let high_after = after gt 0
  let same = high_before eq high_after
  let high_$node = same*high_before + (1-same)*((high_before*before + high_after*after)/(abs(after-before)+same))
end

* measure the clk duty over the 20 periods before each crossing
let period = 1/frequency_in
let crossings = vector(4)
let crossings[0] = flip_up_swap_low
let crossings[1] = flip_down_swap_low
let crossings[2] = flip_up_swap_high
let crossings[3] = flip_down_swap_high
let flip_duty = vector(4)
let flip_complement = vector(4)
let index = 0
while index < 4
  let window = (t_start ge (crossings[index] - 20*period)) and (t_end le crossings[index])
  let share = mean(interval*window)
  let flip_duty[index] = 100*mean(high_clk*interval*window)/share
  let flip_complement[index] = 100*mean(high_clkb*interval*window)/share
  let index = index + 1
end

* report thresholds and offsets in percent duty
* The detector compares clk with clkb, so each threshold is taken on the differential duty (clk duty less clkb
* duty, halved, plus 50%), which removes the skew of the stimulus drivers.
let differential_duty = (flip_duty - flip_complement)/2 + 50
let flip_duty_swap_low = (differential_duty[0] + differential_duty[1])/2
let flip_duty_swap_high = (differential_duty[2] + differential_duty[3])/2
let builtin_offset = (flip_duty_swap_low + flip_duty_swap_high)/2 - 50
let systematic_offset = (flip_duty_swap_low - flip_duty_swap_high)/2
let filter_lag = (differential_duty[0] - differential_duty[1] + differential_duty[2] - differential_duty[3])/4
let complement_error = mean(flip_duty + flip_complement) - 100
echo "flip_duty_swap_low = $&flip_duty_swap_low"
echo "flip_duty_swap_high = $&flip_duty_swap_high"
echo "builtin_offset = $&builtin_offset"
echo "systematic_offset = $&systematic_offset"
echo "filter_lag = $&filter_lag"
echo "complement_error = $&complement_error"

* check the duty measurement on the 51.3% hold
let window = (t_start ge 170n) and (t_end le 170n + 40*period)
let share = mean(interval*window)
let duty_check = (100*mean(high_clk*interval*window)/share - 100*mean(high_clkb*interval*window)/share)/2 + 50
echo "duty_check = $&duty_check"

* check that the swap leaves the decision low at 49.7% duty
meas tran swap_glitch max v(duty_hi) from=345n to=420n
echo "duty_hi_after_swap_v = $&swap_glitch"

* time from a step of 42% to 50.8% duty to the decision
let settle_ns = 1e9*(settle_flip - 721n)
echo "settle_ns = $&settle_ns"

* supply current on and off
meas tran current_on avg i(vdd_detector) from=760n to=790n
meas tran current_off avg i(vdd_detector) from=810n to=830n
let current_on_ua = -1e6*current_on
let current_off_na = -1e9*current_off
echo "current_on_ua = $&current_on_ua"
echo "current_off_na = $&current_off_na"
.endc

.end
