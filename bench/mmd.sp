* MMD ratio, start-up, power and speed
*cells: div23_tspc mmd
.options method=trap

* case settings, changed per run by alterparam
.param code0=0 code1=0 code2=0 mask0=0 mask1=0 mask2=0
.param clock_period=833.3p clock_start=0 launch_delay=0.8n

* supplies
vsupply vdd 0 {vdd}
vdivider vdd_mmd 0 {vdd}

* clock with 40 ps edges behind a kit inverter pair
* clock_start = 1 holds fin high through the operating point, so the first edge falls.
vclock clock_source 0 pulse({clock_start*vdd} {(1-clock_start)*vdd} 0 40p 40p {clock_period/2-40p} {clock_period})
xdrive1_n clock_mid clock_source 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive1_p clock_mid clock_source vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrive2_n fin clock_mid 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xdrive2_p fin clock_mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* wire estimate, 120 um of met2 to the divider and counter
cwire_fin fin 0 12f

* modulator stand-in
* Each p bit is its static level, toggled at every fout edge where its mask bit is set.
* The launch delay stands for the modulator's clock-to-output time and is altered per case.
vstatic0 static0 0 dc {code0*vdd}
vstatic1 static1 0 dc {code1*vdd}
vstatic2 static2 0 dc {code2*vdd}
vmask0 mask0 0 dc {mask0*vdd}
vmask1 mask1 0 dc {mask1*vdd}
vmask2 mask2 0 dc {mask2*vdd}
alevels [static0 static1 static2 mask0 mask1 mask2] [s0 s1 s2 k0 k1 k2] bridge_in
asample [fout] [fout_digital] bridge_in
alaunch toggle_bar fout_digital NULL NULL toggle toggle_bar launch
aand0 [toggle k0] t0 gate_and
aand1 [toggle k1] t1 gate_and
aand2 [toggle k2] t2 gate_and
axnor0 [s0 t0] b0 gate_xnor
axnor1 [s1 t1] b1 gate_xnor
axnor2 [s2 t2] b2 gate_xnor
aout [b0 b1 b2] [p0_bar p1_bar p2_bar] bridge_out
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
.model launch d_dff(clk_delay={launch_delay} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model gate_and d_and(rise_delay=1p fall_delay=1p)
.model gate_xnor d_xnor(rise_delay=1p fall_delay=1p)

* kit inverters standing for the modulator output flip-flops
xp0_n p0 p0_bar 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp0_p p0 p0_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
xp1_n p1 p1_bar 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp1_p p1 p1_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
xp2_n p2 p2_bar 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2_p p2 p2_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94

* device under test
xdut fin p0 p1 p2 fout vdd_mmd 0 mmd

* detector input estimate, one flip-flop clock pin
cload_pfd fout 0 6f
* wire estimate, 200 um of met2 to the detector
cwire_fout fout 0 20f

* start levels of the dynamic nodes
* Every run forces these through its first operating point. A power-up run copies each node from
* a plain operating point first, because ngspice can't drop an .ic line between runs.
.param start0_a_pu=0 start0_a_first=0 start0_a_pd1=0 start0_a_second=0 start0_a_pd2=0 start0_a_bar=0 start0_a_pd3=0
+ start0_s_pu=0 start0_s_first=0 start0_s_pd1=0 start0_s_pd1b=0 start0_s_second=0 start0_s_pd2=0 start0_s_bar=0 start0_s_pd3=0
+ start0_m_pu=0 start0_m_first=0 start0_m_pd1=0 start0_m_second=0 start0_m_pd2=0 start0_m_bar=0 start0_m_pd3=0
.param start1_a_pu=0 start1_a_first=0 start1_a_pd1=0 start1_a_second=0 start1_a_pd2=0 start1_a_bar=0 start1_a_pd3=0
+ start1_s_pu=0 start1_s_first=0 start1_s_pd1=0 start1_s_pd1b=0 start1_s_second=0 start1_s_pd2=0 start1_s_bar=0 start1_s_pd3=0
+ start1_m_pu=0 start1_m_first=0 start1_m_pd1=0 start1_m_second=0 start1_m_pd2=0 start1_m_bar=0 start1_m_pd3=0
.param start2_a_pu=0 start2_a_first=0 start2_a_pd1=0 start2_a_second=0 start2_a_pd2=0 start2_a_bar=0 start2_a_pd3=0
+ start2_s_pu=0 start2_s_first=0 start2_s_pd1=0 start2_s_pd1b=0 start2_s_second=0 start2_s_pd2=0 start2_s_bar=0 start2_s_pd3=0
+ start2_m_pu=0 start2_m_first=0 start2_m_pd1=0 start2_m_second=0 start2_m_pd2=0 start2_m_bar=0 start2_m_pd3=0
.ic v(xdut.xcell0.a_pu)={start0_a_pu} v(xdut.xcell0.a_first)={start0_a_first} v(xdut.xcell0.a_pd1)={start0_a_pd1} v(xdut.xcell0.a_second)={start0_a_second}
+ v(xdut.xcell0.a_pd2)={start0_a_pd2} v(xdut.xcell0.a_bar)={start0_a_bar} v(xdut.xcell0.a_pd3)={start0_a_pd3}
.ic v(xdut.xcell0.s_pu)={start0_s_pu} v(xdut.xcell0.s_first)={start0_s_first} v(xdut.xcell0.s_pd1)={start0_s_pd1} v(xdut.xcell0.s_pd1b)={start0_s_pd1b}
+ v(xdut.xcell0.s_second)={start0_s_second} v(xdut.xcell0.s_pd2)={start0_s_pd2} v(xdut.xcell0.s_bar)={start0_s_bar} v(xdut.xcell0.s_pd3)={start0_s_pd3}
.ic v(xdut.xcell0.m_pu)={start0_m_pu} v(xdut.xcell0.m_first)={start0_m_first} v(xdut.xcell0.m_pd1)={start0_m_pd1} v(xdut.xcell0.m_second)={start0_m_second}
+ v(xdut.xcell0.m_pd2)={start0_m_pd2} v(xdut.xcell0.m_bar)={start0_m_bar} v(xdut.xcell0.m_pd3)={start0_m_pd3}
.ic v(xdut.xcell1.a_pu)={start1_a_pu} v(xdut.xcell1.a_first)={start1_a_first} v(xdut.xcell1.a_pd1)={start1_a_pd1} v(xdut.xcell1.a_second)={start1_a_second}
+ v(xdut.xcell1.a_pd2)={start1_a_pd2} v(xdut.xcell1.a_bar)={start1_a_bar} v(xdut.xcell1.a_pd3)={start1_a_pd3}
.ic v(xdut.xcell1.s_pu)={start1_s_pu} v(xdut.xcell1.s_first)={start1_s_first} v(xdut.xcell1.s_pd1)={start1_s_pd1} v(xdut.xcell1.s_pd1b)={start1_s_pd1b}
+ v(xdut.xcell1.s_second)={start1_s_second} v(xdut.xcell1.s_pd2)={start1_s_pd2} v(xdut.xcell1.s_bar)={start1_s_bar} v(xdut.xcell1.s_pd3)={start1_s_pd3}
.ic v(xdut.xcell1.m_pu)={start1_m_pu} v(xdut.xcell1.m_first)={start1_m_first} v(xdut.xcell1.m_pd1)={start1_m_pd1} v(xdut.xcell1.m_second)={start1_m_second}
+ v(xdut.xcell1.m_pd2)={start1_m_pd2} v(xdut.xcell1.m_bar)={start1_m_bar} v(xdut.xcell1.m_pd3)={start1_m_pd3}
.ic v(xdut.xcell2.a_pu)={start2_a_pu} v(xdut.xcell2.a_first)={start2_a_first} v(xdut.xcell2.a_pd1)={start2_a_pd1} v(xdut.xcell2.a_second)={start2_a_second}
+ v(xdut.xcell2.a_pd2)={start2_a_pd2} v(xdut.xcell2.a_bar)={start2_a_bar} v(xdut.xcell2.a_pd3)={start2_a_pd3}
.ic v(xdut.xcell2.s_pu)={start2_s_pu} v(xdut.xcell2.s_first)={start2_s_first} v(xdut.xcell2.s_pd1)={start2_s_pd1} v(xdut.xcell2.s_pd1b)={start2_s_pd1b}
+ v(xdut.xcell2.s_second)={start2_s_second} v(xdut.xcell2.s_pd2)={start2_s_pd2} v(xdut.xcell2.s_bar)={start2_s_bar} v(xdut.xcell2.s_pd3)={start2_s_pd3}
.ic v(xdut.xcell2.m_pu)={start2_m_pu} v(xdut.xcell2.m_first)={start2_m_first} v(xdut.xcell2.m_pd1)={start2_m_pd1} v(xdut.xcell2.m_second)={start2_m_second}
+ v(xdut.xcell2.m_pd2)={start2_m_pd2} v(xdut.xcell2.m_bar)={start2_m_bar} v(xdut.xcell2.m_pd3)={start2_m_pd3}

.control
set num_threads=1
op
let supply_op = v(vdd)
set supply = $&supply_op
let half_op = supply_op / 2
set half = $&half_op
set skip = 24
set nodes = ( a_pu a_first a_pd1 a_second a_pd2 a_bar a_pd3 s_pu s_first s_pd1 s_pd1b s_second s_pd2 s_bar s_pd3 m_pu m_first m_pd1 m_second m_pd2 m_bar m_pd3 )

* Each run is a case number: the ratio, plus 100 for a 1.5 GHz clock, 200 for a ratio toggled
* by one step at each fout edge 0.8 ns late, or 300 for all three bits toggled 3 ns late, plus
* 1000 times the start state. State 0 starts from the operating point, 1 from every dynamic node
* high, 2 from every node low, 3 and 4 from alternate nodes high with fin starting high.
* Toggling 8 and 15 leaves the shortest time between a fout edge and the next read of p.
set runs = ( 8 1008 2008 3008 4008 9 1009 2009 3009 4009 10 1010 2010 3010 4010 )
set runs = ( $runs 11 1011 2011 3011 4011 12 1012 2012 3012 4012 13 1013 2013 3013 4013 )
set runs = ( $runs 14 1014 2014 3014 4014 15 1015 2015 3015 4015 )
set runs = ( $runs 108 109 110 111 112 113 114 115 212 308 )
set ratio_errors_1g2 = 0
set ratio_errors_1g5 = 0
set checked_1g5 = 0
set start_cases = 0
set start_failures = 0
set power_mw = none
foreach run $runs

  * decode the case
  let state_vec = floor($run / 1000)
  let group_vec = floor(($run - 1000 * state_vec) / 100)
  let ratio_vec = $run - 1000 * state_vec - 100 * group_vec
  let mask_vec = 0
  let delay_vec = 0.8e-9
  let fclk_vec = 1.2e9
  let cycles_vec = 3
  let longest_vec = ratio_vec
  if group_vec eq 1
    let fclk_vec = 1.5e9
  end
  if group_vec eq 2
    let mask_vec = 1
    let cycles_vec = 12
    let longest_vec = 13
  end
  if group_vec eq 3
    let mask_vec = 7
    let delay_vec = 3e-9
    let cycles_vec = 12
    let longest_vec = 15
  end
  let clock_vec = 0
  if state_vec ge 3
    let clock_vec = 1
  end
  let tin_vec = 1 / fclk_vec
  let tstop_vec = ($skip + (cycles_vec + 1) * longest_vec + 3) * tin_vec
  let tstep_vec = tin_vec / 50
  set state = "$&state_vec"
  set group = "$&group_vec"
  set ratio = "$&ratio_vec"
  set cycles = "$&cycles_vec"
  set tin = "$&tin_vec"
  set tstop = "$&tstop_vec"
  set tstep = "$&tstep_vec"
  set state_name = power_up
  if state_vec eq 1
    set state_name = all_high
  end
  if state_vec eq 2
    set state_name = all_low
  end
  if state_vec eq 3
    set state_name = alternate_high
  end
  if state_vec eq 4
    set state_name = alternate_low
  end

  * apply the ratio code, the toggle mask and the clock
  let code = ratio_vec - 8
  let x0 = code - 2 * floor(code / 2)
  let x1 = floor(code / 2) - 2 * floor(code / 4)
  let x2 = floor(code / 4)
  let y0 = mask_vec - 2 * floor(mask_vec / 2)
  let y1 = floor(mask_vec / 2) - 2 * floor(mask_vec / 4)
  let y2 = floor(mask_vec / 4)
  alterparam code0 = $&x0
  alterparam code1 = $&x1
  alterparam code2 = $&x2
  alterparam mask0 = $&y0
  alterparam mask1 = $&y1
  alterparam mask2 = $&y2
  alterparam launch_delay = $&delay_vec
  alterparam clock_period = $&tin_vec
  alterparam clock_start = $&clock_vec

  * take the start levels
  if $state eq 0
    reset
    op
    foreach cell 0 1 2
      foreach node $nodes
        let level = v(xdut.xcell{$cell}.$node)
        alterparam start{$cell}_$node = $&level
      end
    end
  else
    let index = 0
    foreach cell 0 1 2
      foreach node $nodes
        let parity = index - 2 * floor(index / 2)
        let level = $supply
        if $state eq 2
          let level = 0
        end
        if $state eq 3
          let level = $supply * (1 - parity)
        end
        if $state eq 4
          let level = $supply * parity
        end
        alterparam start{$cell}_$node = $&level
        let index = index + 1
      end
    end
  end
  reset
  tran $tstep $tstop 0 $tstep

  * find the fout edges after the start and check each period
  let tskip = $skip * $tin
  let errors = 0
  let checked = 0
  let period_sum = 0
  let delay_max = 0
  let previous = -1
  let expected = $ratio
  let t_first = -1
  let t_last = -1
  let k = 1
  while k le $cycles + 1
    let edge = -1
    meas tran edge when v(fout)=$half rise=$&k td=$&tskip > /dev/null
    if edge lt 0
      break
    end
    if previous gt 0
      let period = (edge - previous) / $tin
      let count = floor(period + 0.5)
      if count ne expected
        let errors = errors + 1
      end
      if abs(period - count) gt 0.25
        let errors = errors + 1
      end
      let period_sum = period_sum + count
      let checked = checked + 1
      let t_last = edge
    else
      let t_first = edge
    end
    if $group ge 2
      let level0 = -100
      let level1 = -100
      let level2 = -100
      meas tran level0 find v(p0) at=$&edge > /dev/null
      meas tran level1 find v(p1) at=$&edge > /dev/null
      meas tran level2 find v(p2) at=$&edge > /dev/null
      let expected = 8 + (level0 gt $half) + 2 * (level1 gt $half) + 4 * (level2 gt $half)
      let missing = (level0 lt -50) + (level1 lt -50) + (level2 lt -50)
      if missing gt 0
        let expected = 0
      end
      let p_edge = -1
      meas tran p_edge when v(p0)=$half cross=1 td=$&edge > /dev/null
      if p_edge gt 0
        let lag = p_edge - edge
        if lag gt delay_max
          let delay_max = lag
        end
      end
    end
    let previous = edge
    let k = k + 1
  end
  let errors = errors + $cycles - checked
  let ratio_measured = 0
  if checked gt 0
    let ratio_measured = period_sum / checked
  end

  * report the case
  if $group lt 2
    echo "run $run, $state_name: $&checked periods checked, $&errors wrong"
    if $group eq 0
      let total = 1 + $start_cases
      set start_cases = "$&total"
      if errors gt 0
        let total = 1 + $start_failures
        set start_failures = "$&total"
        echo "start miss: N = $ratio from $state_name"
      end
    end
    if $state eq 0
      if $group eq 0
        echo "n_$ratio = $&ratio_measured"
        let total = errors + $ratio_errors_1g2
        set ratio_errors_1g2 = "$&total"
      else
        echo "n_1g5_$ratio = $&ratio_measured"
        let total = errors + $ratio_errors_1g5
        set ratio_errors_1g5 = "$&total"
        let total = checked + $checked_1g5
        set checked_1g5 = "$&total"
      end
    end
    if $run eq 12
      let supply_current = 1
      if checked gt 0
        meas tran supply_current avg i(vdivider) from=$&t_first to=$&t_last > /dev/null
      end
      if supply_current lt 0
        let power = -supply_current * $supply * 1000
        set power_mw = "$&power"
      end
    end
  else
    let delay_ns = delay_max * 1e9
    echo "run $run: $&checked periods checked against the launched p, $&errors wrong"
    if $group eq 2
      echo "step_12_13_errors = $&errors"
      echo "step_12_13_delay_ns = $&delay_ns"
    else
      echo "step_8_15_errors = $&errors"
      echo "step_8_15_delay_ns = $&delay_ns"
    end
  end
end

* summary
echo "ratio_errors_1g2 = $ratio_errors_1g2"
echo "ratio_errors_1g5 = $ratio_errors_1g5"
echo "power_mw = $power_mw"
let fmax_ok = 0
if $ratio_errors_1g5 eq 0
  if $checked_1g5 eq 24
    let fmax_ok = 1
  end
end
echo "fmax_1g5_ok = $&fmax_ok"
echo "mmd_start_cases = $start_cases"
echo "mmd_start_failures = $start_failures"
.endc
.end
