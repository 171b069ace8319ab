* Calibration counter window count at the top rate
*cells: calcnt
.options method=trap

* supplies
vsupply vdd 0 {vdd}
vcounter vdd_count 0 {vdd}

* clock at 1.3725 GHz, the top of the ff range, with 40 ps edges behind a kit inverter pair
vclock clock_source 0 pulse(0 {vdd} 0 40p 40p 324.3p 728.6p)
xdrive1_n clock_mid clock_source 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive1_p clock_mid clock_source vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrive2_n clk clock_mid 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xdrive2_p clk clock_mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* wire estimate, 120 um of met2 to the divider and counter
cwire_clk clk 0 12f

* enable and clear from the reference domain, three windows at different clock phases
* Both sources hold the inverse level, because a kit inverter standing for the logic
* output flip-flop sits between them and the pins.
vclear clr_drive 0 pwl(0 0 20n 0 20.1n {vdd} 170.21n {vdd} 170.31n 0 180n 0 180.1n {vdd}
+ 330.46n {vdd} 330.56n 0 340n 0 340.1n {vdd} 490.71n {vdd} 490.81n 0)
venable en_drive 0 pwl(0 {vdd} 40.21n {vdd} 40.31n 0 140.21n 0 140.31n {vdd}
+ 200.46n {vdd} 200.56n 0 300.46n 0 300.56n {vdd} 360.71n {vdd} 360.81n 0 460.71n 0 460.81n {vdd})
xen_n en en_drive 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xen_p en en_drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
xclr_n clr clr_drive 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xclr_p clr clr_drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94

* device under test
xdut clk en clr q0 q1 q2 q3 vdd_count 0 calcnt

* logic input estimates, one gate pin and 50 um of met1 each
cload_q0 q0 0 7f
cload_q1 q1 0 7f
cload_q2 q2 0 7f
cload_q3 q3 0 7f

.control
set num_threads=1
op
let supply_op = v(vdd)
set supply = $&supply_op
let half_op = supply_op / 2
set half = $&half_op
tran 16.67p 520n 0 16.67p

* count clk edges inside each window and the counter state after it
let n = length(time)
let last = n - 1
let clk_high = v(clk) gt $half
let en_high = v(en) gt $half
let q3_high = v(q3) gt $half
let state = (v(q0) gt $half) + 2 * (v(q1) gt $half) + 4 * (v(q2) gt $half) + 8 * q3_high
let clk_rise = clk_high[1,last] * (1 - clk_high[0,last-1])
let q3_fall = q3_high[0,last-1] * (1 - q3_high[1,last])
let charge = integ(i(vcounter))
compose read_times values 150.21e-9 310.46e-9 470.71e-9
let window = 0
let edges = 0
let wraps = 0
let errors = 0
let worst_hold = 0
let armed = 0
let i = 0
echo "calcnt: three 100 ns windows"
while i lt last
  if en_high[i + 1] gt 0.5
    let armed = 1
    if clk_rise[i] gt 0.5
      let edges = edges + 1
    end
  end
  if window lt 3
    if q3_fall[i] gt 0.5
      if armed gt 0.5
        let wraps = wraps + 1
      end
    end
    if time[i + 1] ge read_times[window]
      let count = 16 * wraps + state[i + 1]
      let hold_index = i + 1
      while time[hold_index] lt read_times[window] + 18n
        let hold_index = hold_index + 1
      end
      let drift = abs(state[hold_index] - state[i + 1])
      if drift gt worst_hold
        let worst_hold = drift
      end
      let difference = count - edges
      if difference ne 0
        let errors = errors + 1
      end
      let number = window + 1
      echo "window $&number: $&count counted, $&edges clk edges while en was high"
      if window eq 0
        echo "count_1 = $&count"
        echo "expected_1 = $&edges"
      end
      if window eq 1
        echo "count_2 = $&count"
        echo "expected_2 = $&edges"
      end
      if window eq 2
        echo "count_3 = $&count"
        echo "expected_3 = $&edges"
      end
      let window = window + 1
      let edges = 0
      let wraps = 0
      let armed = 0
    end
  end
  let i = i + 1
end

* idle supply current with en low and clr high, before the first window and after the last
let i_start = 0
let i_stop = 0
let j_start = 0
let j_stop = 0
let i = 0
while i lt last
  if time[i] lt 5n
    let i_start = i
  end
  if time[i] lt 17.5n
    let i_stop = i
  end
  if time[i] lt 500n
    let j_start = i
  end
  if time[i] lt 517.5n
    let j_stop = i
  end
  let i = i + 1
end
let idle_first = -(charge[i_stop] - charge[i_start]) / (time[i_stop] - time[i_start])
let idle_last = -(charge[j_stop] - charge[j_start]) / (time[j_stop] - time[j_start])
let idle_na = 1e9 * idle_first
if idle_last gt idle_first
  let idle_na = 1e9 * idle_last
end
echo "count_errors = $&errors"
echo "hold_drift = $&worst_hold"
echo "idle_current_na = $&idle_na"
.endc
.end
