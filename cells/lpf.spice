* Loop filter
.subckt lpf vctrl vss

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
.ends lpf
