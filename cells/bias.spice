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

* reference core
* The amplifier holds ref_a and ref_b equal, so each branch carries delta-Vbe over
* xr_ptat plus Vbe over xr_ctat. The current has a flat numerator over a res_high_po
* denominator and feeds the oscillator tail and the varactor branch.
xq_ref_a vss vss ref_a sky130_fd_pr__pnp_05v5_W3p40L3p40 $ unit emitter
xr_ctat_a ref_a vss vss sky130_fd_pr__res_high_po_0p35 l=148.1 $ Vbe over it, cancels the PTAT slope
xr_ptat ref_b ref_q vss sky130_fd_pr__res_high_po_0p35 l=12.48 $ delta-Vbe of ln 8 over it
xq_ref_b1 vss vss ref_q sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight unit emitters
xq_ref_b2 vss vss ref_q sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight unit emitters
xq_ref_b3 vss vss ref_q sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight unit emitters
xq_ref_b4 vss vss ref_q sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight unit emitters
xq_ref_b5 vss vss ref_q sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight unit emitters
xq_ref_b6 vss vss ref_q sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight unit emitters
xq_ref_b7 vss vss ref_q sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight unit emitters
xq_ref_b8 vss vss ref_q sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight unit emitters
* Make xr_ctat_b 10% shorter than xr_ctat_a. With both emitters off the amplifier then
* sees ref_b low and raises the current, so the core leaves the zero state by itself.
xr_ctat_b ref_b vss vss sky130_fd_pr__res_high_po_0p35 l=133.3 $ 10% below xr_ctat_a
xm_ref_pa ref_a ref_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ reference unit, 10 uA
xm_ref_pb ref_b ref_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ reference unit

* reference amplifier
* The amplifier drives xm_amp_drive, which pulls the current through the diode
* xm_ref_diode, so ref_p keeps a diode's level and the amplifier output stays low
* and inside its range at every corner.
xm_amp_tail amp_tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter of a core unit, about 12 uA
xm_amp_a amp_mirror ref_a amp_tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ pmos input for a common mode down to 0.5 V hot
xm_amp_b amp_out ref_b amp_tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matches xm_amp_a
xm_amp_load amp_mirror amp_mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long load for gain and low offset
xm_amp_out amp_out amp_mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xm_amp_load
xc_amp amp_out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, dominant pole of the core loop
xm_amp_drive ref_p amp_out vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sinks one reference unit
xm_ref_diode ref_p ref_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ reference unit, diode

* reference disable
xm_off_ref_p ref_p en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the reference mirror gates to vdd

* oscillator tail current
* Take the tail from the reference core rather than the beta multiplier, whose current rises
* by half from -40 to 125 C. The tank amplitude then stays put and a frozen band drifts by
* under 3 MHz over temperature.
xm_vco ibias_vco ref_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=51.3 l=2 nf=10 ad=7.44 as=8.927 pd=53.76 ps=64.51 $ 5.13 reference units, 49 uA at 27 C

* pump unit current
* Take Iu from the trim core, whose resistors are cut like Rz, so that Iu stays within
* 3% over temperature and Icp Rz still holds.
xm_cp ibias_cp trim_ref_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=51.3 l=2 nf=10 ad=7.44 as=8.927 pd=53.76 ps=64.51 $ 5.13 trim units, 49 uA at 27 C

* ladder feed
* The ladder top is V_ref (vtap4), twelve trim units into 23 resistor units, so the taps
* share the pump's numerator and the trim sets Icp Rz Kvco as a ratio of like resistors.
xm_ladder vtap4 trim_ref_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5 $ twelve trim units, 117 uA into 9.85 kOhm

* ladder, 23 units of 428 Ohm, each cut into four segments like the trim core
xr_ladder_1 ladder_1 ladder_1s1 vss sky130_fd_pr__res_high_po_5p73 l=0.5 $ unit, 50 mV at 117 uA
xr_ladder_1a ladder_1s1 ladder_1s2 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_1b ladder_1s2 ladder_1s3 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_1c ladder_1s3 vss vss sky130_fd_pr__res_high_po_5p73 l=1.083
xr_ladder_2 ladder_2 ladder_2s1 vss sky130_fd_pr__res_high_po_5p73 l=0.5 $ unit
xr_ladder_2a ladder_2s1 ladder_2s2 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_2b ladder_2s2 ladder_2s3 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_2c ladder_2s3 ladder_1 vss sky130_fd_pr__res_high_po_5p73 l=1.083
xr_ladder_3 ladder_3 ladder_3s1 vss sky130_fd_pr__res_high_po_5p73 l=0.5 $ unit
xr_ladder_3a ladder_3s1 ladder_3s2 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_3b ladder_3s2 ladder_3s3 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_3c ladder_3s3 ladder_2 vss sky130_fd_pr__res_high_po_5p73 l=1.083
xr_ladder_4 ladder_4 ladder_4s1 vss sky130_fd_pr__res_high_po_5p73 l=0.5 $ unit
xr_ladder_4a ladder_4s1 ladder_4s2 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_4b ladder_4s2 ladder_4s3 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_4c ladder_4s3 ladder_3 vss sky130_fd_pr__res_high_po_5p73 l=1.083
xr_ladder_5 ladder_5 ladder_5s1 vss sky130_fd_pr__res_high_po_5p73 l=0.5 $ unit
xr_ladder_5a ladder_5s1 ladder_5s2 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_5b ladder_5s2 ladder_5s3 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_5c ladder_5s3 ladder_4 vss sky130_fd_pr__res_high_po_5p73 l=1.083
xr_ladder_6 ladder_6 ladder_6s1 vss sky130_fd_pr__res_high_po_5p73 l=0.5 $ unit
xr_ladder_6a ladder_6s1 ladder_6s2 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_6b ladder_6s2 ladder_6s3 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_6c ladder_6s3 ladder_5 vss sky130_fd_pr__res_high_po_5p73 l=1.083
xr_ladder_7 ladder_7 ladder_7s1 vss sky130_fd_pr__res_high_po_5p73 l=0.5 $ unit
xr_ladder_7a ladder_7s1 ladder_7s2 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_7b ladder_7s2 ladder_7s3 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_7c ladder_7s3 ladder_6 vss sky130_fd_pr__res_high_po_5p73 l=1.083
xr_ladder_8 ladder_8 ladder_8s1 vss sky130_fd_pr__res_high_po_5p73 l=0.5 $ unit
xr_ladder_8a ladder_8s1 ladder_8s2 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_8b ladder_8s2 ladder_8s3 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_8c ladder_8s3 ladder_7 vss sky130_fd_pr__res_high_po_5p73 l=1.083
xr_ladder_9 ladder_9 ladder_9s1 vss sky130_fd_pr__res_high_po_5p73 l=0.5 $ unit
xr_ladder_9a ladder_9s1 ladder_9s2 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_9b ladder_9s2 ladder_9s3 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_9c ladder_9s3 ladder_8 vss sky130_fd_pr__res_high_po_5p73 l=1.083
xr_ladder_10 ladder_10 ladder_10s1 vss sky130_fd_pr__res_high_po_5p73 l=0.5 $ unit
xr_ladder_10a ladder_10s1 ladder_10s2 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_10b ladder_10s2 ladder_10s3 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_10c ladder_10s3 ladder_9 vss sky130_fd_pr__res_high_po_5p73 l=1.083
xr_ladder_11 vtap0 ladder_11s1 vss sky130_fd_pr__res_high_po_5p73 l=0.5 $ unit
xr_ladder_11a ladder_11s1 ladder_11s2 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_11b ladder_11s2 ladder_11s3 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_11c ladder_11s3 ladder_10 vss sky130_fd_pr__res_high_po_5p73 l=1.083
xr_ladder_12 ladder_12 ladder_12s1 vss sky130_fd_pr__res_high_po_5p73 l=0.5 $ unit
xr_ladder_12a ladder_12s1 ladder_12s2 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_12b ladder_12s2 ladder_12s3 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_12c ladder_12s3 vtap0 vss sky130_fd_pr__res_high_po_5p73 l=1.083
xr_ladder_13 ladder_13 ladder_13s1 vss sky130_fd_pr__res_high_po_5p73 l=0.5 $ unit
xr_ladder_13a ladder_13s1 ladder_13s2 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_13b ladder_13s2 ladder_13s3 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_13c ladder_13s3 ladder_12 vss sky130_fd_pr__res_high_po_5p73 l=1.083
xr_ladder_14 vtap1 ladder_14s1 vss sky130_fd_pr__res_high_po_5p73 l=0.5 $ unit
xr_ladder_14a ladder_14s1 ladder_14s2 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_14b ladder_14s2 ladder_14s3 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_14c ladder_14s3 ladder_13 vss sky130_fd_pr__res_high_po_5p73 l=1.083
xr_ladder_15 ladder_15 ladder_15s1 vss sky130_fd_pr__res_high_po_5p73 l=0.5 $ unit
xr_ladder_15a ladder_15s1 ladder_15s2 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_15b ladder_15s2 ladder_15s3 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_15c ladder_15s3 vtap1 vss sky130_fd_pr__res_high_po_5p73 l=1.083
xr_ladder_16 ladder_16 ladder_16s1 vss sky130_fd_pr__res_high_po_5p73 l=0.5 $ unit
xr_ladder_16a ladder_16s1 ladder_16s2 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_16b ladder_16s2 ladder_16s3 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_16c ladder_16s3 ladder_15 vss sky130_fd_pr__res_high_po_5p73 l=1.083
xr_ladder_17 vtap2 ladder_17s1 vss sky130_fd_pr__res_high_po_5p73 l=0.5 $ unit
xr_ladder_17a ladder_17s1 ladder_17s2 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_17b ladder_17s2 ladder_17s3 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_17c ladder_17s3 ladder_16 vss sky130_fd_pr__res_high_po_5p73 l=1.083
xr_ladder_18 ladder_18 ladder_18s1 vss sky130_fd_pr__res_high_po_5p73 l=0.5 $ unit
xr_ladder_18a ladder_18s1 ladder_18s2 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_18b ladder_18s2 ladder_18s3 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_18c ladder_18s3 vtap2 vss sky130_fd_pr__res_high_po_5p73 l=1.083
xr_ladder_19 ladder_19 ladder_19s1 vss sky130_fd_pr__res_high_po_5p73 l=0.5 $ unit
xr_ladder_19a ladder_19s1 ladder_19s2 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_19b ladder_19s2 ladder_19s3 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_19c ladder_19s3 ladder_18 vss sky130_fd_pr__res_high_po_5p73 l=1.083
xr_ladder_20 vtap3 ladder_20s1 vss sky130_fd_pr__res_high_po_5p73 l=0.5 $ unit
xr_ladder_20a ladder_20s1 ladder_20s2 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_20b ladder_20s2 ladder_20s3 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_20c ladder_20s3 ladder_19 vss sky130_fd_pr__res_high_po_5p73 l=1.083
xr_ladder_21 ladder_21 ladder_21s1 vss sky130_fd_pr__res_high_po_5p73 l=0.5 $ unit
xr_ladder_21a ladder_21s1 ladder_21s2 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_21b ladder_21s2 ladder_21s3 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_21c ladder_21s3 vtap3 vss sky130_fd_pr__res_high_po_5p73 l=1.083
xr_ladder_22 ladder_22 ladder_22s1 vss sky130_fd_pr__res_high_po_5p73 l=0.5 $ unit
xr_ladder_22a ladder_22s1 ladder_22s2 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_22b ladder_22s2 ladder_22s3 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_22c ladder_22s3 ladder_21 vss sky130_fd_pr__res_high_po_5p73 l=1.083
xr_ladder_23 vtap4 ladder_23s1 vss sky130_fd_pr__res_high_po_5p73 l=0.5 $ unit
xr_ladder_23a ladder_23s1 ladder_23s2 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_23b ladder_23s2 ladder_23s3 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xr_ladder_23c ladder_23s3 ladder_22 vss sky130_fd_pr__res_high_po_5p73 l=1.083

* varactor bias current
* vbias_var is a current into the varactor string of the oscillator. Mirror it again
* through a wide diode so that xm_var keeps its current with 0.2 V across it, cold at
* 1.71 V, and cascode the sink to keep the supply out of the copy. The string carries
* four reference units, because its own RC sets how fast vbias_var settles after enable.
xm_var_copy var_cas ref_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ four reference units, 40 uA
xm_var_cas_diode var_cas var_cas var_n vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ stacked diode sets the cascode gate one gate drive up
xm_var_n var_n var_n vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ lvt and wide for a low gate drive under the stack
xm_var_sink var_sink var_n vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matches xm_var_n
xm_var_cas var_p var_cas var_sink vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matches xm_var_cas_diode
xm_var_diode var_p var_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=8 nf=64 ad=92.8 as=95.7 pd=658.6 ps=679.1 $ W/L of 80 holds it near weak inversion at 40 uA, long against the supply

* varactor bias mirror
* Tie the output gate straight to the diode. A series filter resistor on this gate held
* vbias_var about 5 us from its final value after enable, and the mirror pole near 1 MHz
* already filters the current of the diode side.
xm_var vbias_var var_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=8 nf=64 ad=92.8 as=95.7 pd=658.6 ps=679.1 $ matches xm_var_diode, 40 uA
xm_off_var var_p en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shuts the varactor current while disabled

* varactor bias start-up
* Sink extra current from the mirror gate until vbias_var passes the sense inverter's
* threshold, because the cascoded 40 uA alone needs over 1 us to slew the 90 pF of gate.
xm_var_sense_p var_fast vbias_var vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-up puts the threshold near 1 V
xm_var_sense_n var_fast vbias_var vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-down
xm_var_fast var_p var_fast var_fast_en vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 300 uA, the diode limits the pull
xm_var_fast_en var_fast_en en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ no start-up current while disabled

* trim reference core
* A copy of the reference core for the pump and the ladder. Each resistor is a string of
* 0.5 um segments, so that about half of it lies in the contact heads, which carry no
* temperature coefficient in the PDK's model. It then moves about half as much over
* temperature as one long resistor, and Iu with it.
* Keep this block last in the cell. Placed before the oscillator tail, it made the DC
* temperature sweep of bench bias_temp fall into stray solutions at ff.
xq_trim_a vss vss trim_ref_a sky130_fd_pr__pnp_05v5_W3p40L3p40 $ unit emitter
xr_trim_ctat_a_1 trim_ref_a trim_ctat_a_1 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ Vbe over it, 101 segments, cancels the PTAT slope
xr_trim_ctat_a_2 trim_ctat_a_1 trim_ctat_a_2 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_3 trim_ctat_a_2 trim_ctat_a_3 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_4 trim_ctat_a_3 trim_ctat_a_4 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_5 trim_ctat_a_4 trim_ctat_a_5 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_6 trim_ctat_a_5 trim_ctat_a_6 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_7 trim_ctat_a_6 trim_ctat_a_7 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_8 trim_ctat_a_7 trim_ctat_a_8 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_9 trim_ctat_a_8 trim_ctat_a_9 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_10 trim_ctat_a_9 trim_ctat_a_10 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_11 trim_ctat_a_10 trim_ctat_a_11 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_12 trim_ctat_a_11 trim_ctat_a_12 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_13 trim_ctat_a_12 trim_ctat_a_13 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_14 trim_ctat_a_13 trim_ctat_a_14 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_15 trim_ctat_a_14 trim_ctat_a_15 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_16 trim_ctat_a_15 trim_ctat_a_16 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_17 trim_ctat_a_16 trim_ctat_a_17 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_18 trim_ctat_a_17 trim_ctat_a_18 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_19 trim_ctat_a_18 trim_ctat_a_19 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_20 trim_ctat_a_19 trim_ctat_a_20 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_21 trim_ctat_a_20 trim_ctat_a_21 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_22 trim_ctat_a_21 trim_ctat_a_22 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_23 trim_ctat_a_22 trim_ctat_a_23 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_24 trim_ctat_a_23 trim_ctat_a_24 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_25 trim_ctat_a_24 trim_ctat_a_25 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_26 trim_ctat_a_25 trim_ctat_a_26 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_27 trim_ctat_a_26 trim_ctat_a_27 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_28 trim_ctat_a_27 trim_ctat_a_28 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_29 trim_ctat_a_28 trim_ctat_a_29 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_30 trim_ctat_a_29 trim_ctat_a_30 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_31 trim_ctat_a_30 trim_ctat_a_31 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_32 trim_ctat_a_31 trim_ctat_a_32 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_33 trim_ctat_a_32 trim_ctat_a_33 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_34 trim_ctat_a_33 trim_ctat_a_34 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_35 trim_ctat_a_34 trim_ctat_a_35 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_36 trim_ctat_a_35 trim_ctat_a_36 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_37 trim_ctat_a_36 trim_ctat_a_37 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_38 trim_ctat_a_37 trim_ctat_a_38 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_39 trim_ctat_a_38 trim_ctat_a_39 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_40 trim_ctat_a_39 trim_ctat_a_40 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_41 trim_ctat_a_40 trim_ctat_a_41 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_42 trim_ctat_a_41 trim_ctat_a_42 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_43 trim_ctat_a_42 trim_ctat_a_43 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_44 trim_ctat_a_43 trim_ctat_a_44 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_45 trim_ctat_a_44 trim_ctat_a_45 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_46 trim_ctat_a_45 trim_ctat_a_46 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_47 trim_ctat_a_46 trim_ctat_a_47 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_48 trim_ctat_a_47 trim_ctat_a_48 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_49 trim_ctat_a_48 trim_ctat_a_49 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_50 trim_ctat_a_49 trim_ctat_a_50 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_51 trim_ctat_a_50 trim_ctat_a_51 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_52 trim_ctat_a_51 trim_ctat_a_52 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_53 trim_ctat_a_52 trim_ctat_a_53 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_54 trim_ctat_a_53 trim_ctat_a_54 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_55 trim_ctat_a_54 trim_ctat_a_55 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_56 trim_ctat_a_55 trim_ctat_a_56 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_57 trim_ctat_a_56 trim_ctat_a_57 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_58 trim_ctat_a_57 trim_ctat_a_58 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_59 trim_ctat_a_58 trim_ctat_a_59 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_60 trim_ctat_a_59 trim_ctat_a_60 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_61 trim_ctat_a_60 trim_ctat_a_61 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_62 trim_ctat_a_61 trim_ctat_a_62 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_63 trim_ctat_a_62 trim_ctat_a_63 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_64 trim_ctat_a_63 trim_ctat_a_64 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_65 trim_ctat_a_64 trim_ctat_a_65 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_66 trim_ctat_a_65 trim_ctat_a_66 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_67 trim_ctat_a_66 trim_ctat_a_67 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_68 trim_ctat_a_67 trim_ctat_a_68 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_69 trim_ctat_a_68 trim_ctat_a_69 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_70 trim_ctat_a_69 trim_ctat_a_70 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_71 trim_ctat_a_70 trim_ctat_a_71 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_72 trim_ctat_a_71 trim_ctat_a_72 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_73 trim_ctat_a_72 trim_ctat_a_73 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_74 trim_ctat_a_73 trim_ctat_a_74 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_75 trim_ctat_a_74 trim_ctat_a_75 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_76 trim_ctat_a_75 trim_ctat_a_76 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_77 trim_ctat_a_76 trim_ctat_a_77 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_78 trim_ctat_a_77 trim_ctat_a_78 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_79 trim_ctat_a_78 trim_ctat_a_79 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_80 trim_ctat_a_79 trim_ctat_a_80 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_81 trim_ctat_a_80 trim_ctat_a_81 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_82 trim_ctat_a_81 trim_ctat_a_82 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_83 trim_ctat_a_82 trim_ctat_a_83 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_84 trim_ctat_a_83 trim_ctat_a_84 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_85 trim_ctat_a_84 trim_ctat_a_85 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_86 trim_ctat_a_85 trim_ctat_a_86 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_87 trim_ctat_a_86 trim_ctat_a_87 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_88 trim_ctat_a_87 trim_ctat_a_88 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_89 trim_ctat_a_88 trim_ctat_a_89 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_90 trim_ctat_a_89 trim_ctat_a_90 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_91 trim_ctat_a_90 trim_ctat_a_91 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_92 trim_ctat_a_91 trim_ctat_a_92 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_93 trim_ctat_a_92 trim_ctat_a_93 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_94 trim_ctat_a_93 trim_ctat_a_94 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_95 trim_ctat_a_94 trim_ctat_a_95 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_96 trim_ctat_a_95 trim_ctat_a_96 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_97 trim_ctat_a_96 trim_ctat_a_97 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_98 trim_ctat_a_97 trim_ctat_a_98 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_99 trim_ctat_a_98 trim_ctat_a_99 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_100 trim_ctat_a_99 trim_ctat_a_100 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_a_101 trim_ctat_a_100 vss vss sky130_fd_pr__res_high_po_0p35 l=1.206
xr_trim_ptat_1 trim_ref_b trim_ptat_1 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ delta-Vbe of ln 8 over it, nine segments
xr_trim_ptat_2 trim_ptat_1 trim_ptat_2 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ptat_3 trim_ptat_2 trim_ptat_3 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ptat_4 trim_ptat_3 trim_ptat_4 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ptat_5 trim_ptat_4 trim_ptat_5 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ptat_6 trim_ptat_5 trim_ptat_6 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ptat_7 trim_ptat_6 trim_ptat_7 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ptat_8 trim_ptat_7 trim_ptat_8 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ptat_9 trim_ptat_8 trim_ref_q vss sky130_fd_pr__res_high_po_0p35 l=0.728
xq_trim_b1 vss vss trim_ref_q sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight unit emitters
xq_trim_b2 vss vss trim_ref_q sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight unit emitters
xq_trim_b3 vss vss trim_ref_q sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight unit emitters
xq_trim_b4 vss vss trim_ref_q sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight unit emitters
xq_trim_b5 vss vss trim_ref_q sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight unit emitters
xq_trim_b6 vss vss trim_ref_q sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight unit emitters
xq_trim_b7 vss vss trim_ref_q sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight unit emitters
xq_trim_b8 vss vss trim_ref_q sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight unit emitters
xr_trim_ctat_b_1 trim_ref_b trim_ctat_b_1 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ 91 segments, 10% below the first branch
xr_trim_ctat_b_2 trim_ctat_b_1 trim_ctat_b_2 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_3 trim_ctat_b_2 trim_ctat_b_3 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_4 trim_ctat_b_3 trim_ctat_b_4 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_5 trim_ctat_b_4 trim_ctat_b_5 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_6 trim_ctat_b_5 trim_ctat_b_6 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_7 trim_ctat_b_6 trim_ctat_b_7 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_8 trim_ctat_b_7 trim_ctat_b_8 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_9 trim_ctat_b_8 trim_ctat_b_9 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_10 trim_ctat_b_9 trim_ctat_b_10 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_11 trim_ctat_b_10 trim_ctat_b_11 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_12 trim_ctat_b_11 trim_ctat_b_12 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_13 trim_ctat_b_12 trim_ctat_b_13 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_14 trim_ctat_b_13 trim_ctat_b_14 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_15 trim_ctat_b_14 trim_ctat_b_15 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_16 trim_ctat_b_15 trim_ctat_b_16 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_17 trim_ctat_b_16 trim_ctat_b_17 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_18 trim_ctat_b_17 trim_ctat_b_18 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_19 trim_ctat_b_18 trim_ctat_b_19 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_20 trim_ctat_b_19 trim_ctat_b_20 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_21 trim_ctat_b_20 trim_ctat_b_21 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_22 trim_ctat_b_21 trim_ctat_b_22 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_23 trim_ctat_b_22 trim_ctat_b_23 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_24 trim_ctat_b_23 trim_ctat_b_24 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_25 trim_ctat_b_24 trim_ctat_b_25 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_26 trim_ctat_b_25 trim_ctat_b_26 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_27 trim_ctat_b_26 trim_ctat_b_27 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_28 trim_ctat_b_27 trim_ctat_b_28 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_29 trim_ctat_b_28 trim_ctat_b_29 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_30 trim_ctat_b_29 trim_ctat_b_30 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_31 trim_ctat_b_30 trim_ctat_b_31 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_32 trim_ctat_b_31 trim_ctat_b_32 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_33 trim_ctat_b_32 trim_ctat_b_33 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_34 trim_ctat_b_33 trim_ctat_b_34 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_35 trim_ctat_b_34 trim_ctat_b_35 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_36 trim_ctat_b_35 trim_ctat_b_36 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_37 trim_ctat_b_36 trim_ctat_b_37 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_38 trim_ctat_b_37 trim_ctat_b_38 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_39 trim_ctat_b_38 trim_ctat_b_39 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_40 trim_ctat_b_39 trim_ctat_b_40 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_41 trim_ctat_b_40 trim_ctat_b_41 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_42 trim_ctat_b_41 trim_ctat_b_42 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_43 trim_ctat_b_42 trim_ctat_b_43 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_44 trim_ctat_b_43 trim_ctat_b_44 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_45 trim_ctat_b_44 trim_ctat_b_45 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_46 trim_ctat_b_45 trim_ctat_b_46 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_47 trim_ctat_b_46 trim_ctat_b_47 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_48 trim_ctat_b_47 trim_ctat_b_48 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_49 trim_ctat_b_48 trim_ctat_b_49 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_50 trim_ctat_b_49 trim_ctat_b_50 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_51 trim_ctat_b_50 trim_ctat_b_51 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_52 trim_ctat_b_51 trim_ctat_b_52 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_53 trim_ctat_b_52 trim_ctat_b_53 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_54 trim_ctat_b_53 trim_ctat_b_54 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_55 trim_ctat_b_54 trim_ctat_b_55 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_56 trim_ctat_b_55 trim_ctat_b_56 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_57 trim_ctat_b_56 trim_ctat_b_57 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_58 trim_ctat_b_57 trim_ctat_b_58 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_59 trim_ctat_b_58 trim_ctat_b_59 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_60 trim_ctat_b_59 trim_ctat_b_60 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_61 trim_ctat_b_60 trim_ctat_b_61 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_62 trim_ctat_b_61 trim_ctat_b_62 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_63 trim_ctat_b_62 trim_ctat_b_63 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_64 trim_ctat_b_63 trim_ctat_b_64 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_65 trim_ctat_b_64 trim_ctat_b_65 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_66 trim_ctat_b_65 trim_ctat_b_66 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_67 trim_ctat_b_66 trim_ctat_b_67 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_68 trim_ctat_b_67 trim_ctat_b_68 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_69 trim_ctat_b_68 trim_ctat_b_69 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_70 trim_ctat_b_69 trim_ctat_b_70 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_71 trim_ctat_b_70 trim_ctat_b_71 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_72 trim_ctat_b_71 trim_ctat_b_72 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_73 trim_ctat_b_72 trim_ctat_b_73 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_74 trim_ctat_b_73 trim_ctat_b_74 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_75 trim_ctat_b_74 trim_ctat_b_75 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_76 trim_ctat_b_75 trim_ctat_b_76 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_77 trim_ctat_b_76 trim_ctat_b_77 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_78 trim_ctat_b_77 trim_ctat_b_78 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_79 trim_ctat_b_78 trim_ctat_b_79 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_80 trim_ctat_b_79 trim_ctat_b_80 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_81 trim_ctat_b_80 trim_ctat_b_81 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_82 trim_ctat_b_81 trim_ctat_b_82 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_83 trim_ctat_b_82 trim_ctat_b_83 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_84 trim_ctat_b_83 trim_ctat_b_84 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_85 trim_ctat_b_84 trim_ctat_b_85 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_86 trim_ctat_b_85 trim_ctat_b_86 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_87 trim_ctat_b_86 trim_ctat_b_87 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_88 trim_ctat_b_87 trim_ctat_b_88 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_89 trim_ctat_b_88 trim_ctat_b_89 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_90 trim_ctat_b_89 trim_ctat_b_90 vss sky130_fd_pr__res_high_po_0p35 l=0.5
xr_trim_ctat_b_91 trim_ctat_b_90 vss vss sky130_fd_pr__res_high_po_0p35 l=1.23
xm_trim_pa trim_ref_a trim_ref_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ trim unit, 10 uA
xm_trim_pb trim_ref_b trim_ref_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ trim unit

* trim reference amplifier
xm_trim_amp_tail trim_amp_tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter of a core unit, about 12 uA
xm_trim_amp_a trim_amp_mirror trim_ref_a trim_amp_tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ pmos input for a common mode down to 0.5 V hot
xm_trim_amp_b trim_amp_out trim_ref_b trim_amp_tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matches xm_trim_amp_a
xm_trim_amp_load trim_amp_mirror trim_amp_mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long load for gain and low offset
xm_trim_amp_out trim_amp_out trim_amp_mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xm_trim_amp_load
xc_trim_amp trim_amp_out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, dominant pole of the core loop
xm_trim_amp_drive trim_ref_p trim_amp_out vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sinks one trim unit
xm_trim_diode trim_ref_p trim_ref_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ trim unit, diode

* trim reference disable
xm_off_trim_p trim_ref_p en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the reference mirror gates to vdd
.ends bias
