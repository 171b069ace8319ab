* VCO drift with band and bias held
*cells: coil vco div2_cml bias

* supplies and bias
vsupply vdd 0 {vdd}
ven en 0 {vdd}
xbias en ibias_vco ibias_div ibias_ck ibias_ck90 ibias_fb ibias_dmy ibias_cp
+ vtap0 vtap1 vtap2 vtap3 vtap4 vbias_var vdd 0 bias
rck ibias_ck 0 10k
rck90 ibias_ck90 0 10k
rfb ibias_fb 0 10k
rdmy ibias_dmy 0 10k
rcp ibias_cp 0 10k
vctrl_src vctrl 0 0.5

* band 8
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 {vdd}

* oscillator and its load
xvco outp outn vctrl band0 band1 band2 band3 ibias_vco vbias_var vdd 0 vco
xcoil outp outn vdd 0 coil
xdiv outp outn ip in qp qn ibias_div vdd 0 div2_cml
* wire estimate, tank to divider clock inputs
cwire_p outp 0 20f
* wire estimate, tank to divider clock inputs
cwire_n outn 0 20f

* start-up kick, 0.1 pC into the tank
ikick outn outp pulse(0 2m 20p 10p 10p 40p 1)

.options method=trap
.control
set num_threads=1
foreach celsius -40 125
  option temp=$celsius
  tran 8.33p 30n 0 8.33p
  let vd = v(outp) - v(outn)
  meas tran t_start when vd=0 rise=30
  meas tran t_stop when vd=0 rise=50
  let f_mhz = 20/(t_stop - t_start)/1e6
  print f_mhz v(vbias_var)[0]
end
.endc
.end
