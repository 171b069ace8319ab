* Phase-frequency detector with late sample
.subckt pfd ref fb win up upb dn dnb late vdd vss

* Reference edge flop
xmr1 pa_r rst vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ reset stack, no wider so rst stays light
xmr2 a_r ref pa_r vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge of a while the edge input is low
xmr3 a_r rst vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ discharges a quickly, part of the reset loop
xmr4 b_r a_r vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ restores b, the slowest step of the reset loop
xmr5 b_r ref nb_r vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stacked pair pulls b down on the edge
xmr6 nb_r a_r vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stacked pair pulls b down on the edge

* Feedback edge flop
xmf1 pa_f rst vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ reset stack, no wider so rst stays light
xmf2 a_f fb pa_f vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge of a while the edge input is low
xmf3 a_f rst vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ discharges a quickly, part of the reset loop
xmf4 b_f a_f vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ restores b, the slowest step of the reset loop
xmf5 b_f fb nb_f vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stacked pair pulls b down on the edge
xmf6 nb_f a_f vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stacked pair pulls b down on the edge

* Reset when both flops are set
xrhrn h_r b_r vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ light load on b, drives the NAND alone
xrhrp h_r b_r vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ light load on b, drives the NAND alone
xrhfn h_f b_f vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ light load on b, drives the NAND alone
xrhfp h_f b_f vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ light load on b, drives the NAND alone
xrnn1 rstb h_r rnn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, pulls rstb down quickly
xrnn2 rnn h_f vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, pulls rstb down quickly
xrnp1 rstb h_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, releases the reset
xrnp2 rstb h_f vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, releases the reset

* Delay the reset of both flops
* Both flops share one delayed reset, so up and dn are equally long in lock. The res_high_po works
* into the inverter's own gate and a small MIM. The gate moves less over the corners than the MIM,
* so this RC spreads the pulse less than a larger MIM or more gate delay would.
xrsr rstb rst_rc vss sky130_fd_pr__res_high_po_0p35 l=3 $ sets the pulse to about 210 ps at tt with the inverter's gate and xrsc
xrsc rst_rc vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ small, because its corners spread the pulse more than gate capacitance
xrsbn rst rst_rc vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ most of the RC's capacitance, and drives the reset pairs of both flops
xrsbp rst rst_rc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ most of the RC's capacitance, and drives the reset pairs of both flops

* Drive up and upb
* The upb path has a pass gate in place of an inverter. The pump's up leg takes its width from the
* rising edges of up and upb, so the leg sees the pass gate's falling delay less the inverter's.
xor1n i_r b_r vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the pass gate and its inverter
xor1p i_r b_r vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the pass gate and its inverter
xor2n j_r i_r vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ true path
xor2p j_r i_r vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ true path
xtrn i_r vdd k_r vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ always-on pass gate, in place of one inverter
xtrp i_r vss k_r vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ always-on pass gate, in place of one inverter
xor3n up j_r vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same load on j as the dnb buffer
xor3p up j_r vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same load on j as the dnb buffer
xor4n upb k_r vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same load on k as the dn buffer
xor4p upb k_r vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same load on k as the dn buffer

* Drive dn and dnb
* The down leg takes its width from the falling edges of dn and dnb. Each comes through a two-inverter
* buffer, dnb from the inverter path and dn from the pass gate, so the leg sees the same pass gate less
* inverter falling delay as the up leg and the two widths match at every corner.
xof1n i_f b_f vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the pass gate and its inverter
xof1p i_f b_f vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the pass gate and its inverter
xof2n j_f i_f vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ true path
xof2p j_f i_f vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ true path
xtfn i_f vdd k_f vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ always-on pass gate, in place of one inverter
xtfp i_f vss k_f vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ always-on pass gate, in place of one inverter
xof3n jb_f j_f vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same load on j as the up inverter
xof3p jb_f j_f vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same load on j as the up inverter
xof5n dnb jb_f vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives one switch gate pair
xof5p dnb jb_f vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives one switch gate pair
xof4n kb_f k_f vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same load on k as the upb inverter
xof4p kb_f k_f vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same load on k as the upb inverter
xof6n dn kb_f vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives one switch gate pair
xof6p dn kb_f vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives one switch gate pair

* Sample data, up or dn
xsdp1 busy b_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xsdp2 busy b_f vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xsdn1 busy b_r sdn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series nfets at twice the minimum
xsdn2 sdn b_f vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series nfets at twice the minimum

* Window select
xwsn winb win vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xwsp winb win vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum

* Delay the reference edge
* The window is an RC of the kit's poly resistor and MIM, because it spreads less over corners than gate delay.
xdlr1n dla_r ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the short RC
xdlr1p dla_r ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the short RC
xrlr dla_r dlr_r vss sky130_fd_pr__res_high_po_0p35 l=13.5 $ short window RC
xclr dlr_r vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ short window RC
xdlr2n lo_r dlr_r vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ squares the RC ramp
xdlr2p lo_r dlr_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ squares the RC ramp
xdhr1n dha_r lo_r vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the long RC
xdhr1p dha_r lo_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the long RC
xrhr dha_r dhr_r vss sky130_fd_pr__res_high_po_0p35 l=16.5 $ added RC of the long window
xchr dhr_r vss sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2 $ added RC of the long window
xdhr2n hi_r dhr_r vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ squares the RC ramp
xdhr2p hi_r dhr_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ squares the RC ramp

* Pick the reference window
xmarp1 sa_r lo_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xmarp2 sa_r winb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xmarn1 sa_r lo_r san_r vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xmarn2 san_r winb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xmbrp1 sb_r hi_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xmbrp2 sb_r win vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xmbrn1 sb_r hi_r sbn_r vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xmbrn2 sbn_r win vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xmcrp1 ck_r sa_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xmcrp2 ck_r sb_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xmcrn1 ck_r sa_r scn_r vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xmcrn2 scn_r sb_r vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair

* Sample busy on the delayed reference edge
xcr1n cb_r ck_r vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ local clock pair
xcr1p cb_r ck_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local clock pair
xcr2n cp_r cb_r vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ local clock pair
xcr2p cp_r cb_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local clock pair
xgr1n busy cb_r m_r vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master input gate
xgr1p busy cp_r m_r vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master input gate
xfr1n mb_r m_r vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master
xfr1p mb_r m_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master
xfr2n mf_r mb_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak master feedback
xfr2p mf_r mb_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak master feedback
xgr2n mf_r cp_r m_r vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master hold gate
xgr2p mf_r cb_r m_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master hold gate
xgr3n mb_r cp_r s_r vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slave input gate
xgr3p mb_r cb_r s_r vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave input gate
xfr3n q_r s_r vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slave
xfr3p q_r s_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave
xfr4n sf_r q_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak slave feedback
xfr4p sf_r q_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak slave feedback
xgr4n sf_r cb_r s_r vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave hold gate
xgr4p sf_r cp_r s_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave hold gate

* Delay the feedback edge
* The window is an RC of the kit's poly resistor and MIM, because it spreads less over corners than gate delay.
xdlf1n dla_f fb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the short RC
xdlf1p dla_f fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the short RC
xrlf dla_f dlr_f vss sky130_fd_pr__res_high_po_0p35 l=13.5 $ short window RC
xclf dlr_f vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ short window RC
xdlf2n lo_f dlr_f vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ squares the RC ramp
xdlf2p lo_f dlr_f vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ squares the RC ramp
xdhf1n dha_f lo_f vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the long RC
xdhf1p dha_f lo_f vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the long RC
xrhf dha_f dhr_f vss sky130_fd_pr__res_high_po_0p35 l=16.5 $ added RC of the long window
xchf dhr_f vss sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2 $ added RC of the long window
xdhf2n hi_f dhr_f vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ squares the RC ramp
xdhf2p hi_f dhr_f vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ squares the RC ramp

* Pick the feedback window
xmafp1 sa_f lo_f vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xmafp2 sa_f winb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xmafn1 sa_f lo_f san_f vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xmafn2 san_f winb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xmbfp1 sb_f hi_f vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xmbfp2 sb_f win vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xmbfn1 sb_f hi_f sbn_f vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xmbfn2 sbn_f win vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xmcfp1 ck_f sa_f vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xmcfp2 ck_f sb_f vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xmcfn1 ck_f sa_f scn_f vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xmcfn2 scn_f sb_f vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair

* Sample busy on the delayed feedback edge
xcf1n cb_f ck_f vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ local clock pair
xcf1p cb_f ck_f vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local clock pair
xcf2n cp_f cb_f vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ local clock pair
xcf2p cp_f cb_f vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local clock pair
xgf1n busy cb_f m_f vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master input gate
xgf1p busy cp_f m_f vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master input gate
xff1n mb_f m_f vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master
xff1p mb_f m_f vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master
xff2n mf_f mb_f vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak master feedback
xff2p mf_f mb_f vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak master feedback
xgf2n mf_f cp_f m_f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master hold gate
xgf2p mf_f cb_f m_f vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master hold gate
xgf3n mb_f cp_f s_f vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slave input gate
xgf3p mb_f cb_f s_f vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave input gate
xff3n q_f s_f vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slave
xff3p q_f s_f vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave
xff4n sf_f q_f vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak slave feedback
xff4p sf_f q_f vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak slave feedback
xgf4n sf_f cb_f s_f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave hold gate
xgf4p sf_f cp_f s_f vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave hold gate

* Late if either sample found a pulse
* Each sample holds until the next edge of its own side, so late is steady over a whole reference cycle.
xlp1 late s_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xlp2 late s_f vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xln1 late s_r lnn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xln2 lnn s_f vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair

.ends pfd
