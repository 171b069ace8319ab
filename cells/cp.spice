* Charge pump with replica bias and force follower
.subckt cp up upb dn dnb out trim0 trim1 trim2 trim3 trim4 force tap0 tap1 tap2 ibias vtap0 vtap1 vtap2 vtap3 vtap4 vdd vss

* Bias diode and OTA tail bias
xbd bdk ibias vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=5 ad=13.92 as=13.92 pd=97.74 ps=97.74 $ 50 uA in, 10 uA a finger, wide for a low saturation voltage
xcbk ibias vcas bdk vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.5 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36 $ puts the diode's drain at the sinks' level, so the ratio holds over vctrl
xbpn pb ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one finger, 10 uA
xbpp pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet diode for the OTA tails

* Control inverters
xifn forceb force vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xifp forceb force vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xit0n tapb0 tap0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xit0p tapb0 tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xit1n tapb1 tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xit1p tapb1 tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xit2n tapb2 tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xit2p tapb2 tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum

* Leg enables, every leg off while force is high
xebn enb_base forceb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xebp enb_base forceb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
* Note that enb_base is force buffered, so the base legs follow force alone.
xean en_base enb_base vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xeap en_base enb_base vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xen0p1 enb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xen0p2 enb0 forceb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xen0n1 enb0 trim0 enn0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xen0n2 enn0 forceb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xei0n en0 enb0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xei0p en0 enb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xen1p1 enb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xen1p2 enb1 forceb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xen1n1 enb1 trim1 enn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xen1n2 enn1 forceb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xei1n en1 enb1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xei1p en1 enb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xen2p1 enb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xen2p2 enb2 forceb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xen2n1 enb2 trim2 enn2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xen2n2 enn2 forceb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xei2n en2 enb2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xei2p en2 enb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xen3p1 enb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xen3p2 enb3 forceb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xen3n1 enb3 trim3 enn3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xen3n2 enn3 forceb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xei3n en3 enb3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xei3p en3 enb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xen4p1 enb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xen4p2 enb4 forceb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xen4n1 enb4 trim4 enn4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xen4n2 enn4 forceb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xei4n en4 enb4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xei4p en4 enb4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum

* Filter the sink gate line
* The reference core's noise reaches ibias through xm_cp, so the sink legs take their gates from
* vbnf, a pole near 100 kHz behind the diode, and the replica sink alone stays on ibias.
xrgn ibias vbnf vss sky130_fd_pr__res_high_po_0p35 l=34 $ 35 kOhm, 100 kHz with xcgn and the trim-16 gates, its own noise is kT/C on 45 pF
* The capacitor is an lvt nfet, 3.5 times denser than MIM. Its gate sits at the sinks' own Vgs,
* which keeps it in inversion at every corner.
xcgn vss vbnf vss vss sky130_fd_pr__nfet_01v8_lvt w=560 l=10 nf=56 ad=81.2 as=84.1 pd=576.24 ps=596.82 $ 39 pF, 6.8 to 7.3 fF/um2 at 0.56 to 0.71 V

* Gate switches of the sink legs
xgnbasea vbnf en_base gn_base vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 20 um for 16 units, 175 Ohm at ss against the leg's 2 mS
xgnbaseb vbnf enb_base gn_base vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no current
xgnbasec gn_base enb_base vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds an idle leg off
xgn0a vbnf en0 gn_0 vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ scaled to 1 unit
xgn0b vbnf enb0 gn_0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no current
xgn0c gn_0 enb0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds an idle leg off
xgn1a vbnf en1 gn_1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ scaled to 2 units
xgn1b vbnf enb1 gn_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no current
xgn1c gn_1 enb1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds an idle leg off
xgn2a vbnf en2 gn_2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ scaled to 4 units
xgn2b vbnf enb2 gn_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no current
xgn2c gn_2 enb2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds an idle leg off
xgn3a vbnf en3 gn_3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ scaled to 8 units
xgn3b vbnf enb3 gn_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no current
xgn3c gn_3 enb3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds an idle leg off
xgn4a vbnf en4 gn_4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 20 um for 16 units, 175 Ohm at ss against the leg's 2 mS
xgn4b vbnf enb4 gn_4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no current
xgn4c gn_4 enb4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds an idle leg off

* Filter the source gate line
* The legs take their gates from an RC behind the servo, because the servo's output moved by
* 3 mV for several cycles after each long dn pulse and left a charge that did not scale with phase.
* The pole sits near 100 kHz, well below the loop bandwidth, to keep the replica sink's and the
* servo's noise off the legs.
xrgf vbp vbpf vss sky130_fd_pr__res_high_po_0p35 l=59 $ 60 kOhm, 100 kHz with xcgf and the trim-16 gates
* The capacitor is an lvt pfet to vdd. Its gate sits at the source legs' own Vsg, which keeps it in
* inversion at every corner.
xcgf vdd vbpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=10 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ 25 pF, 6.1 to 6.6 fF/um2 at 0.51 to 0.96 V below vdd

* Gate switches of the source legs
* vbpf runs from 0.75 V at slow-cold to 1.38 V at fast-hot, so both halves of each pass gate are
* sized. The pfets are 0.25 long, because at 0.15 they leaked 14 nA/um into vbpf at fast-hot.
xgpbasea vbpf en_base gp_base vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ lvt for the low vbpf of slow-cold, 24 um for 16 units
xgpbaseb vbpf enb_base gp_base vdd sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 24 um for 16 units, under 1 kOhm with the nfet at every corner
xgpbasec gp_base en_base vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds an idle leg off, 0.25 long against leakage into vbpf
xgp0a vbpf en0 gp_0 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ scaled to 1 unit
xgp0b vbpf enb0 gp_0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ scaled to 1 unit
xgp0c gp_0 en0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds an idle leg off, 0.25 long against leakage into vbpf
xgp1a vbpf en1 gp_1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ scaled to 2 units
xgp1b vbpf enb1 gp_1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ scaled to 2 units
xgp1c gp_1 en1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds an idle leg off, 0.25 long against leakage into vbpf
xgp2a vbpf en2 gp_2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ scaled to 4 units
xgp2b vbpf enb2 gp_2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ scaled to 4 units
xgp2c gp_2 en2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds an idle leg off, 0.25 long against leakage into vbpf
xgp3a vbpf en3 gp_3 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ scaled to 8 units
xgp3b vbpf enb3 gp_3 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ scaled to 8 units
xgp3c gp_3 en3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds an idle leg off, 0.25 long against leakage into vbpf
xgp4a vbpf en4 gp_4 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ lvt for the low vbpf of slow-cold, 24 um for 16 units
xgp4b vbpf enb4 gp_4 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 24 um for 16 units, under 1 kOhm with the nfet at every corner
xgp4c gp_4 en4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds an idle leg off, 0.25 long against leakage into vbpf

* Filter bypass delay
* The bypass closes as soon as force rises or a trim bit changes, and opens 0.6 to 1.35 us after
* force falls or the trim pulse ends, when release_ramp crosses the inverter's threshold.
xrmc release_ramp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 uA, long rather than narrow, so the copy holds across the corners
xrmr release_ramp force vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restarts the delay while force is high
xcrm release_ramp vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1.15 pF, about 1 V/us
xrip bypass release_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long inverter, little current on the slow input
xrin bypass release_ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long inverter
xrbp bypassb bypass vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xrbn bypassb bypass vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum

* Restart the delay on a trim change
* A leg switched in with force low takes its gate charge from the filter capacitor and starves
* every leg on its line for microseconds. Each change of a trim bit with force low therefore
* empties release_ramp through a series pair of its own, which stays on until a slow copy of the
* bit catches up. The copy follows the trim pin rather than the leg enable, so that force alone
* still sets the delay when it falls.
xti0n trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, keeps the slow gates off the pin
xti0p trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, keeps the slow gates off the pin
xtd0n lag0 trimb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow and weak, sets a falling bit's pulse to 50 to 164 ns with xtc0
xtd0p lag0 trimb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow, sets a rising bit's pulse to 104 to 204 ns with xtc0
xtc0 lag0 vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.39 pF, MIM so the delay holds as the node swings rail to rail
xtl0n lagb0 lag0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xtl0p lagb0 lag0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xtr0a release_ramp en0 tr0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, empties xcrm to 3 mV in 15 to 44 ns, well inside the pulse
xtr0b tr0 lagb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xtf0a release_ramp enb0 tf0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, empties xcrm to 3 mV in 15 to 44 ns, well inside the pulse
xtf0b tf0 lag0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xti1n trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, keeps the slow gates off the pin
xti1p trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, keeps the slow gates off the pin
xtd1n lag1 trimb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow and weak, sets a falling bit's pulse to 50 to 164 ns with xtc1
xtd1p lag1 trimb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow, sets a rising bit's pulse to 104 to 204 ns with xtc1
xtc1 lag1 vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.39 pF, MIM so the delay holds as the node swings rail to rail
xtl1n lagb1 lag1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xtl1p lagb1 lag1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xtr1a release_ramp en1 tr1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, empties xcrm to 3 mV in 15 to 44 ns, well inside the pulse
xtr1b tr1 lagb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xtf1a release_ramp enb1 tf1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, empties xcrm to 3 mV in 15 to 44 ns, well inside the pulse
xtf1b tf1 lag1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xti2n trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, keeps the slow gates off the pin
xti2p trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, keeps the slow gates off the pin
xtd2n lag2 trimb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow and weak, sets a falling bit's pulse to 50 to 164 ns with xtc2
xtd2p lag2 trimb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow, sets a rising bit's pulse to 104 to 204 ns with xtc2
xtc2 lag2 vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.39 pF, MIM so the delay holds as the node swings rail to rail
xtl2n lagb2 lag2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xtl2p lagb2 lag2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xtr2a release_ramp en2 tr2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, empties xcrm to 3 mV in 15 to 44 ns, well inside the pulse
xtr2b tr2 lagb2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xtf2a release_ramp enb2 tf2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, empties xcrm to 3 mV in 15 to 44 ns, well inside the pulse
xtf2b tf2 lag2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xti3n trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, keeps the slow gates off the pin
xti3p trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, keeps the slow gates off the pin
xtd3n lag3 trimb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow and weak, sets a falling bit's pulse to 50 to 164 ns with xtc3
xtd3p lag3 trimb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow, sets a rising bit's pulse to 104 to 204 ns with xtc3
xtc3 lag3 vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.39 pF, MIM so the delay holds as the node swings rail to rail
xtl3n lagb3 lag3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xtl3p lagb3 lag3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xtr3a release_ramp en3 tr3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, empties xcrm to 3 mV in 15 to 44 ns, well inside the pulse
xtr3b tr3 lagb3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xtf3a release_ramp enb3 tf3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, empties xcrm to 3 mV in 15 to 44 ns, well inside the pulse
xtf3b tf3 lag3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xti4n trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, keeps the slow gates off the pin
xti4p trimb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, keeps the slow gates off the pin
xtd4n lag4 trimb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow and weak, sets a falling bit's pulse to 50 to 164 ns with xtc4
xtd4p lag4 trimb4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow, sets a rising bit's pulse to 104 to 204 ns with xtc4
xtc4 lag4 vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.39 pF, MIM so the delay holds as the node swings rail to rail
xtl4n lagb4 lag4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xtl4p lagb4 lag4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xtr4a release_ramp en4 tr4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, empties xcrm to 3 mV in 15 to 44 ns, well inside the pulse
xtr4b tr4 lagb4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xtf4a release_ramp enb4 tf4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, empties xcrm to 3 mV in 15 to 44 ns, well inside the pulse
xtf4b tf4 lag4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair

* Filter bypass switches
* When force falls, the enabled legs' gates take their charge from the filter capacitors and move
* both lines by up to 80 mV. The bypass lets the diode and the servo restore them in about 0.5 us,
* where the filters alone would take several microseconds.
xbgn ibias bypass vbnf vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 440 Ohm at ss, 20 ns on the line
* Damp the servo through xbgr while the bypass is closed, because with xcgf straight on vbp it
* rang for several cycles after force fell.
xbgr vbp bypass_damp vss sky130_fd_pr__res_high_po_0p35 l=1 $ about 2 kOhm, a zero near 3 MHz with xcgf
xbgp bypass_damp bypassb vbpf vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ carries the high vbpf of the fast corners, 0.25 long against leakage
xbgq bypass_damp bypass vbpf vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ carries the low vbpf of slow-cold

* Sink legs, Iu a finger
xsnbase nsink gn_base vss vss sky130_fd_pr__nfet_01v8 w=263.68 l=2 nf=16 ad=38.2336 as=43.0128 pd=268.32 ps=301.86 $ 16 x 10.3 uA, fingers 3% wider than the diode's
xsn0 nsink gn_0 vss vss sky130_fd_pr__nfet_01v8 w=16.48 l=2 nf=1 ad=4.7792 as=4.7792 pd=33.54 ps=33.54 $ 1 x 10.3 uA, fingers 3% wider than the diode's
xsn1 nsink gn_1 vss vss sky130_fd_pr__nfet_01v8 w=32.96 l=2 nf=2 ad=4.7792 as=9.5584 pd=33.54 ps=67.08 $ 2 x 10.3 uA, fingers 3% wider than the diode's
xsn2 nsink gn_2 vss vss sky130_fd_pr__nfet_01v8 w=65.92 l=2 nf=4 ad=9.5584 as=14.3376 pd=67.08 ps=100.62 $ 4 x 10.3 uA, fingers 3% wider than the diode's
xsn3 nsink gn_3 vss vss sky130_fd_pr__nfet_01v8 w=131.84 l=2 nf=8 ad=19.1168 as=23.896 pd=134.16 ps=167.7 $ 8 x 10.3 uA, fingers 3% wider than the diode's
xsn4 nsink gn_4 vss vss sky130_fd_pr__nfet_01v8 w=263.68 l=2 nf=16 ad=38.2336 as=43.0128 pd=268.32 ps=301.86 $ 16 x 10.3 uA, fingers 3% wider than the diode's

* Source legs, Iu a finger
xspbase psrc gp_base vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ 16 x 10.3 uA, set by the replica loop
xsp0 psrc gp_0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 x 10.3 uA, set by the replica loop
xsp1 psrc gp_1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2 x 10.3 uA, set by the replica loop
xsp2 psrc gp_2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 4 x 10.3 uA, set by the replica loop
xsp3 psrc gp_3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 8 x 10.3 uA, set by the replica loop
xsp4 psrc gp_4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ 16 x 10.3 uA, set by the replica loop

* Cascode bias
* The cascodes hold the sink drains near 0.2 V, so Icp no longer follows vctrl. The drop is
* the unit current over a res_high_po resistor, so it tracks V_ref across the corners.
xcbp vcas pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA from the OTA tail bias
xcbd vcas vcas cbr vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same current density as the cascodes
xcbr cbr vss vss sky130_fd_pr__res_high_po_1p41 l=87 $ 20 kOhm, 0.2 V at 10 uA
xcvc vcas vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, holds vcas against kicks and filters the reference noise that xbpn carries to it, a pole near 1 MHz

* Sink cascodes
xcsn nsrc vcas nsink vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ 5.2 uA/um at trim 16, short for a low saturation voltage
xcsr rns vcas rnk vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ one eighth of xcsn, as the replica's four units are of trim 16

* Steering switches
xswuo out upb psrc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 30 mV drop at 480 uA
xswud dump up psrc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ same as the out side
xswdo out dn nsrc vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ 30 mV drop at 480 uA
xswdd dump dnb nsrc vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ same as the out side

* Hold each gate pair complementary
* Each pair of cross-coupled inverters holds its gates together through an edge, so the current moves
* between out and dump at the same instant on both edges of a pulse. A leg takes its charge from when
* its switches hand over, and with the detector's own skew between up and upb (7 ps on, 15 ps off)
* the up leg gave 5 fC less than its gate width and the down leg 6 fC more.
xaun up upb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as strong as the detector's up drivers
xaup up upb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as strong as the detector's up drivers
xaubn upb up vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as strong as the detector's up drivers
xaubp upb up vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as strong as the detector's up drivers
xadn dn dnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the up pair
xadp dn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the up pair
xadbn dnb dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the up pair
xadbp dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the up pair

* Replica branch
* The replica carries four units at the nominal trim's current density, so its switch drops match the main ones at trim 16.
xrpp rps vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ four source units
xrps rep vss rps vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one eighth of a main switch
xrns rep vdd rns vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one eighth of a main switch
xrnn rnk ibias vss vss sky130_fd_pr__nfet_01v8 w=65.92 l=2 nf=4 ad=9.5584 as=14.3376 pd=67.08 ps=100.62 $ four sink units

* Each OTA has an nfet and a pfet input pair summed by mirrors, so it works over 0.3 to 1.4 V and its output swings near the rails.

* Replica servo, sets the source gates
xarnt arnt ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA tail
xarn1 ara rep arnt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt pair for the top of the range
xarn2 arb out arnt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt pair for the top of the range
xarda ara ara vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode load
xardb arb arb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode load
xarpt arpt pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA tail
xarp1 arc rep arpt vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt pair for the bottom of the range
xarp2 ard out arpt vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt pair for the bottom of the range
xardc arc arc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode load
xardd ard ard vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode load
xarfb are arb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the b side into a sink
xarfe are are vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the b side into a sink
xarfd arf ard vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the d side into a source
xarff arf arf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the d side into a source
xaroa vbp ara vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output mirror
xarof vbp arf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output mirror
xaroe vbp are vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output mirror
xaroc vbp arc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output mirror

xccr vbp rep sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ Miller cap around the replica source

* Dump buffer input stage
xabnt abnt ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA tail
xabn1 aba dump abnt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt pair for the top of the range
xabn2 abb out abnt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt pair for the top of the range
xabda aba aba vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode load
xabdb abb abb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode load
xabpt abpt pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA tail
xabp1 abc dump abpt vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt pair for the bottom of the range
xabp2 abd out abpt vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt pair for the bottom of the range
xabdc abc abc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode load
xabdd abd abd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode load
xabfb abe abb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the b side into a sink
xabfe abe abe vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the b side into a sink
xabfd abf abd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the d side into a source
xabff abf abf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the d side into a source
xaboa bx aba vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output mirror
xabof bx abf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output mirror
xaboe bx abe vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output mirror
xaboc bx abc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output mirror

* Dump buffer output stage
xbon dump bx vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sinks the up current while dn is on
xbop dump bx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sources the dn current while up is on
xccb bx dump sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ Miller cap, puts the second pole above crossover
xcdp dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ absorbs the steered charge of one pulse

* Tap decode and select switches
* Codes 5 to 7 select no tap.
xdc0p0 decb0 tapb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xdc0p1 decb0 tapb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xdc0p2 decb0 tapb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xdc0n0 decb0 tapb2 dcn0_1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
xdc0n1 dcn0_1 tapb1 dcn0_2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
xdc0n2 dcn0_2 tapb0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
xsl0p1 sls0 decb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
xsl0p2 sel0 forceb sls0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
xsl0n1 sel0 decb0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xsl0n2 sel0 forceb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xsb0n selb0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xsb0p selb0 sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xft0n ftap sel0 vtap0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a gate only
xft0p ftap selb0 vtap0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a gate only
xdc1p0 decb1 tapb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xdc1p1 decb1 tapb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xdc1p2 decb1 tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xdc1n0 decb1 tapb2 dcn1_1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
xdc1n1 dcn1_1 tapb1 dcn1_2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
xdc1n2 dcn1_2 tap0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
xsl1p1 sls1 decb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
xsl1p2 sel1 forceb sls1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
xsl1n1 sel1 decb1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xsl1n2 sel1 forceb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xsb1n selb1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xsb1p selb1 sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xft1n ftap sel1 vtap1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a gate only
xft1p ftap selb1 vtap1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a gate only
xdc2p0 decb2 tapb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xdc2p1 decb2 tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xdc2p2 decb2 tapb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xdc2n0 decb2 tapb2 dcn2_1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
xdc2n1 dcn2_1 tap1 dcn2_2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
xdc2n2 dcn2_2 tapb0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
xsl2p1 sls2 decb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
xsl2p2 sel2 forceb sls2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
xsl2n1 sel2 decb2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xsl2n2 sel2 forceb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xsb2n selb2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xsb2p selb2 sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xft2n ftap sel2 vtap2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a gate only
xft2p ftap selb2 vtap2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a gate only
xdc3p0 decb3 tapb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xdc3p1 decb3 tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xdc3p2 decb3 tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xdc3n0 decb3 tapb2 dcn3_1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
xdc3n1 dcn3_1 tap1 dcn3_2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
xdc3n2 dcn3_2 tap0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
xsl3p1 sls3 decb3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
xsl3p2 sel3 forceb sls3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
xsl3n1 sel3 decb3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xsl3n2 sel3 forceb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xsb3n selb3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xsb3p selb3 sel3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xft3n ftap sel3 vtap3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a gate only
xft3p ftap selb3 vtap3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a gate only
xdc4p0 decb4 tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xdc4p1 decb4 tapb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xdc4p2 decb4 tapb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xdc4n0 decb4 tap2 dcn4_1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
xdc4n1 dcn4_1 tapb1 dcn4_2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
xdc4n2 dcn4_2 tapb0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
xsl4p1 sls4 decb4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
xsl4p2 sel4 forceb sls4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
xsl4n1 sel4 decb4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xsl4n2 sel4 forceb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xsb4n selb4 sel4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xsb4p selb4 sel4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xft4n ftap sel4 vtap4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a gate only
xft4p ftap selb4 vtap4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a gate only

* Follower tail gates
xfgna ibias force gfn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ carries no current
xfgnb ibias forceb gfn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no current
xfgnc gfn forceb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the tail off
xfgpa pb force gfp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ carries no current
xfgpb pb forceb gfp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no current
xfgpc gfp force vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the tail off

* Follower input stage
xafnt afnt gfn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA tail
xafn1 afa out afnt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same pair as the dump buffer
xafn2 afb ftap afnt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same pair as the dump buffer
xafda afa afa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode load
xafdb afb afb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode load
xafpt afpt gfp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA tail
xafp1 afc out afpt vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same pair as the dump buffer
xafp2 afd ftap afpt vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same pair as the dump buffer
xafdc afc afc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode load
xafdd afd afd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode load
xaffb afe afb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the b side into a sink
xaffe afe afe vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the b side into a sink
xaffd aff afd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the d side into a source
xafff aff aff vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the d side into a source
xafoa fx afa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output mirror
xafof fx aff vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output mirror
xafoe fx afe vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output mirror
xafoc fx afc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output mirror

* Follower output stage
* The output devices hang from a header and a footer that open while force is low, so vctrl then
* sees two off devices in series, and no switch sits inside the follower's loop.
xfon out fx fsn vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ twice the dump buffer's, drives 20.7 pF
xfop out fx fsp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ twice the dump buffer's, drives 20.7 pF
xffn fsn force vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ footer, small drop against the output device
xfhp fsp forceb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ header, 0.25 long because at 0.15 it leaked 49 nA at ff and 125 C, 24 wide for the drop of the old 16/0.15
xcfm fx out sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ Miller cap, holds the loop well below the output pole of 20.7 pF

.ends cp
