* VCO transient at one band and control voltage
*cells: coil vco div2_cml bias
.param band=8 vctrl=0.85

* supplies and bias cell
vsupply vdd 0 {vdd}
vload vdd_load 0 {vdd}
xbias vdd_load ibias ibias_div ibias_ck ibias_ck90 ibias_fb ibias_dmy ibias_cp
+ vtap0 vtap1 vtap2 vtap3 vtap4 vbias_var vdd_load 0 bias
xm_ck ibias_ck ibias_ck 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm_ck90 ibias_ck90 ibias_ck90 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm_fb ibias_fb ibias_fb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm_dmy ibias_dmy ibias_dmy 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm_cp ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=80 l=2 nf=5 ad=13.92 as=13.92 pd=97.74 ps=97.74
vctrl_src ctrl_src 0 {vctrl}
rctrl_src ctrl_src vctrl 1k

* band code
vband0 band0 0 {vdd*(floor(band/1)-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}

* oscillator and its load
xvco outp outn vctrl band0 band1 band2 band3 ibias vbias_var vdd 0 vco
xcoil outp outn vdd 0 coil
xdiv outp outn ip in qp qn ibias_div vdd_load 0 div2_cml
* wire estimate, tank to divider clock inputs
cwire_p outp 0 20f
* wire estimate, tank to divider clock inputs
cwire_n outn 0 20f

* start-up kick, 0.1 pC into the tank
ikick outn outp pulse(0 2m 20p 10p 10p 40p 1)
.options method=trap

.control
set num_threads=1
tran 8.33p 30n 0 8.33p

* frequency over 20 cycles after 30
let vd = v(outp) - v(outn)
meas tran t_start when vd=0 rise=30
meas tran t_stop when vd=0 rise=50
let f_ghz = 20 / (t_stop - t_start) / 1e9

* swing and supply
meas tran vdiff_peak max vd from=t_start to=t_stop
meas tran outp_max max v(outp) from=t_start to=t_stop
meas tran outp_min min v(outp) from=t_start to=t_stop
let supply_power = -v(vdd) * i(vsupply)
meas tran p_avg avg supply_power from=t_start to=t_stop
let power_mw = p_avg * 1e3

* device stress
let vds_pair = v(outp) - v(xvco.tail)
let vgs_pair = v(outn) - v(xvco.tail)
let var_low = v(xvco.var_p0) - v(vctrl)
let var_high = v(xvco.var_p4) - v(vctrl)
let bank_vdg = v(xvco.bank_p0) - v(band0)
meas tran vds_peak max vds_pair from=t_start to=t_stop
meas tran vgs_peak max vgs_pair from=t_start to=t_stop
meas tran var_max max var_high from=t_start to=t_stop
meas tran var_min min var_low from=t_start to=t_stop
meas tran bank_max max bank_vdg from=t_start to=t_stop
meas tran bank_min min v(xvco.bank_p0) from=t_start to=t_stop

echo "f_ghz = $&f_ghz"
echo "vdiff_peak = $&vdiff_peak"
echo "outp_max = $&outp_max"
echo "outp_min = $&outp_min"
echo "power_mw = $&power_mw"
echo "vgd_pair_peak = $&vdiff_peak"
echo "vds_pair_peak = $&vds_peak"
echo "vgs_pair_peak = $&vgs_peak"
echo "varactor_min = $&var_min"
echo "varactor_max = $&var_max"
echo "bank_vdg_peak = $&bank_max"
echo "bank_min = $&bank_min"
.endc
.end
