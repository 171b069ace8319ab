* MMD ratio, power and speed
*cells: div23_tspc mmd
.options method=trap

* supplies
vsupply vdd 0 {vdd}
vdivider vdd_mmd 0 {vdd}

* clock with 40 ps edges behind a kit inverter pair
vclock clock_source 0 pulse(0 {vdd} 0 40p 40p 376.7p 833.3p)
xdrive1_n clock_mid clock_source 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive1_p clock_mid clock_source vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrive2_n fin clock_mid 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xdrive2_p fin clock_mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* wire estimate, 120 um of met2 to the divider and counter
cwire_fin fin 0 12f

* modulator stand-in
* Each p bit is its static level, toggled at every fout edge where its mask bit is set.
* The launch delay stands for the modulator's clock-to-output time and is altered per case.
vstatic0 static0 0 dc 0
vstatic1 static1 0 dc 0
vstatic2 static2 0 dc 0
vmask0 mask0 0 dc 0
vmask1 mask1 0 dc 0
vmask2 mask2 0 dc 0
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
.model launch d_dff(clk_delay=0.8n set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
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

.control
set num_threads=1
op
let supply_op = v(vdd)
set supply = $&supply_op
let half_op = supply_op / 2
set half = $&half_op
set skip = 3

* Each run is a case number: the ratio, plus 100 for a 1.5 GHz clock, 200 for a ratio
* toggled by one step at each fout edge 0.8 ns late, or 300 for all three bits toggled 3 ns late.
* Toggling 8 and 15 leaves the shortest time between a fout edge and the next read of p.
set runs = ( 8 9 10 11 12 13 14 15 108 109 110 111 112 113 114 115 212 308 )
set ratio_errors_1g2 = 0
set ratio_errors_1g5 = 0
foreach run $runs

  * decode the case
  let group_vec = floor($run / 100)
  set group = "$&group_vec"
  let ratio_vec = $run - 100 * group_vec
  set ratio = "$&ratio_vec"
  let mask_vec = 0
  let delay_vec = 0.8e-9
  let fclk_vec = 1.2e9
  let cycles_vec = 5
  if group_vec eq 1
    let fclk_vec = 1.5e9
  end
  if group_vec eq 2
    let mask_vec = 1
    let cycles_vec = 12
  end
  if group_vec eq 3
    let mask_vec = 7
    let delay_vec = 3e-9
    let cycles_vec = 12
  end
  let longest_vec = ratio_vec + 2
  if group_vec ge 2
    let longest_vec = 16
  end
  set longest = "$&longest_vec"
  set mask = "$&mask_vec"
  set delay = "$&delay_vec"
  set cycles = "$&cycles_vec"
  set fclk = "$&fclk_vec"

  * apply the ratio code, the toggle mask and the clock
  let code = $ratio - 8
  let mask_code = $mask
  let x0 = $supply * (code - 2 * floor(code / 2))
  let x1 = $supply * (floor(code / 2) - 2 * floor(code / 4))
  let x2 = $supply * floor(code / 4)
  let y0 = $supply * (mask_code - 2 * floor(mask_code / 2))
  let y1 = $supply * (floor(mask_code / 2) - 2 * floor(mask_code / 4))
  let y2 = $supply * floor(mask_code / 4)
  alter vstatic0 dc = $&x0
  alter vstatic1 dc = $&x1
  alter vstatic2 dc = $&x2
  alter vmask0 dc = $&y0
  alter vmask1 dc = $&y1
  alter vmask2 dc = $&y2
  altermod launch clk_delay = $delay
  let tin = 1 / $fclk
  let width = tin / 2 - 40p
  alter @vclock[pulse] = [ 0 $supply 0 40p 40p $&width $&tin ]
  let tstop = ($skip + $cycles + 1.5) * $longest * tin
  let tstep = tin / 50
  tran $&tstep $&tstop 0 $&tstep

  * count fin edges between fout edges and check each period
  let n = length(time)
  let last = n - 1
  let fin_high = v(fin) gt $half
  let fout_high = v(fout) gt $half
  let p0_high = v(p0) gt $half
  let p_code = p0_high + 2 * (v(p1) gt $half) + 4 * (v(p2) gt $half)
  let fin_rise = fin_high[1,last] * (1 - fin_high[0,last-1])
  let fout_rise = fout_high[1,last] * (1 - fout_high[0,last-1])
  let p0_edge = abs(p0_high[1,last] - p0_high[0,last-1])
  let charge = integ(i(vdivider))
  let fin_count = 0
  let fout_count = 0
  let expected = 0
  let checked = 0
  let errors = 0
  let period_sum = 0
  let t_edge = 0
  let delay_max = 0
  let index_first = 0
  let index_last = 0
  let i = 0
  while i lt last
    if fin_rise[i] gt 0.5
      let fin_count = fin_count + 1
    end
    if p0_edge[i] gt 0.5
      let lag = time[i + 1] - t_edge
      if lag gt delay_max
        let delay_max = lag
      end
    end
    if fout_rise[i] gt 0.5
      let fout_count = fout_count + 1
      if fout_count gt $skip
        if checked lt $cycles
          if fin_count ne expected
            let errors = errors + 1
          end
          let period_sum = period_sum + fin_count
          let checked = checked + 1
          let index_last = i
        end
      end
      if fout_count = $skip
        let index_first = i
      end
      let expected = 8 + p_code[i + 1]
      let t_edge = time[i + 1]
      let fin_count = 0
    end
    let i = i + 1
  end
  if checked lt $cycles
    let errors = errors + $cycles - checked
  end
  let ratio_measured = period_sum / $cycles

  * report the case
  if $group lt 2
    echo "run $run: $&checked cycles checked, $&errors wrong"
    if $group eq 0
      echo "n_$ratio = $&ratio_measured"
      let total = $ratio_errors_1g2 + errors
      set ratio_errors_1g2 = $&total
    else
      echo "n_1g5_$ratio = $&ratio_measured"
      let total = $ratio_errors_1g5 + errors
      set ratio_errors_1g5 = $&total
    end
    if $run eq 12
      let span = time[index_last + 1] - time[index_first + 1]
      let current = (charge[index_last + 1] - charge[index_first + 1]) / span
      let power = -current * $supply * 1000
      set power_mw = $&power
    end
  else
    let delay_ns = delay_max * 1e9
    echo "run $run: $&checked cycles checked against the launched p, $&errors wrong"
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
  let fmax_ok = 1
end
echo "fmax_1g5_ok = $&fmax_ok"
.endc
.end
