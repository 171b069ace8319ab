* Loop filter
.subckt lpf vctrl force vdd vss

* Zero
* 23 kOhm and 20 pF put the zero at 346 kHz, six times below the 2 MHz crossover.
* Rz is cut into 0.5 um segments like the bias cell's trim core, so that Icp Rz holds
* over temperature and corners.
xrz_1 vctrl rz_1 vss sky130_fd_pr__res_high_po_1p41 l=0.5 $ 23 kOhm, 58 segments
xrz_2 rz_1 rz_2 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_3 rz_2 rz_3 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_4 rz_3 rz_4 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_5 rz_4 rz_5 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_6 rz_5 rz_6 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_7 rz_6 rz_7 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_8 rz_7 rz_8 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_9 rz_8 rz_9 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_10 rz_9 rz_10 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_11 rz_10 rz_11 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_12 rz_11 rz_12 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_13 rz_12 rz_13 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_14 rz_13 rz_14 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_15 rz_14 rz_15 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_16 rz_15 rz_16 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_17 rz_16 rz_17 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_18 rz_17 rz_18 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_19 rz_18 rz_19 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_20 rz_19 rz_20 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_21 rz_20 rz_21 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_22 rz_21 rz_22 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_23 rz_22 rz_23 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_24 rz_23 rz_24 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_25 rz_24 rz_25 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_26 rz_25 rz_26 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_27 rz_26 rz_27 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_28 rz_27 rz_28 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_29 rz_28 rz_29 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_30 rz_29 rz_30 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_31 rz_30 rz_31 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_32 rz_31 rz_32 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_33 rz_32 rz_33 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_34 rz_33 rz_34 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_35 rz_34 rz_35 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_36 rz_35 rz_36 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_37 rz_36 rz_37 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_38 rz_37 rz_38 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_39 rz_38 rz_39 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_40 rz_39 rz_40 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_41 rz_40 rz_41 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_42 rz_41 rz_42 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_43 rz_42 rz_43 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_44 rz_43 rz_44 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_45 rz_44 rz_45 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_46 rz_45 rz_46 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_47 rz_46 rz_47 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_48 rz_47 rz_48 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_49 rz_48 rz_49 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_50 rz_49 rz_50 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_51 rz_50 rz_51 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_52 rz_51 rz_52 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_53 rz_52 rz_53 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_54 rz_53 rz_54 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_55 rz_54 rz_55 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_56 rz_55 rz_56 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_57 rz_56 rz_57 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xrz_58 rz_57 zero vss sky130_fd_pr__res_high_po_1p41 l=1.632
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
