quadrature outputs, div2_cml and four cml2cmos
*cells: div2_cml cml2cmos
.param fin=2.4e9 amp=0.5 settle=24 cycles=8
.csparam fin={fin}
.csparam vsupply={vdd}
.csparam settle={settle}
.csparam cycles={cycles}

* supplies
vdd_div vdd_div 0 {vdd}
vdd_buf vdd_buf 0 {vdd}
vdd_bias vdd_bias 0 {vdd}

* bias currents
i_div vdd_bias bias_div 50u
i_ck vdd_bias bias_ck 50u
i_ck90 vdd_bias bias_ck90 50u
i_fb vdd_bias bias_fb 50u
i_dummy vdd_bias bias_dummy 50u

* tank stand-in, 50 Ohm a side
v_clkp source_p 0 sin({vdd} {amp} {fin} 0 0 0)
v_clkn source_n 0 sin({vdd} {amp} {fin} 0 0 180)
r_clkp source_p clkp 50
r_clkn source_n clkn 50

* divider and buffers
xdiv clkp clkn ip in qp qn bias_div vdd_div 0 div2_cml
xck ip in ck bias_ck vdd_buf 0 cml2cmos
xfb ip in fbclk bias_fb vdd_buf 0 cml2cmos
xck90 qp qn ck90 bias_ck90 vdd_buf 0 cml2cmos
xdummy qp qn dummy bias_dummy vdd_buf 0 cml2cmos

* loads
c_ck ck 0 100f
c_ck90 ck90 0 100f
* MMD input estimate
c_fb fbclk 0 15f

* Kick the divider once at start, because a noiseless symmetric ring stays metastable. Keep the kick
* small, since it leaves an offset on the I buffers' coupling caps that decays over about 10 ns.
i_kick ip 0 pulse(0 10u 0 20p 20p 100p 1)

.options method=trap
.control
set num_threads=1

let half_input = 1/(2*fin)
let tstop = (settle + cycles + 2)*4*half_input
let step = half_input/100
tran $&step $&tstop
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
let i_div = 1
let i_buf = 1
let last_rise = 0

* measure each CK cycle after the settling count
let worst_iq = 0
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
meas tran i_div avg i(vdd_div) from=$&t_first to=$&t_last >> measure.log
meas tran i_buf avg i(vdd_buf) from=$&t_first to=$&t_last >> measure.log
let f_out = cycles/(t_last - t_first)
if t_first <= 0 | abs(f_out*2/fin - 1) > 0.01 | i_div >= 0 | i_buf >= 0
  let ok = 0
end

* report
if ok = 1
  let rise_ps = rise_max*1e12
  let fall_ps = fall_max*1e12
  let div_mw = -i_div*vsupply*1e3
  let buffers_mw = -i_buf*vsupply*1e3
  let power_mw = div_mw + buffers_mw
  let f_out_ghz = f_out/1e9
  echo "f_out_ghz = $&f_out_ghz"
  echo "iq_err_deg = $&worst_iq"
  echo "duty_min_pct = $&duty_min"
  echo "duty_max_pct = $&duty_max"
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "div_mw = $&div_mw"
  echo "buffers_mw = $&buffers_mw"
  echo "power_mw = $&power_mw"
else
  echo "divq: a measurement failed, no figures printed"
end
.endc
.end
