Quadrature divider divq
*cells: divq div2_cml cml2cmos
.param fin=2.4e9 amp=0.265 rtank=128 settle=60 cycles=8
.csparam fin={fin}
.csparam vsupply={vdd}
.csparam settle={settle}
.csparam cycles={cycles}

* Each run supplies the models' mismatch switch and seed, so the deck sets neither.

* supplies
vdd_divq vdd_divq 0 {vdd}
vdd_load vdd_load 0 {vdd}
vdd_bias vdd_bias 0 {vdd}

* bias currents
i_div vdd_bias ibias_div 50u
i_ck vdd_bias ibias_ck 50u
i_ck90 vdd_bias ibias_ck90 50u
i_fb vdd_bias ibias_fb 50u
i_dummy vdd_bias ibias_dummy 50u

* The sources stand for the oscillating tank. Each side swings 0.265 V peak about vdd, the coil's
* centre tap, which is the smallest tank swing of the three corners (ss). Each series resistor is half
* of the 255 Ohm differential loss resistance that the VCO bench measures at tt.
v_tankp tank_p 0 sin({vdd} {amp} {fin} 0 0 0)
v_tankn tank_n 0 sin({vdd} {amp} {fin} 0 0 180)
r_tankp tank_p clkp {rtank}
r_tankn tank_n clkn {rtank}

* block under test
xdivq clkp clkn ck ck90 ip in qp qn ibias_div ibias_ck ibias_ck90 vdd_divq 0 divq

* feedback and dummy buffers outside the block, from their schematic
.include $ROOT/cells/cml2cmos.spice
xfb ip in fbclk ibias_fb vdd_load 0 cml2cmos
xdummy qp qn dummy ibias_dummy vdd_load 0 cml2cmos

* output loads
c_ck ck 0 100f
c_ck90 ck90 0 100f
* MMD first cell and calcnt clock pins, 6 um2 of gate and 23 um of gate edge
c_fbclk fbclk 0 45f

* wire estimates as in pll_top
c_wire_clkp clkp 0 8f
c_wire_clkn clkn 0 8f
c_wire_fbclk fbclk 0 12f
c_wire_ip ip 0 3f
c_wire_in in 0 3f
c_wire_qp qp 0 3f
c_wire_qn qn 0 3f

* Kick the divider once at start, because a noiseless symmetric ring stays metastable. Keep the kick
* small, since it leaves an offset on the I buffers' coupling caps that decays over about 10 ns.
i_kick ip 0 pulse(0 10u 0 20p 20p 100p 1)

.options method=trap
.control
set num_threads=1

* Run four CK cycles past the measured ones, because with two a 0.2 V clock at ss left CK90's
* last edge outside the run.
let half_input = 1/(2*fin)
let tstop = (settle + cycles + 4)*4*half_input
* 50 steps an input cycle
let step = half_input/25
tran $&step $&tstop
echo "divq: transient done, $&settle CK cycles settled, $&cycles measured"

* thresholds
let mid = vsupply/2
let low = 0.2*vsupply
let high = 0.8*vsupply
let ok = 1
echo > measure.log
let ck_rise = 0
let ck_next = 0
let ck_fall = 0
let q_rise = 0
let q_fall = 0
let q_next = 0
let a = 0
let b = 0
let t_first = 0
let t_last = 0
let i_divq = 1
let i_load = 1
let last_rise = 0

* measure each CK cycle after the settling count
let worst_iq = 0
let mean_iq = 0
let duty_min = 100
let duty_max = 0
let rise_max = 0
let fall_max = 0
let k = 0
while k < cycles
  let edge = settle + k + 1
  meas tran ck_rise when v(ck)=$&mid rise=$&edge >> measure.log
  meas tran ck_next when v(ck)=$&mid rise=$&edge+1 >> measure.log
  let period = ck_next - ck_rise
  meas tran ck_fall when v(ck)=$&mid fall=1 td=$&ck_rise >> measure.log
  meas tran q_rise when v(ck90)=$&mid rise=1 td=$&ck_rise >> measure.log
  meas tran q_fall when v(ck90)=$&mid fall=1 td=$&ck_fall >> measure.log
  meas tran q_next when v(ck90)=$&mid rise=1 td=$&ck_next >> measure.log
  if ck_rise <= last_rise | ck_fall <= ck_rise | ck_next <= ck_fall | q_rise <= ck_rise | q_fall <= ck_fall | q_next <= ck_next
    let ok = 0
  end

  * phase of CK90 against CK on both edges
  let iq_rise = (q_rise - ck_rise)/period*360 - 90
  let iq_fall = (q_fall - ck_fall)/period*360 - 90
  let worst_iq = max(worst_iq, max(abs(iq_rise), abs(iq_fall)))
  let mean_iq = mean_iq + (iq_rise + iq_fall)/(2*cycles)

  * duty of both outputs
  let duty_ck = (ck_fall - ck_rise)/period*100
  let duty_q = (q_fall - q_rise)/(q_next - q_rise)*100
  let duty_min = min(duty_min, min(duty_ck, duty_q))
  let duty_max = max(duty_max, max(duty_ck, duty_q))

  * 20-80% edges of both outputs
  let before = ck_rise - half_input
  meas tran a when v(ck)=$&low rise=1 td=$&before >> measure.log
  meas tran b when v(ck)=$&high rise=1 td=$&before >> measure.log
  let rise_max = max(rise_max, b - a)
  if a <= before | b <= a
    let ok = 0
  end
  let before = ck_fall - half_input
  meas tran a when v(ck)=$&high fall=1 td=$&before >> measure.log
  meas tran b when v(ck)=$&low fall=1 td=$&before >> measure.log
  let fall_max = max(fall_max, b - a)
  if a <= before | b <= a
    let ok = 0
  end
  let before = q_rise - half_input
  meas tran a when v(ck90)=$&low rise=1 td=$&before >> measure.log
  meas tran b when v(ck90)=$&high rise=1 td=$&before >> measure.log
  let rise_max = max(rise_max, b - a)
  if a <= before | b <= a
    let ok = 0
  end
  let before = q_fall - half_input
  meas tran a when v(ck90)=$&high fall=1 td=$&before >> measure.log
  meas tran b when v(ck90)=$&low fall=1 td=$&before >> measure.log
  let fall_max = max(fall_max, b - a)
  if a <= before | b <= a
    let ok = 0
  end
  let last_rise = ck_rise
  let k = k + 1
end

* supply power over the same cycles
let first = settle + 1
let last = settle + cycles + 1
meas tran t_first when v(ck)=$&mid rise=$&first >> measure.log
meas tran t_last when v(ck)=$&mid rise=$&last >> measure.log
meas tran i_divq avg i(vdd_divq) from=$&t_first to=$&t_last >> measure.log
meas tran i_load avg i(vdd_load) from=$&t_first to=$&t_last >> measure.log
let f_out = cycles/(t_last - t_first)
if t_first <= 0 | abs(f_out*2/fin - 1) > 0.01 | i_divq >= 0 | i_load >= 0
  let ok = 0
end

* report
if ok = 1
  let rise_ps = rise_max*1e12
  let fall_ps = fall_max*1e12
  let divq_mw = -i_divq*vsupply*1e3
  let load_mw = -i_load*vsupply*1e3
  let f_out_ghz = f_out/1e9
  echo "f_out_ghz = $&f_out_ghz"
  echo "iq_err_deg = $&worst_iq"
  echo "iq_mean_deg = $&mean_iq"
  echo "duty_min_pct = $&duty_min"
  echo "duty_max_pct = $&duty_max"
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "divq_mw = $&divq_mw"
  echo "load_buffers_mw = $&load_mw"
else
  echo "Error: divq measurement failed, no figures printed"
end
.endc
.end
