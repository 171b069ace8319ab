* Bias generator testbench
*cells: bias vco coil

* Go straight to source stepping for the operating point. Gmin stepping fails on this deck at ff,
* and its trial points overflow the varactor model's cosh on the way, while source stepping finds
* the same point at every corner.
.options method=trap gminsteps=0

* supply and enable
vdd vdd 0 {vdd}
ven en_source 0 pulse(0 {vdd} 100n 200p 200p 10u 20u)
rsource_en en_source en 50

xbias en ibias_vco ibias_div ibias_ck ibias_ck90 ibias_fb ibias_dmy ibias_cp
+ vtap0 vtap1 vtap2 vtap3 vtap4 vbias_var vdd 0 bias

* receiving diodes (nfet_01v8 w=2 l=0.5), each behind an ammeter
.subckt receiver in
xm_diode in in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends receiver
vm_vco ibias_vco gate_vco 0
xr_vco gate_vco receiver
vm_div ibias_div gate_div 0
xr_div gate_div receiver
vm_ck ibias_ck gate_ck 0
xr_ck gate_ck receiver
vm_ck90 ibias_ck90 gate_ck90 0
xr_ck90 gate_ck90 receiver
vm_fb ibias_fb gate_fb 0
xr_fb gate_fb receiver
vm_dmy ibias_dmy gate_dmy 0
xr_dmy gate_dmy receiver
vm_cp ibias_cp gate_cp 0
xr_cp gate_cp receiver

* filter estimate on vtap2, wire on the other taps
c_filter vtap2 0 20p
c_wire0 vtap0 0 50f
c_wire1 vtap1 0 50f
c_wire3 vtap3 0 50f
c_wire4 vtap4 0 50f
c_wire_var vbias_var 0 50f

* oscillator on vbias_var, tail held off so that only its varactor string loads the bias
xvco outp outn vosc_ctrl 0 0 0 vdd vosc_tail vbias_var vdd 0 vco
xcoil outp outn vdd 0 coil
vosc_ctrl vosc_ctrl 0 0.85
vosc_tail vosc_tail 0 0

.control
set num_threads=1
set names = ( vco div ck ck90 fb dmy cp )

* measure the disabled state
echo "bias: operating point with en low"
op
let ioff_na = -i(vdd) * 1e9
let iout_off = 0
foreach name $names
  let iout_off = iout_off + abs(i(vm_$name))
end
let iout_off_na = iout_off * 1e9
echo "ioff_na = $&ioff_na"
echo "iout_off_na = $&iout_off_na"

* run the enable transient
echo "bias: transient, en rises at 100 ns"
tran 1n 5u 0 2n
let last = length(time) - 1
let startup = 0
let ioutputs = 0
foreach name $names
  let current = i(vm_$name)
  let final = current[last]
  let ioutputs = ioutputs + final
  let i_ua = final * 1e6
  echo "i_{$name}_ua = $&i_ua"

* find the last sample outside the 1% band
  if abs(final) < 1u
    echo "bias: output $name did not start"
  else
    let outside = abs(current / final - 1) gt 0.01
    let settle = vecmax(outside * time) - 100n
    if settle > startup
      let startup = settle
    end
  end
end
let startup_us = startup * 1e6
echo "startup_us = $&startup_us"

* report the settled taps
foreach tap vtap0 vtap1 vtap2 vtap3 vtap4 vbias_var
  let value = v($tap)[last]
  echo "$tap = $&value"
end
let outside = abs(v(vtap2) / v(vtap2)[last] - 1) gt 0.01
let vtap2_settle_us = (vecmax(outside * time) - 100n) * 1e6
echo "vtap2_settle_us = $&vtap2_settle_us"
let outside = abs(v(vbias_var) / v(vbias_var)[last] - 1) gt 0.01
let vbias_var_settle_us = (vecmax(outside * time) - 100n) * 1e6
echo "vbias_var_settle_us = $&vbias_var_settle_us"
let peak = vecmax(v(vbias_var))
echo "vbias_var_peak = $&peak"

* report supply power without the outputs, which the blocks count
let idd = -i(vdd)[last]
let supply = v(vdd)[last]
let power_mw = (idd - ioutputs) * supply * 1e3
let power_all_mw = idd * supply * 1e3
echo "power_mw = $&power_mw"
echo "power_all_mw = $&power_all_mw"
.endc
.end
