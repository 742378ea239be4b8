Prescaler input frequency range

.param vsupply=0.70 rscale=1 cscale=1 wire_scale=1
.param fclk=5g
.temp 25
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include spice/junction.inc
.include spice/prescaler.sp
.include spice/program_counter.sp
.include spice/swallow_counter.sp

* supplies
Vdd vdd 0 {vsupply}
Vss vss 0 0

* clock through converter-like output inverters
Vpulse clk_source 0 PULSE(0 {vsupply} 0 15p 15p {0.5/fclk-15p} {1/fclk})
Nd1 clk_drive clk_source vdd vdd pmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nd2 clk_drive clk_source vss vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nd3 clk clk_drive vdd vdd pmos_slvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)}
Nd4 clk clk_drive vss vss nmos_slvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)}
Cw_drive clk_drive vss {0.15f*wire_scale*cscale}
Cw_clk clk vss {1f*wire_scale*cscale}

* modulus control through an inverter
Vmodulus mc_source 0 0
Nm1 mc mc_source vdd vdd pmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nm2 mc mc_source vss vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Cw_mc mc vss {1f*wire_scale*cscale}

* device under test
Xprescaler clk mc pre_clk vdd vss prescaler

* output load, both counters, wire and the logic input inverter
Cw_pre pre_clk vss {1f*wire_scale*cscale}
Xprogram_counter pre_clk load fb_clk vdd vss program_counter
Xswallow_counter pre_clk load vss vss counter_mc vdd vss swallow_counter
Cw_load load vss {1f*wire_scale*cscale}
Cw_fb fb_clk vss {1f*wire_scale*cscale}
Cw_counter_mc counter_mc vss {1f*wire_scale*cscale}
Nl1 pre_load pre_clk vdd vdd pmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nl2 pre_load pre_clk vss vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}

* Tighten chgtol: with the default, the 0.15 fF wire loads give no step
* control and the solver steps 10 ps or more through switching edges.
.options method=trap chgtol=1e-18

.control
set noaskquit
let vs = @vdd[dc]
let half = vs/2
let cycles = 48
let aborted = 0

* sweep each modulus upward from 3 GHz for fmax, then downward for fmin
foreach modulus 4 5
  if $modulus = 4
    alter vmodulus dc = $&vs
  else
    alter vmodulus dc = 0
  end
  let fmax = 0
  let fmin = 0
  foreach direction 1 2
    let failed = 0
    if $direction = 1
      set flist = ( 3 4 5 6 7 8 9 10 12 14 16 18 20 23 26 30 34 38 )
    else
      set flist = ( 2 1.5 1 0.7 0.5 0.3 0.2 )
    end
    foreach fghz $flist
      if failed = 0

        * set the clock; cap the step at a fraction of the period that is not
        * a whole number, so a quiet stretch never ends just short of an edge
        let per = floor(1e3/$fghz + 0.5)*1p
        let edge_time = 15p
        if per < 150p
          let edge_time = per/10
        end
        let width = per/2 - edge_time
        let tstop = cycles*per
        let tmax = per/77.7
        alter @vpulse[pulse] = [ 0 $&vs 0 $&edge_time $&edge_time $&width $&per ]
        tran 0.5p $&tstop 0 $&tmax uic

        * rerun a stopped run once with a step cap six times finer
        let good = 1
        let tend = time[length(time) - 1]
        if tend < tstop*0.999
          echo run stopped early at $&tend s, rerun with a finer step
          destroy
          let tmax = per/487.3
          tran 0.5p $&tstop 0 $&tmax uic
          let tend = time[length(time) - 1]
          if tend < tstop*0.999
            echo run stopped early again at $&tend s
            let aborted = aborted + 1
            let good = 0
          end
        end

        * pass when six successive pre_clk periods are each the modulus
        let edge = 3
        let last = 0
        while edge < 10
          let trise = -1
          meas tran trise when v(pre_clk)=$&half rise=$&edge
          if trise < 0
            let good = 0
          else
            if last > 0
              if abs((trise - last)/per - $modulus) > 0.25
                let good = 0
              end
            end
            let last = trise
          end
          let edge = edge + 1
        end

        if good = 1
          echo divide by $modulus at $fghz GHz: pass
          if $direction = 1
            let fmax = $fghz
            if fmin = 0
              let fmin = $fghz
            end
          else
            if fmax > 0
              let fmin = $fghz
            end
          end
        else
          echo divide by $modulus at $fghz GHz: fail
          let failed = 1
        end
        destroy
      end
    end
  end
  echo fmax_ghz_div$modulus = $&fmax
  echo fmin_ghz_div$modulus = $&fmin
end
echo aborted_runs = $&aborted
.endc

.end
