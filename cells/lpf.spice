* Loop filter
.subckt lpf vctrl force vdd vss

* Zero
* 23 kOhm and 20 pF put the zero at 346 kHz, six times below the 2 MHz crossover.
xrz vctrl zero vss sky130_fd_pr__res_high_po_1p41 l=99 $ 23 kOhm, 70 squares
xc1a zero vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, one of four for C1
xc1b zero vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, one of four for C1
xc1c zero vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, one of four for C1
xc1d zero vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, one of four for C1

* Pole
* The VCO puts 0.49 pF on vctrl at tt (VCO bench AC run), so C2 totals 0.7 pF and the pole sits near 10 MHz, five times above crossover.
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF of C2

* Force inverter
xifn forceb force vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xifp forceb force vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum

* Rz bypass
* The switch closes while force is high, so the follower charges C1 without Rz in the way.
xbyn vctrl force zero vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ with the pfet under 1 kOhm over 0.55 to 1.15 V, 20 ns with C1
xbyp vctrl forceb zero vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ carries the top taps, where the nfet is weak
.ends lpf
