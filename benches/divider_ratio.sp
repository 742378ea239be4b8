Divider ratio at 4.75 GHz

.param vsupply=0.70 rscale=1 cscale=1 wire_scale=1
.param fclk=4.75g
.param start_q1=0 start_q2=0 start_q3=0 start_a=0 start_b=0 start_first=0 start_second=0
.temp 25
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include spice/junction.inc
.include spice/prescaler.sp
.include spice/swallow_counter.sp
.include spice/program_counter.sp
.include spice/divider.sp

* supplies, divider on its own source
Vdd vdd 0 {vsupply}
Vdivider vdd_divider 0 {vsupply}
Vss vss 0 0

* clock through converter-like output inverters
Vpulse clk_source 0 PULSE(0 {vsupply} 0 15p 15p {0.5/fclk-15p} {1/fclk})
Nd1 clk_drive clk_source vdd vdd pmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nd2 clk_drive clk_source vss vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nd3 clk clk_drive vdd vdd pmos_slvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)}
Nd4 clk clk_drive vss vss nmos_slvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)}
Cw_drive clk_drive vss {0.15f*wire_scale*cscale}
Cw_clk clk vss {1f*wire_scale*cscale}

* swallow code through inverters
Vswallow0 swallow0_source 0 0
Vswallow1 swallow1_source 0 0
Ns1 swallow0 swallow0_source vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Ns2 swallow0 swallow0_source vss vss nmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Ns3 swallow1 swallow1_source vdd vdd pmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Ns4 swallow1 swallow1_source vss vss nmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Cw_swallow0 swallow0 vss {1f*wire_scale*cscale}
Cw_swallow1 swallow1 vss {1f*wire_scale*cscale}

* device under test
Xdivider clk swallow0 swallow1 pre_clk fb_clk vdd_divider vss divider

* prescaler output load, wire and one small inverter
Cw_pre pre_clk vss {1f*wire_scale*cscale}
Np1 pre_load pre_clk vdd vdd pmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Np2 pre_load pre_clk vss vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}

* feedback clock load, wire and the PFD input inverter
Cw_fb fb_clk vss {1f*wire_scale*cscale}
Nf1 fb_load fb_clk vdd vdd pmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nf2 fb_load fb_clk vss vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}

* power-up state of every flip-flop output, used by the start-up runs
.ic v(xdivider.xprescaler.q1_bar)={start_q1*vsupply} v(xdivider.xprescaler.q2)={start_q2*vsupply}
.ic v(xdivider.xprescaler.q3_bar)={start_q3*vsupply}
.ic v(xdivider.xprogram_counter.a)={start_a*vsupply} v(xdivider.xprogram_counter.b_bar)={start_b*vsupply}
.ic v(xdivider.xswallow_counter.first_bar)={start_first*vsupply} v(xdivider.xswallow_counter.second)={start_second*vsupply}

* Tighten chgtol: with the default, the 0.15 fF wire loads give no step
* control and the solver steps 10 ps or more through switching edges.
.options method=trap chgtol=1e-18

.control
set noaskquit
let vs = @vdd[dc]
let half = vs/2
let per = 1/4.75e9
let tstop = 26n
let tmax = per/191.3
let worst_setup = 1
let worst_hold = 1
let fb_delay_min = 1
let fb_delay_max = 0
let race_min = 1
let fb_glitch = 1
let startup_max = 0
let idd_ua = 0
let aborted = 0

* run each swallow code from the all-low power-up state
foreach code 0 1 2 3
  echo running swallow code $code
  let target = 16 + $code
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2)
  let level0 = vs*(1 - bit0)
  let level1 = vs*(1 - bit1)
  alter vswallow0 dc = $&level0
  alter vswallow1 dc = $&level1
  tran 0.5p $&tstop 0 $&tmax uic
  let tend = time[length(time) - 1]
  if tend < tstop*0.999
    echo run stopped early at $&tend s
    let aborted = aborted + 1
  end

  * count input cycles between fb_clk rising edges, after two start-up cycles
  let worst = target
  let edge = 3
  let last = 0
  while edge < 8
    let tfb = -1
    meas tran tfb when v(fb_clk)=$&half rise=$&edge
    if tfb < 0
      let worst = 0
    else
      if last > 0
        let count = (tfb - last)/per
        if abs(count - target) > abs(worst - target)
          let worst = count
        end
      end
      let last = tfb

      * delay from the clock edge that starts the prescaler cycle to fb_clk
      let tpre = -1
      meas tran tpre when v(pre_clk)=$&half rise=last to=$&tfb
      let tlow = tpre - per
      let tclk = -1
      meas tran tclk when v(clk)=$&half rise=last from=$&tlow to=$&tpre
      let delay = tfb - tclk
      if delay < fb_delay_min
        let fb_delay_min = delay
      end
      if delay > fb_delay_max
        let fb_delay_max = delay
      end
    end
    let edge = edge + 1
  end
  let ratio = floor(worst*1000 + 0.5)/1000
  echo ratio_s$code = $&ratio

  * time mc against the clock edges that sample it, the edges where q2 falls
  if $code > 0
    let crossing = 5
    while crossing < 11
      let tmc = -1
      meas tran tmc when v(xdivider.mc)=$&half cross=$&crossing
      let tnext = -1
      meas tran tnext when v(xdivider.xprescaler.q2)=$&half fall=1 from=$&tmc
      let tprev = -1
      meas tran tprev when v(xdivider.xprescaler.q2)=$&half fall=last to=$&tmc
      let tlow = tnext - per
      let tsample = -1
      meas tran tsample when v(clk)=$&half rise=last from=$&tlow to=$&tnext
      let tlow = tprev - per
      let tsample_prev = -1
      meas tran tsample_prev when v(clk)=$&half rise=last from=$&tlow to=$&tprev
      if tmc < 0 | tsample < 0 | tsample_prev < 0
        let worst_setup = 0
        let worst_hold = 0
      else
        if tsample - tmc < worst_setup
          let worst_setup = tsample - tmc
        end
        if tmc - tsample_prev < worst_hold
          let worst_hold = tmc - tsample_prev
        end
      end
      let crossing = crossing + 1
    end
  end

  if $code = 3

    * time each counter stage whose first node falls just after a clock
    * edge against the precharged node whose discharge that would stop
    foreach stage 1 2 3
      if $stage = 1
        set first_node = xdivider.xprogram_counter.latch_b
        set charge_node = xdivider.xprogram_counter.precharge_b
      end
      if $stage = 2
        set first_node = xdivider.xprogram_counter.latch_a
        set charge_node = xdivider.xprogram_counter.precharge_a
      end
      if $stage = 3
        set first_node = xdivider.xswallow_counter.latch_2
        set charge_node = xdivider.xswallow_counter.precharge_2
      end
      let tcut = -1
      meas tran tcut when v($first_node)=$&half fall=3
      let tlow = tcut - per
      let tedge = -1
      meas tran tedge when v(pre_clk)=$&half rise=last from=$&tlow to=$&tcut
      let teval = -1
      meas tran teval when v($charge_node)=$&half fall=1 from=$&tedge
      let race = tcut - teval
      if tcut < 0 | tedge < 0 | teval < 0
        let race = 0
      end
      if race < race_min
        let race_min = race
      end
    end

    * largest excursion of fb_clk from its rail between its edges
    let tfall = -1
    meas tran tfall when v(fb_clk)=$&half fall=3
    let trise = -1
    meas tran trise when v(fb_clk)=$&half rise=1 from=$&tfall
    let tnext = -1
    meas tran tnext when v(fb_clk)=$&half fall=1 from=$&trise
    let tfrom = tfall + 40p
    let tto = trise - 40p
    let fb_top_low = 1
    meas tran fb_top_low max v(fb_clk) from=$&tfrom to=$&tto
    let tfrom = trise + 40p
    let tto = tnext - 40p
    let fb_bottom_high = 0
    meas tran fb_bottom_high min v(fb_clk) from=$&tfrom to=$&tto
    let fb_glitch = fb_top_low
    if vs - fb_bottom_high > fb_glitch
      let fb_glitch = vs - fb_bottom_high
    end
    if tfall < 0 | trise < 0 | tnext < 0
      let fb_glitch = 1
    end

    * divider supply current over the last division cycles
    let idd = 0
    meas tran idd avg i(vdivider) from=10n to=$&tstop
    let idd_ua = -idd*1e6
  end
  destroy
end

* start from eight power-up states that cover every prescaler and program
* counter state, with S = 3
compose pattern_q1 values 0 1 1 0 1 0 1 0
compose pattern_q2 values 0 1 0 1 1 0 0 1
compose pattern_q3 values 0 1 1 0 0 1 0 1
compose pattern_a values 0 1 0 1 0 1 1 0
compose pattern_b values 0 1 1 0 1 0 1 0
compose pattern_first values 0 1 0 1 1 0 0 1
compose pattern_second values 0 1 1 0 0 1 0 1
let state = 0
while state < 8
  let bit = pattern_q1[state]
  alterparam start_q1 = $&bit
  let bit = pattern_q2[state]
  alterparam start_q2 = $&bit
  let bit = pattern_q3[state]
  alterparam start_q3 = $&bit
  let bit = pattern_a[state]
  alterparam start_a = $&bit
  let bit = pattern_b[state]
  alterparam start_b = $&bit
  let bit = pattern_first[state]
  alterparam start_first = $&bit
  let bit = pattern_second[state]
  alterparam start_second = $&bit
  reset
  echo running start-up state $&state
  alter vswallow0 dc = 0
  alter vswallow1 dc = 0
  tran 0.5p 22n 0 $&tmax uic
  let tend = time[length(time) - 1]
  if tend < 22n*0.999
    echo run stopped early at $&tend s
    let aborted = aborted + 1
  end

  * find the fb_clk edge after which every division cycle is 19 long
  let settled = 0
  let edge = 1
  let last = 0
  while edge < 6
    let tstart = -1
    meas tran tstart when v(fb_clk)=$&half rise=$&edge
    if tstart < 0
      let settled = 1
    else
      if last = 0
        let settled = tstart
      else
        if abs((tstart - last)/per - 19) > 0.1
          let settled = tstart
        end
      end
      let last = tstart
    end
    let edge = edge + 1
  end
  let cycles = settled/(19*per)
  if cycles > startup_max
    let startup_max = cycles
  end
  destroy
  let state = state + 1
end

* report
let startup_cycles = startup_max
let mc_setup_ps = worst_setup*1e12
let mc_hold_ps = worst_hold*1e12
let fb_delay_ps = fb_delay_min*1e12
let fb_delay_spread_ps = (fb_delay_max - fb_delay_min)*1e12
let counter_race_ps = race_min*1e12
let fb_glitch_mv = fb_glitch*1e3
let aborted_runs = aborted
echo startup_cycles = $&startup_cycles
echo mc_setup_ps = $&mc_setup_ps
echo mc_hold_ps = $&mc_hold_ps
echo fb_delay_ps = $&fb_delay_ps
echo fb_delay_spread_ps = $&fb_delay_spread_ps
echo counter_race_ps = $&counter_race_ps
echo fb_glitch_mv = $&fb_glitch_mv
echo idd_ua = $&idd_ua
echo aborted_runs = $&aborted_runs
.endc

.end
