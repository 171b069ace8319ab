* Bias generator temperature and supply sweep
*cells: bias vco coil

* supply, en held high
vdd vdd 0 {vdd}
ven en 0 {vdd}

xbias en ibias_vco ibias_div ibias_ck ibias_ck90 ibias_fb ibias_dmy ibias_cp
+ vtap0 vtap1 vtap2 vtap3 vtap4 vbias_var vdd 0 bias

* receiving diodes, the pump's behind an ammeter
.subckt receiver in
xm_diode in in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends receiver
xr_vco ibias_vco receiver
xr_div ibias_div receiver
xr_ck ibias_ck receiver
xr_ck90 ibias_ck90 receiver
xr_fb ibias_fb receiver
xr_dmy ibias_dmy receiver
vm_cp ibias_cp gate_cp 0
xm_cp gate_cp gate_cp 0 0 sky130_fd_pr__nfet_01v8 w=80 l=2 nf=5 ad=13.92 as=13.92 pd=97.74 ps=97.74

* oscillator on vbias_var, tail held off so that only its varactor string loads the bias
xvco outp outn vosc_ctrl 0 0 0 vdd vosc_tail vbias_var vdd 0 vco
xcoil outp outn vdd 0 coil
vosc_ctrl vosc_ctrl 0 0.85
vosc_tail vosc_tail 0 0

.control
set num_threads=1
foreach supply 1.71 1.89
  echo "bias_temp: sweep -40 to 125 C at $supply V"
  alter vdd dc = $supply
  alter ven dc = $supply
  dc temp -40 125 5
  let last = length(v(vtap4)) - 1
  foreach tap vtap0 vtap2 vtap4
    let spread_pct = (vecmax(v($tap)) - vecmin(v($tap))) / mean(v($tap)) * 100
    echo "{$tap}_spread_pct = $&spread_pct"
  end
  let icp = i(vm_cp)
  let icp_spread_pct = (vecmax(icp) - vecmin(icp)) / mean(icp) * 100
  let icp_cold_ua = icp[0] * 1e6
  let icp_hot_ua = icp[last] * 1e6
  let vbias_slope_mv_per_c = (v(xvco.var_bias2)[last] - v(xvco.var_bias2)[0]) / 165 * 1e3
  let top_cold = v(vbias_var)[0]
  let top_hot = v(vbias_var)[last]
  let step_cold = v(xvco.var_bias3)[0] - v(xvco.var_bias2)[0]
  let step_hot = v(xvco.var_bias3)[last] - v(xvco.var_bias2)[last]
  echo "icp_spread_pct = $&icp_spread_pct"
  echo "icp_cold_ua = $&icp_cold_ua"
  echo "icp_hot_ua = $&icp_hot_ua"
  echo "vbias_slope_mv_per_c = $&vbias_slope_mv_per_c"
  echo "vbias_var_cold = $&top_cold"
  echo "vbias_var_hot = $&top_hot"
  echo "string_step_cold = $&step_cold"
  echo "string_step_hot = $&step_hot"
  destroy all
end
.endc
.end
