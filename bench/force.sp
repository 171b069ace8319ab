Force path settling of the pump and filter
*cells: bias cp lpf

.options method=trap

* Supply and bias
vdd vdd 0 {vdd}
vlo lo 0 0
xbias vdd ibias_vco ibias_div ibias_ck ibias_ck90 ibias_fb ibias_dmy ibias_cp
+ vtap0 vtap1 vtap2 vtap3 vtap4 vbias_var vdd 0 bias

* Bias loads, one receiving diode an output
.subckt receiver in
xm_diode in in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends receiver
xr_vco ibias_vco receiver
xr_div ibias_div receiver
xr_ck ibias_ck receiver
xr_ck90 ibias_ck90 receiver
xr_fb ibias_fb receiver
xr_dmy ibias_dmy receiver
c_wire0 vtap0 0 20f
c_wire1 vtap1 0 20f
c_wire2 vtap2 0 20f
c_wire3 vtap3 0 20f
c_wire4 vtap4 0 20f
c_wire_var vbias_var 0 50f

* Control inverters
.subckt driver in out vdd
xn out in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends driver

* Force rises at 0.2 us with tap 3 selected, the tap steps every 1.2 us (3, 0, 3, 1, 4, 1) and force falls at 7.45 us
vfp forcein 0 pwl(0 {vdd} 0.2u {vdd} 0.2001u 0 7.45u 0 7.4501u {vdd})
vtp0 tapin0 0 pwl(0u 0 1.4u 0 1.4001u {vdd} 2.6u {vdd} 2.6001u 0 5u 0 5.0001u {vdd} 6.2u {vdd} 6.2001u 0)
vtp1 tapin1 0 pwl(0u 0 1.4u 0 1.4001u {vdd} 2.6u {vdd} 2.6001u 0 3.8u 0 3.8001u {vdd})
vtp2 tapin2 0 pwl(0u {vdd} 5u {vdd} 5.0001u 0 6.2u 0 6.2001u {vdd})
xdf forcein force vdd driver
xdt0 tapin0 tap0 vdd driver
xdt1 tapin1 tap1 vdd driver
xdt2 tapin2 tap2 vdd driver

* Pump idle at trim 16, filter and oscillator load
xcp lo vdd lo vdd vctrl lo lo lo lo vdd force tap0 tap1 tap2 ibias_cp
+ vtap0 vtap1 vtap2 vtap3 vtap4 vdd 0 cp
xlpf vctrl force vdd 0 lpf
xcvco vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ 0.49 pF, the oscillator's vctrl load at tt
cw_vctrl vctrl 0 10f
.ic v(vctrl)=0 v(xlpf.zero)=0

* Known-answer check, ideal RC steps of 0.45 V with 0.2 us and 0.1 us time constants
vchk_up chk_up_src 0 pwl(0 0.55 0.2u 0.55 0.2001u 1.00)
rchk_up chk_up_src chk_up 10k
cchk_up chk_up 0 20p
vchk_dn chk_dn_src 0 pwl(0 1.00 1.4u 1.00 1.4001u 0.55)
rchk_dn chk_dn_src chk_dn 5k
cchk_dn chk_dn 0 20p
.ic v(chk_up)=0.55 v(chk_dn)=1.00

.control
set num_threads=1

echo "force: transient, force rises at 0.2 us, tap steps every 1.2 us, force falls at 7.45 us"
tran 2n 7.75u 0 2n

* Windows, the last two are the known-answer check
set names = ( force_rise tap3_to_0 tap0_to_3 tap3_to_1 tap1_to_4 tap4_to_1 check_up check_dn )
set nodes = ( vctrl vctrl vctrl vctrl vctrl vctrl chk_up chk_dn )
set targets = ( vtap3 vtap0 vtap3 vtap1 vtap4 vtap1 chk_up_src chk_dn_src )
compose tstart values 0.2u 1.4u 2.6u 3.8u 5.0u 6.2u 0.2u 1.4u
let window = 1.2u
let count = length(tstart)
* Start every figure at a failing value, so a window that is never read fails
let settle = vector(count)*0 + 99
let err1 = vector(count)*0 + 999
let offset = vector(count)*0 + 999
let tau = vector(count)*0 + 99
let overshoot = vector(count)*0 + 999
let index = vector(length(time))
let last = length(time) - 1

let w = 0
while w < count
  let k = w + 1
  set name = $names[$&k]
  set node = $nodes[$&k]
  set target = $targets[$&k]
  let t0 = tstart[w]
  let mask = (time ge t0) and (time le t0 + window)
  let first = vecmax((time lt t0)*index) + 1

  * Sample the output and the tap at the start, at 1 us and at the window end
  let times = vector(3)
  let times[0] = t0
  let times[1] = t0 + 1u
  let times[2] = t0 + window
  let out_at = vector(3)
  let tap_at = vector(3)
  let j = 0
  while j < 3
    let i = vecmax((time le times[j])*index)
    if i >= last
      let i = last - 1
    end
    let frac = (times[j] - time[i])/(time[i+1] - time[i])
    let out_at[j] = v($node)[i] + frac*(v($node)[i+1] - v($node)[i])
    let tap_at[j] = v($target)[i] + frac*(v($target)[i+1] - v($target)[i])
    let j = j + 1
  end
  let err1[w] = (out_at[1] - tap_at[1])*1e3
  let offset[w] = (out_at[2] - tap_at[2])*1e3

  * Find when the error last leaves 2 mV, 10% and 1% of the step
  let error = abs(v($node) - tap_at[2])
  let step = abs(tap_at[2] - out_at[0])
  let levels = vector(3)
  let levels[0] = 2m
  let levels[1] = 0.1*step
  let levels[2] = 0.01*step
  let leave = vector(3)
  let j = 0
  while j < 3
    let i = vecmax((error gt levels[j])*mask*index)
    if i < first
      let leave[j] = t0
    else
      let leave[j] = time[i] + (time[i+1] - time[i])*(error[i] - levels[j])/(error[i] - error[i+1])
    end
    let j = j + 1
  end
  if abs(offset[w]) >= 2
    echo "force: $name did not settle within its window"
    let settle[w] = window*1e6
  else
    let settle[w] = (leave[0] - t0)*1e6
  end
  let tau[w] = (leave[2] - leave[1])/ln(10)*1e6

  * Measure the overshoot past the tap
  let direction = 2*(tap_at[2] gt out_at[0]) - 1
  let overshoot[w] = vecmax(mask*direction*(v($node) - tap_at[2]))*1e3

  let s = settle[w]
  let e = err1[w]
  let o = offset[w]
  let tc = tau[w]
  let over = overshoot[w]
  echo "force: $name settle_us $&s, err_1us_mv $&e, offset_mv $&o, tau_us $&tc, overshoot_mv $&over"
  let w = w + 1
end

* Measure the step on vctrl when force falls
let before = vecmax((time le 7.44u)*index)
let after = vecmax((time le 7.75u)*index)
let force_release_step_mv = (v(vctrl)[after] - v(vctrl)[before])*1e3
print force_release_step_mv

* Check the measurement against the RC answers
let checks_failed = 0
let expect = 0.2*ln(225)
if abs(settle[6] - expect) > 0.02*expect
  echo "force: check_up settles in $&settle[6] us, expected $&expect us"
  let checks_failed = checks_failed + 1
end
let expect = -0.45*exp(-5)*1e3
if abs(err1[6] - expect) > 0.02*abs(expect)
  echo "force: check_up is $&err1[6] mV off at 1 us, expected $&expect mV"
  let checks_failed = checks_failed + 1
end
let expect = 0.1*ln(225)
if abs(settle[7] - expect) > 0.02*expect
  echo "force: check_dn settles in $&settle[7] us, expected $&expect us"
  let checks_failed = checks_failed + 1
end
if abs(tau[6] - 0.2) > 0.004 or abs(tau[7] - 0.1) > 0.002
  echo "force: check time constants are $&tau[6] and $&tau[7] us, expected 0.2 and 0.1 us"
  let checks_failed = checks_failed + 1
end
print checks_failed

* Report the pump's worst figures
if checks_failed > 0
  echo "force: the known-answer check failed, no figures"
else
  let force_settle_us = vecmax(settle[0,5])
  let force_err_1us_mv = vecmax(abs(err1[0,5]))
  let force_offset_mv = vecmax(abs(offset[0,5]))
  let force_tau_us = vecmax(tau[0,5])
  let force_overshoot_mv = vecmax(overshoot[0,5])
  print force_settle_us force_err_1us_mv force_offset_mv force_tau_us force_overshoot_mv
end
.endc
.end
