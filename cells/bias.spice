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
* xr_ptat plus Vbe over xr_ctat. V_ref and Iu then have a flat numerator over a
* res_high_po denominator, the same kind as the ladder and the loop filter.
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
xm_vco ibias_vco ref_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=51.3 l=2 nf=10 ad=7.44 as=8.927 pd=53.76 ps=64.51 $ matches xm_cp, 49 uA at 27 C

* pump unit current
xm_cp ibias_cp ref_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=51.3 l=2 nf=10 ad=7.44 as=8.927 pd=53.76 ps=64.51 $ 5.13 reference units, 49 uA at 27 C

* ladder feed
* The ladder top is V_ref (vtap4), twelve reference units into 23 resistor units, so the
* taps keep the core's flat numerator and fixed ratios.
xm_ladder vtap4 ref_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5 $ twelve reference units, 117 uA into 9.85 kOhm

* ladder, 23 units of 428 Ohm
xr_ladder_1 ladder_1 vss vss sky130_fd_pr__res_high_po_5p73 l=6.45 $ unit, 50 mV at 117 uA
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
xr_ladder_22 ladder_22 ladder_21 vss sky130_fd_pr__res_high_po_5p73 l=6.45 $ unit
xr_ladder_23 vtap4 ladder_22 vss sky130_fd_pr__res_high_po_5p73 l=6.45 $ unit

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
* The reference core and the sink chain put most of the noise on vbias_var, so the output gate
* sits behind xr_var_filter, a pole near 40 kHz. The bypass pair shorts the filter from enable
* until the bypass delay ends, because the filter alone would hold vbias_var for several
* microseconds after enable.
xm_var vbias_var var_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=8 nf=64 ad=92.8 as=95.7 pd=658.6 ps=679.1 $ matches xm_var_diode, 40 uA
xr_var_filter var_p var_gate vss sky130_fd_pr__res_high_po_0p35 l=151 $ 140 kOhm, a 40 kHz pole with the gate and xc_var_filter
xc_var_filter var_gate vdd sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7 $ 10 pF beside the 19 pF gate, so the switch charge and the drain overlap move the held gate less
* Split the bypass into two pfets whose drains meet at var_bypass. The solver starts every
* MOSFET conducting, and a single switch drives that first current through xr_var_filter, which
* throws xm_var far off and overflows the varactor model in the operating point. The pair cancels it.
xm_var_bypass_diode var_bypass var_hold var_p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ about 1 kOhm at tt, lvt so that it still conducts with the gates pulled low
xm_var_bypass_gate var_bypass var_hold var_gate vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches xm_var_bypass_diode
xm_off_var var_p en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shuts the varactor current while disabled

* varactor bias start-up
* Sink extra current from the mirror gate until vbias_var passes the sense inverter's
* threshold, because the cascoded 40 uA alone needs over 1 us to slew the 90 pF of gate.
xm_var_sense_p var_fast vbias_var vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-up puts the threshold near 1 V
xm_var_sense_n var_fast vbias_var vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-down
xm_var_fast var_p var_fast var_fast_en vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 300 uA, the diode limits the pull
xm_var_fast_en var_fast_en en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ no start-up current while disabled

* filter bypass delay
* var_delay charges from a reference copy once the core runs and the start-up sink is off.
xm_delay_charge var_delay ref_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fortieth of a reference unit, about 0.25 uA
xc_delay var_delay vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF, the bypass opens 2 to 5 us after enable
xm_delay_fast var_delay var_fast vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restarts the delay while the start-up sink runs
xm_delay_off var_delay en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the bypass closed while disabled
xm_release_p var_release var_delay vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long inverter, little current on the slow input
xm_release_n var_release var_delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long inverter

* filter bypass gate
* Open the bypass pair on a slow ramp rather than an edge. Its gate then crosses the threshold over
* about 0.3 us, so most of the channel charge drains into the diode side and not onto the filter.
xm_hold_pull var_hold var_release vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the bypass on until the delay ends
xm_hold_charge var_hold ref_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xm_delay_charge
xc_hold var_hold vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2 $ 0.25 pF, about 1 V/us on the bypass gate
.ends bias
