* PLL analog top
.subckt pll_top ref_in ck ck90 refclk fb fbclk late vctrl band0 band1 band2 band3
+ trim0 trim1 trim2 trim3 trim4 force tap0 tap1 tap2 p0 p1 p2 win bias_en
+ cal_en cal_clr calq0 calq1 calq2 calq3 vdd vss

* bias and reference
xbias bias_en ibias_vco ibias_div ibias_ck ibias_ck90 ibias_fb ibias_dmy ibias_cp
+ vtap0 vtap1 vtap2 vtap3 vtap4 vbias_var vdd vss bias
xrefbuf ref_in refclk vdd vss refbuf

* detector, pump and filter
xpfd refclk fb win up upb dn dnb late vdd vss pfd
xcp up upb dn dnb vctrl trim0 trim1 trim2 trim3 trim4 force tap0 tap1 tap2 ibias_cp
+ vtap0 vtap1 vtap2 vtap3 vtap4 vdd vss cp
xlpf vctrl force vdd vss lpf

* oscillator
xvco outp outn vctrl band0 band1 band2 band3 ibias_vco vbias_var vdd vss vco
xcoil outp outn vdd vss coil

* quadrature divider with the fbclk buffer on I and its dummy on Q
xdivq outp outn ck ck90 ip in qp qn ibias_div ibias_ck ibias_ck90 vdd vss divq
xbuffb ip in fbclk ibias_fb vdd vss cml2cmos
xbufdmy qp qn dmy ibias_dmy vdd vss cml2cmos

* feedback divider and calibration counter
xmmd fbclk p0 p1 p2 fb vdd vss mmd
xcalcnt fbclk cal_en cal_clr calq0 calq1 calq2 calq3 vdd vss calcnt

* wire estimates between blocks
cw_outp outp vss 8f $ wire estimate, 80 um of met3 from the tank to the divider
cw_outn outn vss 8f $ wire estimate, 80 um of met3 from the tank to the divider
cw_vctrl vctrl vss 10f $ wire estimate, 100 um of met2 from filter to pump and varactors
cw_fbclk fbclk vss 12f $ wire estimate, 120 um of met2 to the divider and counter
cw_fb fb vss 8f $ wire estimate, 80 um of met2 from the divider to the detector
cw_refclk refclk vss 8f $ wire estimate, 80 um of met2 from the receiver to the detector
* The I and Q wires inside divq come with its layout, so these estimates cover only the run
* from the divq pins out to the fbclk and dummy buffers.
cw_ip ip vss 3f $ wire estimate, 30 um of met2 from divq to the fbclk buffer
cw_in in vss 3f $ wire estimate, 30 um of met2 from divq to the fbclk buffer
cw_qp qp vss 3f $ wire estimate, 30 um of met2 from divq to the dummy buffer
cw_qn qn vss 3f $ wire estimate, 30 um of met2 from divq to the dummy buffer
.ends pll_top
