* CML to CMOS clock buffer
.subckt cml2cmos inp inn out ibias vdd vss
xcore inp inn out ibias bias_p bias_n vdd vss cml2cmos_core
* wire estimate, MIM bottom plate to substrate
c_plate_p bias_p vss 2f
* wire estimate, MIM bottom plate to substrate
c_plate_n bias_n vss 2f
.ends cml2cmos

* The drawn devices sit in a core of their own, so that the layout is checked against them without
* the estimated wire loads.
.subckt cml2cmos_core inp inn out ibias bias_p bias_n vdd vss

* bias termination
xm_bias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ sinks the 50 uA, no current is mirrored

* input coupling
xc_inp inp bias_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 288 fF, 87% of the CML swing reaches the inverter
xc_inn inn bias_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ matches xc_inp

* self-biased inverters
xm_first_pn first_p bias_p vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ 9 um, keeps first_p steep against its wiring, the slope sets the CK to CK90 skew
xm_first_pp first_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32 $ twice the nfet, trip near mid-rail
xr_first_p first_p bias_p vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kOhm, high-pass corner below 50 MHz with the 288 fF coupling
xm_first_nn first_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ matches xm_first_pn
xm_first_np first_n bias_n vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32 $ matches xm_first_pp
xr_first_n first_n bias_n vss sky130_fd_pr__res_high_po_0p35 l=100 $ matches xr_first_p

* second stage
* The two-finger nfets and keeper pfets are written as two single-finger devices, because the kit
* bins a device by its whole width and then evaluates that bin at the finger width, which at 6 um
* in two fingers gives a quarter of the current at tt and a negative mobility at ff.
xm_second_pna second_p first_p vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.435 as=0.87 pd=3.29 ps=6.58 $ 6 um for a smaller threshold offset against the first stage
xm_second_pnb second_p first_p vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.435 as=0.87 pd=3.29 ps=6.58 $ second finger of xm_second_pna
xm_second_pp second_p first_p vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ twice the nfet, same ratio as the first stage
xm_second_nna second_n first_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.435 as=0.87 pd=3.29 ps=6.58 $ matches xm_second_pna
xm_second_nnb second_n first_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.435 as=0.87 pd=3.29 ps=6.58 $ second finger of xm_second_nna
xm_second_np second_n first_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ matches xm_second_pp

* Cross-couple the two halves so that each edge is set by both inputs, which removes the duty error of a single self-bias offset.
xm_keep_pn second_n second_p vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2 $ 0.4 of the second stage, corrects without latching
xm_keep_ppa second_n second_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.3654 as=0.7308 pd=2.81 ps=5.62 $ twice the nfet
xm_keep_ppb second_n second_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.3654 as=0.7308 pd=2.81 ps=5.62 $ second finger of xm_keep_ppa
xm_keep_nn second_p second_n vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2 $ matches xm_keep_pn
xm_keep_npa second_p second_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.3654 as=0.7308 pd=2.81 ps=5.62 $ matches xm_keep_ppa
xm_keep_npb second_p second_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.3654 as=0.7308 pd=2.81 ps=5.62 $ second finger of xm_keep_npa

* third stage
xm_third_pna third_p second_p vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.435 as=0.87 pd=3.29 ps=6.58 $ fanout 1 from the second stage
xm_third_pnb third_p second_p vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.435 as=0.87 pd=3.29 ps=6.58 $ second finger of xm_third_pna
xm_third_pp third_p second_p vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ twice the nfet
xm_third_nna third_n second_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.435 as=0.87 pd=3.29 ps=6.58 $ dummy, loads second_n like second_p
xm_third_nnb third_n second_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.435 as=0.87 pd=3.29 ps=6.58 $ second finger of xm_third_nna
xm_third_np third_n second_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ dummy, matches xm_third_pp

* output driver
xm_out_n out third_p vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ 100 fF in 50 ps 20-80% at ss
xm_out_p out third_p vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ twice the nfet
.ends cml2cmos_core
