* LC VCO core
.subckt vco outp outn vctrl band0 band1 band2 band3 ibias vbias_var vdd vss

* tail bias
xm_diode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 50 uA diode, 0.5 um for low flicker
xr_bias_filter ibias tail_gate vss sky130_fd_pr__res_high_po_0p35 l=16 $ 15 kOhm, filters the diode noise above 13 MHz
xc_bias_filter tail_gate vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.81 pF, with xr_bias_filter a 12 ns time constant
xm_tail tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=190 l=0.5 nf=76 ad=27.55 as=28.275 pd=212.04 ps=217.62 $ 76 diode fingers, 3.7 mA at tt and 3.3 mA at ss for a start-up margin of 2 at ss

* cross-coupled pair
xm_pair_p outp outn tail vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86 $ wide for gm at the tail current, 22 mS at ss
xm_pair_n outn outp tail vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86 $ matches xm_pair_p

* fixed tank capacitance
xc_fixed outp outn sky130_fd_pr__cap_mim_m3_1 w=26.94 l=26.94 $ 1.47 pF, puts the band set 2.19 to 2.61 GHz at tt with the wide pair and the compensation pair

* varactor bias string
* vbias_var arrives as a current, so every group sits a fixed number of resistor drops
* above var_bias0, with no path from vdd. The top group stays 0.2 V below vdd cold at
* 1.71 V, which limits the spacing.
xr_string_4 vbias_var var_bias3 vss sky130_fd_pr__res_high_po_0p35 l=5.78 $ 6.25 kOhm, 0.25 V a step at 40 uA
xr_string_3 var_bias3 var_bias2 vss sky130_fd_pr__res_high_po_0p35 l=5.78 $ matches xr_string_4
xr_string_2 var_bias2 var_bias1 vss sky130_fd_pr__res_high_po_0p35 l=5.78 $ matches xr_string_4
xr_string_1 var_bias1 var_bias0 vss sky130_fd_pr__res_high_po_0p35 l=5.78 $ matches xr_string_4

* string foot
* The foot is a tapped resistor, so var_bias0 stays near 0.51 V and every group holds its bias
* within 20 mV from -40 to 125 C. The PNPs hang from var_bias1 behind a large resistor, so they
* take only 0.2 to 2 uA of the string current, and var_foot follows their Vbe at about -1.7 mV/C
* to drive the compensation pair.
xr_foot_a var_bias0 var_tc vss sky130_fd_pr__res_high_po_0p35 l=1.1 $ 1.9 kOhm, puts var_tc 75 mV under var_bias0
xr_foot_b var_tc vss vss sky130_fd_pr__res_high_po_0p35 l=10.9 $ 10.6 kOhm, 0.43 V at var_tc and 0.51 V at var_bias0 at 27 C
xr_foot_diode var_bias1 var_foot vss sky130_fd_pr__res_high_po_0p35 l=150 $ 134 kOhm, keeps the PNP share small so that the groups stay flat
xq_foot_1 vss vss var_foot sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of four unit emitters, about 0.9 uA in all at 27 C
xq_foot_2 vss vss var_foot sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of four unit emitters
xq_foot_3 vss vss var_foot sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of four unit emitters
xq_foot_4 vss vss var_foot sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of four unit emitters
xc_string var_bias2 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, holds the middle node while the band drivers switch

* varactor groups, AC-coupled
* Five groups biased 0.25 V apart spread the C-V step over the control range. The hvt
* varactor is used because its transition moves by 0.07 V at the ss and ff corners,
* against 0.11 V for the lvt one. The end groups are heavier to hold the slope out to the
* window edges, and the second and fourth are light because they overlap their neighbours.
* vm counts cells inside the kit model and keeps one instance a group, because every
* varactor instance costs as much CPU as a transistor.
xc_couple_p0 outp var_p0 sky130_fd_pr__cap_mim_m3_1 w=16.23 l=16.23 $ 0.53 pF, three times the group maximum
xr_var_p0 var_p0 var_bias0 vss sky130_fd_pr__res_high_po_0p35 l=21.5 $ 20 kOhm, 6 ns bias settling, 2% of the tank loss
xv_p0 var_p0 vctrl vss sky130_fd_pr__cap_var_hvt w=5.8 l=0.5 vm=7 $ 7 cells, bottom group, one more for the ff corner
xc_couple_n0 outn var_n0 sky130_fd_pr__cap_mim_m3_1 w=16.23 l=16.23 $ matches xc_couple_p0
xr_var_n0 var_n0 var_bias0 vss sky130_fd_pr__res_high_po_0p35 l=21.5 $ matches xr_var_p0
xv_n0 var_n0 vctrl vss sky130_fd_pr__cap_var_hvt w=5.8 l=0.5 vm=7 $ matches xv_p0
xc_couple_p1 outp var_p1 sky130_fd_pr__cap_mim_m3_1 w=10.63 l=10.63 $ 0.23 pF, three times the group maximum
xr_var_p1 var_p1 var_bias1 vss sky130_fd_pr__res_high_po_0p35 l=21.5 $ 20 kOhm, 6 ns bias settling, 2% of the tank loss
xv_p1 var_p1 vctrl vss sky130_fd_pr__cap_var_hvt w=5.8 l=0.5 vm=3 $ 3 cells, light inner group
xc_couple_n1 outn var_n1 sky130_fd_pr__cap_mim_m3_1 w=10.63 l=10.63 $ matches xc_couple_p1
xr_var_n1 var_n1 var_bias1 vss sky130_fd_pr__res_high_po_0p35 l=21.5 $ matches xr_var_p1
xv_n1 var_n1 vctrl vss sky130_fd_pr__cap_var_hvt w=5.8 l=0.5 vm=3 $ matches xv_p1
xc_couple_p2 outp var_p2 sky130_fd_pr__cap_mim_m3_1 w=13.72 l=13.72 $ 0.38 pF, three times the group maximum
xr_var_p2 var_p2 var_bias2 vss sky130_fd_pr__res_high_po_0p35 l=21.5 $ 20 kOhm, 6 ns bias settling, 2% of the tank loss
xv_p2 var_p2 vctrl vss sky130_fd_pr__cap_var_hvt w=5.8 l=0.5 vm=5 $ 5 cells, middle group
xc_couple_n2 outn var_n2 sky130_fd_pr__cap_mim_m3_1 w=13.72 l=13.72 $ matches xc_couple_p2
xr_var_n2 var_n2 var_bias2 vss sky130_fd_pr__res_high_po_0p35 l=21.5 $ matches xr_var_p2
xv_n2 var_n2 vctrl vss sky130_fd_pr__cap_var_hvt w=5.8 l=0.5 vm=5 $ matches xv_p2
xc_couple_p3 outp var_p3 sky130_fd_pr__cap_mim_m3_1 w=10.63 l=10.63 $ 0.23 pF, three times the group maximum
xr_var_p3 var_p3 var_bias3 vss sky130_fd_pr__res_high_po_0p35 l=21.5 $ 20 kOhm, 6 ns bias settling, 2% of the tank loss
xv_p3 var_p3 vctrl vss sky130_fd_pr__cap_var_hvt w=5.8 l=0.5 vm=3 $ 3 cells, light inner group
xc_couple_n3 outn var_n3 sky130_fd_pr__cap_mim_m3_1 w=10.63 l=10.63 $ matches xc_couple_p3
xr_var_n3 var_n3 var_bias3 vss sky130_fd_pr__res_high_po_0p35 l=21.5 $ matches xr_var_p3
xv_n3 var_n3 vctrl vss sky130_fd_pr__cap_var_hvt w=5.8 l=0.5 vm=3 $ matches xv_p3
xc_couple_p4 outp var_p4 sky130_fd_pr__cap_mim_m3_1 w=15.03 l=15.03 $ 0.45 pF, three times the group maximum
xr_var_p4 var_p4 vbias_var vss sky130_fd_pr__res_high_po_0p35 l=21.5 $ 20 kOhm, 6 ns bias settling, 2% of the tank loss
xv_p4 var_p4 vctrl vss sky130_fd_pr__cap_var_hvt w=5.8 l=0.5 vm=6 $ 6 cells, end group
xc_couple_n4 outn var_n4 sky130_fd_pr__cap_mim_m3_1 w=15.03 l=15.03 $ matches xc_couple_p4
xr_var_n4 var_n4 vbias_var vss sky130_fd_pr__res_high_po_0p35 l=21.5 $ matches xr_var_p4
xv_n4 var_n4 vctrl vss sky130_fd_pr__cap_var_hvt w=5.8 l=0.5 vm=6 $ matches xv_p4

* temperature compensation pair
* As the die warms, the cross-coupled pair, the open bank switches and the divider add
* capacitance, and at a fixed varactor state the tank falls by 0.3% (band 15) to 0.5% (band 0)
* from -40 to 125 C. A slope on the group bias only slides the C-V curve along vctrl: the lock
* point then holds but its Kvco does not, and a part trimmed cold and run hot loses bandwidth.
* This pair takes out the frequency change itself. Its tank side sits at var_foot and its other
* side at var_tc, so it sees 0.30 V of accumulation at -40 C and 0.03 V at 125 C, on the steep
* part of the C-V curve, and gives up capacitance as the die warms. Neither node sees vctrl or vdd.
xc_couple_pt outp var_pt sky130_fd_pr__cap_mim_m3_1 w=17.35 l=17.35 $ 0.61 pF, three times the pair maximum
xr_var_pt var_pt var_foot vss sky130_fd_pr__res_high_po_0p35 l=50 $ 46 kOhm, light load on the tank, the bias need only follow temperature
xv_pt var_pt var_tc vss sky130_fd_pr__cap_var_hvt w=5.8 l=0.5 vm=8 $ 8 cells, leave +0.3 MHz at band 0 and +4.0 MHz at band 15 from -40 to 125 C at tt and 0.85 V
xc_couple_nt outn var_nt sky130_fd_pr__cap_mim_m3_1 w=17.35 l=17.35 $ matches xc_couple_pt
xr_var_nt var_nt var_foot vss sky130_fd_pr__res_high_po_0p35 l=50 $ matches xr_var_pt
xv_nt var_nt var_tc vss sky130_fd_pr__cap_var_hvt w=5.8 l=0.5 vm=8 $ matches xv_pt

* band switch bias from the string
* A set band bit closes its switch and adds capacitance, so code 0 is the highest frequency.
* Open switches sit at the middle group bias rather than vdd to keep their drain-gate peak near 1.8 V.
xm_drive_p0 drive0 band0 var_bias2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds open switches at the middle group bias, no static current
xm_drive_n0 drive0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds closed switches
xm_drive_p1 drive1 band1 var_bias2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds open switches at the middle group bias, no static current
xm_drive_n1 drive1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds closed switches
xm_drive_p2 drive2 band2 var_bias2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds open switches at the middle group bias, no static current
xm_drive_n2 drive2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds closed switches
xm_drive_p3 drive3 band3 var_bias2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds open switches at the middle group bias, no static current
xm_drive_n3 drive3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds closed switches

* band bit 0
xc_bank_p0 outp bank_p0 sky130_fd_pr__cap_mim_m3_1 w=6.750 l=6.750 $ 95 fF, 1x the bank step
xc_bank_n0 outn bank_n0 sky130_fd_pr__cap_mim_m3_1 w=6.750 l=6.750 $ matches xc_bank_p0
xm_switch0 bank_p0 band0 bank_n0 vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74 $ 1x the bank unit, same Ron x C in every bit
xr_bank_p0 bank_p0 drive0 vss sky130_fd_pr__res_high_po_0p35 l=50 $ 46 kOhm, light load on an open branch
xr_bank_n0 bank_n0 drive0 vss sky130_fd_pr__res_high_po_0p35 l=50 $ matches xr_bank_p0

* band bit 1
xc_bank_p1 outp bank_p1 sky130_fd_pr__cap_mim_m3_1 w=9.608 l=9.608 $ 190 fF, 2x the bank step
xc_bank_n1 outn bank_n1 sky130_fd_pr__cap_mim_m3_1 w=9.608 l=9.608 $ matches xc_bank_p1
xm_switch1 bank_p1 band1 bank_n1 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=8 ad=4.06 as=5.075 pd=30.32 ps=37.9 $ 2x the bank unit, same Ron x C in every bit
xr_bank_p1 bank_p1 drive1 vss sky130_fd_pr__res_high_po_0p35 l=50 $ 46 kOhm, light load on an open branch
xr_bank_n1 bank_n1 drive1 vss sky130_fd_pr__res_high_po_0p35 l=50 $ matches xr_bank_p1

* band bit 2
xc_bank_p2 outp bank_p2 sky130_fd_pr__cap_mim_m3_1 w=13.650 l=13.650 $ 381 fF, 4x the bank step
xc_bank_n2 outn bank_n2 sky130_fd_pr__cap_mim_m3_1 w=13.650 l=13.650 $ matches xc_bank_p2
xm_switch2 bank_p2 band2 bank_n2 vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.15 nf=16 ad=8.12 as=9.135 pd=60.64 ps=68.22 $ 4x the bank unit, same Ron x C in every bit
xr_bank_p2 bank_p2 drive2 vss sky130_fd_pr__res_high_po_0p35 l=50 $ 46 kOhm, light load on an open branch
xr_bank_n2 bank_n2 drive2 vss sky130_fd_pr__res_high_po_0p35 l=50 $ matches xr_bank_p2

* band bit 3
xc_bank_p3 outp bank_p3 sky130_fd_pr__cap_mim_m3_1 w=19.366 l=19.366 $ 762 fF, 8x the bank step
xc_bank_n3 outn bank_n3 sky130_fd_pr__cap_mim_m3_1 w=19.366 l=19.366 $ matches xc_bank_p3
xm_switch3 bank_p3 band3 bank_n3 vss sky130_fd_pr__nfet_01v8_lvt w=112 l=0.15 nf=32 ad=16.24 as=17.25 pd=121.3 ps=128.9 $ 8x the bank unit, same Ron x C in every bit
xr_bank_p3 bank_p3 drive3 vss sky130_fd_pr__res_high_po_0p35 l=50 $ 46 kOhm, light load on an open branch
xr_bank_n3 bank_n3 drive3 vss sky130_fd_pr__res_high_po_0p35 l=50 $ matches xr_bank_p3

.ends vco
