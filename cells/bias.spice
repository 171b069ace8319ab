* Constant-gm bias and reference ladder
.subckt bias en ibias_vco ibias_div ibias_ck ibias_ck90 ibias_fb ibias_dmy ibias_cp
+ vtap0 vtap1 vtap2 vtap3 vtap4 vbias_var vdd vss

* enable inverter
xm_en_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xm_en_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter

* core, beta multiplier with K = 8
xm_core_n1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ diode, near weak inversion at 50 uA
xm_core_n2 pc nb source_n2 vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ 8x xm_core_n1 in equal fingers
xr_core source_n2 vss vss sky130_fd_pr__res_high_po_1p41 l=10.19 $ sets 50 uA
xm_core_p1 cas_1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ unit mirror device, 50 uA at 0.2 V overdrive
xm_core_c1 nb pc cas_1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ unit cascode
xm_core_p2 cas_2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ unit mirror device
xm_core_c2 pb pc cas_2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ unit cascode

* The drop across xr_cascode sets the cascode gate below pb, which keeps every mirror device
* at the same drain voltage as xm_core_p2 without a separate bias branch.
xr_cascode pb pc vss sky130_fd_pr__res_high_po_1p41 l=13 $ about 0.15 V at 50 uA

* start-up
xm_sense start_b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter unit, four times the pull-down or more once the core runs
xm_sink_1 start_b en sink_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-down, four in series for about 2 uA
xm_sink_2 sink_1 en sink_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xm_sink_1
xm_sink_3 sink_2 en sink_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xm_sink_1
xm_sink_4 sink_3 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xm_sink_1
xm_hold start_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps xm_kick off while disabled
xm_kick nb start_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pushes current into the diode until the core runs

* disable
xm_off_pb pb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the mirror gates to vdd
xm_off_pc pc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the cascode gates to vdd
xm_off_nb nb en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds the diode

* outputs
xm_vco_p cas_vco pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ unit mirror device
xm_vco_c ibias_vco pc cas_vco vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ unit cascode
xm_div_p cas_div pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ unit mirror device
xm_div_c ibias_div pc cas_div vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ unit cascode
xm_ck_p cas_ck pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ unit mirror device
xm_ck_c ibias_ck pc cas_ck vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ unit cascode
xm_ck90_p cas_ck90 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ unit mirror device
xm_ck90_c ibias_ck90 pc cas_ck90 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ unit cascode
xm_fb_p cas_fb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ unit mirror device
xm_fb_c ibias_fb pc cas_fb vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ unit cascode
xm_dmy_p cas_dmy pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ unit mirror device
xm_dmy_c ibias_dmy pc cas_dmy vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ unit cascode
xm_cp_p cas_cp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ unit mirror device
xm_cp_c ibias_cp pc cas_cp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ unit cascode

* ladder feed
* The ladder top is V_ref (vtap4), 100 uA into 23 units, so the taps follow the
* sheet resistance while their ratios stay fixed.
xm_ladder_a vtap4 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ unit without cascode to keep headroom at ss
xm_ladder_b vtap4 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ second unit, 100 uA into the ladder

* ladder, 23 units of 500 Ohm
xr_ladder_1 ladder_1 vss vss sky130_fd_pr__res_high_po_5p73 l=6.45 $ unit, 50 mV at 100 uA
xr_ladder_2 ladder_2 ladder_1 vss sky130_fd_pr__res_high_po_5p73 l=6.45 $ unit
xr_ladder_3 ladder_3 ladder_2 vss sky130_fd_pr__res_high_po_5p73 l=6.45 $ unit
xr_ladder_4 ladder_4 ladder_3 vss sky130_fd_pr__res_high_po_5p73 l=6.45 $ unit
xr_ladder_5 ladder_5 ladder_4 vss sky130_fd_pr__res_high_po_5p73 l=6.45 $ unit
xr_ladder_6 ladder_6 ladder_5 vss sky130_fd_pr__res_high_po_5p73 l=6.45 $ unit
xr_ladder_7 ladder_7 ladder_6 vss sky130_fd_pr__res_high_po_5p73 l=6.45 $ unit
xr_ladder_8 ladder_8 ladder_7 vss sky130_fd_pr__res_high_po_5p73 l=6.45 $ unit
xr_ladder_9 ladder_9 ladder_8 vss sky130_fd_pr__res_high_po_5p73 l=6.45 $ unit
xr_ladder_10 ladder_10 ladder_9 vss sky130_fd_pr__res_high_po_5p73 l=6.45 $ unit
xr_ladder_11 vtap0 ladder_10 vss sky130_fd_pr__res_high_po_5p73 l=6.45 $ unit
xr_ladder_12 ladder_12 vtap0 vss sky130_fd_pr__res_high_po_5p73 l=6.45 $ unit
xr_ladder_13 ladder_13 ladder_12 vss sky130_fd_pr__res_high_po_5p73 l=6.45 $ unit
xr_ladder_14 vtap1 ladder_13 vss sky130_fd_pr__res_high_po_5p73 l=6.45 $ unit
xr_ladder_15 ladder_15 vtap1 vss sky130_fd_pr__res_high_po_5p73 l=6.45 $ unit
xr_ladder_16 ladder_16 ladder_15 vss sky130_fd_pr__res_high_po_5p73 l=6.45 $ unit
xr_ladder_17 vtap2 ladder_16 vss sky130_fd_pr__res_high_po_5p73 l=6.45 $ unit
xr_ladder_18 ladder_18 vtap2 vss sky130_fd_pr__res_high_po_5p73 l=6.45 $ unit
xr_ladder_19 ladder_19 ladder_18 vss sky130_fd_pr__res_high_po_5p73 l=6.45 $ unit
xr_ladder_20 vtap3 ladder_19 vss sky130_fd_pr__res_high_po_5p73 l=6.45 $ unit
xr_ladder_21 ladder_21 vtap3 vss sky130_fd_pr__res_high_po_5p73 l=6.45 $ unit
xr_ladder_22 vbias_var ladder_21 vss sky130_fd_pr__res_high_po_5p73 l=6.45 $ unit
xr_ladder_23 vtap4 vbias_var vss sky130_fd_pr__res_high_po_5p73 l=6.45 $ unit

* varactor bias filter
xc_var vbias_var vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, with the ladder puts the noise corner near 5 MHz
.ends bias
