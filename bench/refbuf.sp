* Reference receiver testbench
*cells: refbuf

.options method=trap

* supply and 100 MHz reference behind 50 Ohm
vdd vdd 0 {vdd}
vref source 0 pulse(0 1.8 2n 100p 100p 4.9n 10n)
rsource source in 50

xrefbuf in out vdd 0 refbuf

* detector and logic inputs, estimate
c_gates out 0 20f
* wire estimate, 300 um of met2 to the detector and the logic
c_wire out 0 30f

.control
set num_threads=1

* run five reference cycles
echo "refbuf: transient over five reference cycles"
tran 1p 52n 0 2p

* measure in the fourth cycle
let half = v(vdd)[0] / 2
let low = 0.2 * v(vdd)[0]
let high = 0.8 * v(vdd)[0]
let m_in_rise = -1
let m_out_rise = -1
let m_in_fall = -1
let m_out_fall = -1
let m_rise = -1
let m_fall = -1
let m_next_rise = -1
meas tran m_in_rise when v(in)=0.9 rise=1 from=31n
meas tran m_out_rise when v(out)=half rise=1 from=31n
meas tran m_in_fall when v(in)=0.9 fall=1 from=31n
meas tran m_out_fall when v(out)=half fall=1 from=31n
meas tran m_rise trig v(out) val=low rise=1 from=31n targ v(out) val=high rise=1 from=31n
meas tran m_fall trig v(out) val=high fall=1 from=31n targ v(out) val=low fall=1 from=31n
meas tran m_next_rise when v(out)=half rise=2 from=31n
if m_in_rise < 0 or m_out_rise < 0 or m_in_fall < 0 or m_out_fall < 0 or m_rise < 0 or m_fall < 0 or m_next_rise < 0
  echo "refbuf: a measurement failed"
else
  let delay_rise_ps = (m_out_rise - m_in_rise) * 1e12
  let delay_fall_ps = (m_out_fall - m_in_fall) * 1e12
  let rise_ps = m_rise * 1e12
  let fall_ps = m_fall * 1e12
  let duty_pct = (m_out_fall - m_out_rise) / (m_next_rise - m_out_rise) * 100
  echo "delay_rise_ps = $&delay_rise_ps"
  echo "delay_fall_ps = $&delay_fall_ps"
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "duty_pct = $&duty_pct"
end

* integrate supply current over one cycle
let m_charge = 0
meas tran m_charge integ i(vdd) from=31n to=41n
if m_charge >= 0
  echo "refbuf: supply charge not measured"
else
  let power_mw = -m_charge / 10n * v(vdd)[0] * 1e3
  echo "power_mw = $&power_mw"
end
.endc
.end
