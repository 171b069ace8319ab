Pump current after a trim change in lock
*cells: bias cp

* Gear, because trap rings on the held output's current by 0.5% from step to step
.options method=gear

* Supply, force low, out held at the lock point
vdd vdd 0 {vdd}
vlo lo 0 0
vout vs 0 0.85

* One bias cell a pump, its spare outputs into receiving diodes
.subckt receiver in
xm_diode in in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends receiver
.subckt source ibias_cp vtap0 vtap1 vtap2 vtap3 vtap4 vdd
xbias vdd ibias_vco ibias_div ibias_ck ibias_ck90 ibias_fb ibias_dmy ibias_cp
+ vtap0 vtap1 vtap2 vtap3 vtap4 vbias_var vdd 0 bias
xr_vco ibias_vco receiver
xr_div ibias_div receiver
xr_ck ibias_ck receiver
xr_ck90 ibias_ck90 receiver
xr_fb ibias_fb receiver
xr_dmy ibias_dmy receiver
.ends source

* Trim bit driver, about a logic output
.subckt driver in out vdd
xn out in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends driver

* Trim bit 4 steps at 0.2 us, up from trim 6 to 22 and down from 22 to 6
vrise risein 0 pwl(0 {vdd} 0.2u {vdd} 0.2001u 0)
vfall fallin 0 pwl(0 0 0.2u 0 0.2001u {vdd})
xdrise risein rise4 vdd driver
xdfall fallin fall4 vdd driver
cw_rise rise4 0 5f
cw_fall fall4 0 5f

* Up leg alone and down leg alone, trim 6 to 22
* Each leg's current flows all the time, into dump between pulses, so a leg held on the output
* reads the current that it steers there for its short pulse in lock.
vaur vs outur 0
xsur ibur tur0 tur1 tur2 tur3 tur4 vdd source
xur vdd lo lo vdd outur lo vdd vdd lo rise4 lo lo vdd lo ibur tur0 tur1 tur2 tur3 tur4 vdd 0 cp
vadr vs outdr 0
xsdr ibdr tdr0 tdr1 tdr2 tdr3 tdr4 vdd source
xdr lo vdd vdd lo outdr lo vdd vdd lo rise4 lo lo vdd lo ibdr tdr0 tdr1 tdr2 tdr3 tdr4 vdd 0 cp

* Up leg alone and down leg alone, trim 22 to 6
vauf vs outuf 0
xsuf ibuf tuf0 tuf1 tuf2 tuf3 tuf4 vdd source
xuf vdd lo lo vdd outuf lo vdd vdd lo fall4 lo lo vdd lo ibuf tuf0 tuf1 tuf2 tuf3 tuf4 vdd 0 cp
vadf vs outdf 0
xsdf ibdf tdf0 tdf1 tdf2 tdf3 tdf4 vdd source
xdf lo vdd vdd lo outdf lo vdd vdd lo fall4 lo lo vdd lo ibdf tdf0 tdf1 tdf2 tdf3 tdf4 vdd 0 cp

* Known-answer pairs into the held output, +18 uA on 300 and -30 uA on 300
vauk1 vs outuk1 0
iuk1 0 outuk1 pwl(0 300u 0.2u 300u 0.21u 318u)
vadk1 vs outdk1 0
idk1 outdk1 0 300u
vauk2 vs outuk2 0
iuk2 0 outuk2 300u
vadk2 vs outdk2 0
idk2 outdk2 0 pwl(0 300u 0.2u 300u 0.21u 330u)

.control
set num_threads=1

echo "cp_trim: transient, trim bit 4 steps at 0.2 us with force low"
tran 5n 2.2u 0 5n

* Read both currents before the step and 1 us and 2 us after it
set names = ( rise fall check_up check_down )
set ups = ( vaur vauf vauk1 vauk2 )
set downs = ( vadr vadf vadk1 vadk2 )
let count = 4
let before = vector(count)*0 + 999
let at1 = vector(count)*0 + 999
let at2 = vector(count)*0 + 999
let mean1 = vector(count)*0 + 999
let settle = vector(count)*0 + 99
let after = time gt 0.2u
let index = vector(length(time))
let last = length(time) - 1
let w = 0
while w < count
  let k = w + 1
  set name = $names[$&k]
  set up = $ups[$&k]
  set down = $downs[$&k]

  * Up current out of the pump counted positive, as is the down current into it
  let iup = -i($up)
  let idn = i($down)
  let mismatch = 200*(iup - idn)/(iup + idn)

  * Interpolate at 10 ns before the step and 1 us and 2 us after it
  let times = vector(3)
  let times[0] = 0.19u
  let times[1] = 1.2u
  let times[2] = 2.2u
  let read = vector(3)
  let j = 0
  while j < 3
    let i = vecmax((time le times[j])*index)
    if i >= last
      let i = last - 1
    end
    let frac = (times[j] - time[i])/(time[i+1] - time[i])
    let read[j] = mismatch[i] + frac*(mismatch[i+1] - mismatch[i])
    let j = j + 1
  end

  * Average over the first microsecond after the step, and find when the mismatch last leaves 1%
  let area = integ(after*(time le 1.2u)*mismatch)
  let mean1[w] = area[last]/1u
  let i = vecmax((after*abs(mismatch) gt 1)*index)
  let settle[w] = 0
  if i > 0
    let settle[w] = (time[i] - 0.2u)*1e6
  end
  let a = mean1[w]
  let s = settle[w]

  let before[w] = read[0]
  let at1[w] = read[1]
  let at2[w] = read[2]
  let i = vecmax((time le 1.2u)*index)
  let u = iup[i]*1e6
  let d = idn[i]*1e6
  let m0 = read[0]
  let m1 = read[1]
  let m2 = read[2]
  echo "cp_trim: $name before_pct $&m0, up_ua_1us $&u, dn_ua_1us $&d, mismatch_1us_pct $&m1, mismatch_2us_pct $&m2, mean_1us_pct $&a, within_1pct_us $&s"
  let w = w + 1
end

* Read when each pump's bypass last opens after the step, zero if it never closed
let bypass_open_rise_us = 0
let closed = after*(v(xur.bypass) gt 0.5*@vdd[dc])
let i = vecmax(closed*index)
if i > 0
  let bypass_open_rise_us = (time[i] - 0.2u)*1e6
end
let bypass_open_fall_us = 0
let closed = after*(v(xuf.bypass) gt 0.5*@vdd[dc])
let i = vecmax(closed*index)
if i > 0
  let bypass_open_fall_us = (time[i] - 0.2u)*1e6
end

* Check the reading and the worse-step pick against the known pairs
let checks_failed = 0
let expect_up = 200*18/618
let expect_down = -200*30/630
if abs(at1[2] - expect_up) > 0.01*expect_up or abs(at1[3] - expect_down) > 0.01*abs(expect_down)
  echo "cp_trim: check pairs read $&at1[2] and $&at1[3] %, expected $&expect_up and $&expect_down %"
  let checks_failed = checks_failed + 1
end
if abs(before[2]) > 0.01 or abs(before[3]) > 0.01
  echo "cp_trim: check pairs read $&before[2] and $&before[3] % before the step, expected 0"
  let checks_failed = checks_failed + 1
end
let expect_mean = expect_up*(1 - 0.005)
if abs(mean1[2] - expect_mean) > 0.01*expect_mean
  echo "cp_trim: check_up averages $&mean1[2] % over the first microsecond, expected $&expect_mean %"
  let checks_failed = checks_failed + 1
end
let worse = vecmax(abs(at1[2,3]))
if abs(worse + expect_down) > 0.01*abs(expect_down)
  echo "cp_trim: check pairs give $&worse % as the worse, expected $&expect_down %"
  let checks_failed = checks_failed + 1
end
print checks_failed

* Report the worse step
if checks_failed > 0
  echo "cp_trim: the known-answer check failed, no figures"
else
  let trim_rise_mismatch_pct = at1[0]
  let trim_fall_mismatch_pct = at1[1]
  let trim_mismatch_1us_pct = vecmax(abs(at1[0,1]))
  let trim_mismatch_2us_pct = vecmax(abs(at2[0,1]))
  let trim_static_pct = vecmax(abs(before[0,1]))
  let trim_mean_1us_pct = vecmax(abs(mean1[0,1]))
  let trim_settle_1pct_us = vecmax(settle[0,1])
  print trim_rise_mismatch_pct trim_fall_mismatch_pct trim_mismatch_1us_pct trim_mismatch_2us_pct
  print trim_static_pct trim_mean_1us_pct trim_settle_1pct_us bypass_open_rise_us bypass_open_fall_us
end
.endc
.end
