* Phase-frequency detector with late sample
.subckt pfd ref fb win up upb dn dnb late vdd vss

* Reference edge flop
xmr1 pa_r rst_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset stack, twice the nfet
xmr2 a_r ref pa_r vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge of a while the edge input is low
xmr3 a_r rst_ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, discharges a on reset
xmr4 b_r a_r vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ restores b once a is low
xmr5 b_r ref nb_r vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stacked pair pulls b down on the edge
xmr6 nb_r a_r vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stacked pair pulls b down on the edge

* Feedback edge flop
xmf1 pa_f rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset stack, twice the nfet
xmf2 a_f fb pa_f vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge of a while the edge input is low
xmf3 a_f rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, discharges a on reset
xmf4 b_f a_f vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ restores b once a is low
xmf5 b_f fb nb_f vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stacked pair pulls b down on the edge
xmf6 nb_f a_f vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stacked pair pulls b down on the edge

* Reset when both flops are set
xnrp1 norp b_r vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ series pfets at four times the nfet
xnrp2 rst b_f norp vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ series pfets at four times the nfet
xnrn1 rst b_r vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xnrn2 rst b_f vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum


* Delay the reference flop's reset
* The up pulse is held longer than dn, because the pump's up leg gives less charge than its down
* leg in the short pulse pair of lock. The first inverter sets the skew and is sensitive to its width,
* since it also loads rst.
xrdan rst_mid rst vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 1.5 times minimum, sized on the detector and pump charge bench
xrdap rst_mid rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5 times minimum, sized on the detector and pump charge bench
xrdbn rst_ref rst_mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice minimum, drives the flop's reset pair
xrdbp rst_ref rst_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice minimum, drives the flop's reset pair

* Drive up and upb
* The upb path has a pass gate in place of an inverter, so both edges leave together.
xor1n i_r b_r vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ first buffer off the dynamic node
xor1p i_r b_r vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ first buffer off the dynamic node
xor2n j_r i_r vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ true path
xor2p j_r i_r vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ true path
xor3n up j_r vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives one switch gate pair
xor3p up j_r vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives one switch gate pair
xtrn i_r vdd k_r vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ always-on pass gate, matches one inverter
xtrp i_r vss k_r vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ always-on pass gate, matches one inverter
xor4n upb k_r vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives one switch gate pair
xor4p upb k_r vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives one switch gate pair

* Drive dn and dnb
* The dnb path has a pass gate in place of an inverter, so both edges leave together.
xof1n i_f b_f vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ first buffer off the dynamic node
xof1p i_f b_f vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ first buffer off the dynamic node
xof2n j_f i_f vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ true path
xof2p j_f i_f vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ true path
xof3n dn j_f vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 nf=1 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ drives one switch gate pair
xof3p dn j_f vdd vdd sky130_fd_pr__pfet_01v8 w=7.8 l=0.15 nf=1 ad=2.262 as=2.262 pd=16.18 ps=16.18 $ drives one switch gate pair
xtfn i_f vdd k_f vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ always-on pass gate, matches one inverter
xtfp i_f vss k_f vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ always-on pass gate, matches one inverter
xof4n dnb k_f vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 nf=1 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ drives one switch gate pair
xof4p dnb k_f vdd vdd sky130_fd_pr__pfet_01v8 w=7.8 l=0.15 nf=1 ad=2.262 as=2.262 pd=16.18 ps=16.18 $ drives one switch gate pair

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
