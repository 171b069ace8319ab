* Bias generator DC testbench
*cells: bias vco coil

* supply, en held high
vdd vdd 0 {vdd}
ven en 0 {vdd}

xbias en ibias_vco ibias_div ibias_ck ibias_ck90 ibias_fb ibias_dmy ibias_cp
+ vtap0 vtap1 vtap2 vtap3 vtap4 vbias_var vdd 0 bias

* receiving diodes on six outputs
.subckt receiver in
xm_diode in in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends receiver
xr_vco ibias_vco receiver
xr_div ibias_div receiver
xr_ck ibias_ck receiver
xr_ck90 ibias_ck90 receiver
xr_fb ibias_fb receiver
xr_dmy ibias_dmy receiver

* oscillator on vbias_var, tail held off so that only its varactor string loads the bias
xvco outp outn vosc_ctrl 0 0 0 vdd vosc_tail vbias_var vdd 0 vco
xcoil outp outn vdd 0 coil
vosc_ctrl vosc_ctrl 0 0.85
vosc_tail vosc_tail 0 0

* pump output forced for the compliance sweep
vforce ibias_cp 0 0.9

* test currents into the taps
itest_vtap0 0 vtap0 0
itest_vtap1 0 vtap1 0
itest_vtap2 0 vtap2 0
itest_vtap3 0 vtap3 0
itest_vtap4 0 vtap4 0
itest_vbias_var 0 vbias_var 0

.control
set num_threads=1

* report the receiving gate voltage
echo "bias_dc: operating point"
op
let gate_v = v(ibias_vco)
echo "receiver_gate_v = $&gate_v"

* step 1 uA into each tap
echo "bias_dc: tap impedance"
foreach tap vtap0 vtap1 vtap2 vtap3 vtap4 vbias_var
  dc itest_$tap 0 1u 1u
  let z_kohm = (v($tap)[1] - v($tap)[0]) / 1u / 1e3
  echo "z_{$tap}_kohm = $&z_kohm"
end

* sweep the output voltage
echo "bias_dc: output compliance"
dc vforce 0.3 1.3 0.01
let m_500mv = -1
let m_900mv = -1
let m_1000mv = -1
meas dc m_500mv find i(vforce) when v(ibias_cp)=0.5
meas dc m_900mv find i(vforce) when v(ibias_cp)=0.9
meas dc m_1000mv find i(vforce) when v(ibias_cp)=1.0
foreach level 500mv 900mv 1000mv
  if m_$level > 0
    let i_ua = m_$level * 1e6
    echo "i_cp_{$level}_ua = $&i_ua"
  else
    echo "bias_dc: current at $level not measured"
  end
end
.endc
.end
