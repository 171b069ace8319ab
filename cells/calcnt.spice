* Gated calibration counter
.subckt calcnt clk en clr q0 q1 q2 q3 vdd vss

* control inverters
xen_inv_n en_bar en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow control, minimum size
xen_inv_p en_bar en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow control, minimum size
xclr_inv_n clr_bar clr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow control, minimum size
xclr_inv_p clr_bar clr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow control, minimum size

* enable flip-flop
* Sample en_bar rather than en, so that the precharged node never discharges while en is low
* and the idle counter draws no switching current from a running clk.
xsync_1p sync_pu en_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resolves an asynchronous en within half a clock
xsync_1pc sync_first clk sync_pu vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the data pfet
xsync_1n sync_first en_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ single pull-down
xsync_2pc sync_second clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge in the low phase
xsync_2nd sync_second sync_first sync_pd2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, evaluates in 30 ps
xsync_2nc sync_pd2 clk vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, evaluates in 30 ps
xsync_3pd en_sync sync_second vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the latch input
xsync_3nc en_sync clk sync_pd3 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair matched to the pull-up
xsync_3nd sync_pd3 sync_second vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair matched to the pull-up

* enable latch, open while clk is low
xgate_1pc gate_pu1 clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles within the 417 ps low phase
xgate_1p gate_x en_sync gate_pu1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the clock pfet
xgate_1n gate_x en_sync vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ single pull-down
xgate_2pc gate_pu2 clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles within the 417 ps low phase
xgate_2p en_gate gate_x gate_pu2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the clock pfet
xgate_2n en_gate gate_x vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ single pull-down

* clock gate
xand_nc gclk_bar clk and_stack vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, fast rising gclk
xand_ne and_stack en_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, fast rising gclk
xand_pc gclk_bar clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ parallel pull-up
xand_pe gclk_bar en_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ parallel pull-up
xgclk_inv_n gclk gclk_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ clocks the first stage, four gates
xgclk_inv_p gclk gclk_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ twice the nfet for a balanced edge

* bit 0
xbit0_1p bit0_pu bit0_state vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two pfets in series charge the first node in half a clock
xbit0_1pc bit0_first gclk bit0_pu vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the data pfet
xbit0_1n bit0_first bit0_state vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ single pull-down
xbit0_2pc bit0_second gclk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge in the low phase
xbit0_2nd bit0_second bit0_first bit0_pd2 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair discharges in 30 ps
xbit0_2nc bit0_pd2 gclk vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair discharges in 30 ps
xbit0_3pd bit0_state bit0_second vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output pull-up, 0.35 um length needs the width
xbit0_3nc bit0_state gclk bit0_pd3 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair matched to the pull-up
xbit0_3nd bit0_pd3 bit0_second vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair matched to the pull-up
xbit0_inv_n bit0_state_bar bit0_state vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocks the next bit and drives the output buffer
xbit0_inv_p bit0_state_bar bit0_state vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet for a balanced edge
xbit0_keep_n bit0_state bit0_state_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, the state must hold while the clock is stopped
xbit0_keep_p bit0_state bit0_state_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, the state must hold while the clock is stopped
xbit0_hold_p bit0_second bit0_state vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper for a long high phase
xbit0_hold_n bit0_second bit0_state bit0_pd2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, clocked by the stage-two clock nfet
xbit0_clr_out bit0_state clr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overrides the weak keeper
xbit0_q_n q0 bit0_state_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives a logic input and 50 um of wire
xbit0_q_p q0 bit0_state_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet for a balanced edge

* bit 1
xbit1_1p bit1_pu bit1_state vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two pfets in series charge the first node in half a clock
xbit1_1pc bit1_first bit0_state_bar bit1_pu vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the data pfet
xbit1_1n bit1_first bit1_state vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ single pull-down
xbit1_2pc bit1_second bit0_state_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge in the low phase
xbit1_2nd bit1_second bit1_first bit1_pd2 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair discharges in 30 ps
xbit1_2nc bit1_pd2 bit0_state_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair discharges in 30 ps
xbit1_3pd bit1_state bit1_second vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output pull-up, 0.35 um length needs the width
xbit1_3nc bit1_state bit0_state_bar bit1_pd3 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair matched to the pull-up
xbit1_3nd bit1_pd3 bit1_second vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair matched to the pull-up
xbit1_inv_n bit1_state_bar bit1_state vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocks the next bit and drives the output buffer
xbit1_inv_p bit1_state_bar bit1_state vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet for a balanced edge
xbit1_keep_n bit1_state bit1_state_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, the state must hold while the clock is stopped
xbit1_keep_p bit1_state bit1_state_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, the state must hold while the clock is stopped
xbit1_hold_p bit1_second bit1_state vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper for a long high phase
xbit1_hold_n bit1_second bit1_state bit1_pd2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, clocked by the stage-two clock nfet
xbit1_hold_first bit1_first bit1_second bit1_pd2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, holds the first node low against the off clock pfet's leakage through a long high phase
xbit1_clr_out bit1_state clr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overrides the weak keeper
xbit1_clr_first bit1_first clr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only fights a stopped clock pfet
xbit1_clr_second bit1_second clr_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ only fights a stopped clock nfet
xbit1_q_n q1 bit1_state_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives a logic input and 50 um of wire
xbit1_q_p q1 bit1_state_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet for a balanced edge

* bit 2
xbit2_1p bit2_pu bit2_state vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two pfets in series charge the first node in half a clock
xbit2_1pc bit2_first bit1_state_bar bit2_pu vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the data pfet
xbit2_1n bit2_first bit2_state vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ single pull-down
xbit2_2pc bit2_second bit1_state_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge in the low phase
xbit2_2nd bit2_second bit2_first bit2_pd2 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair discharges in 30 ps
xbit2_2nc bit2_pd2 bit1_state_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair discharges in 30 ps
xbit2_3pd bit2_state bit2_second vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output pull-up, 0.35 um length needs the width
xbit2_3nc bit2_state bit1_state_bar bit2_pd3 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair matched to the pull-up
xbit2_3nd bit2_pd3 bit2_second vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair matched to the pull-up
xbit2_inv_n bit2_state_bar bit2_state vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocks the next bit and drives the output buffer
xbit2_inv_p bit2_state_bar bit2_state vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet for a balanced edge
xbit2_keep_n bit2_state bit2_state_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, the state must hold while the clock is stopped
xbit2_keep_p bit2_state bit2_state_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, the state must hold while the clock is stopped
xbit2_hold_p bit2_second bit2_state vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper for a long high phase
xbit2_hold_n bit2_second bit2_state bit2_pd2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, clocked by the stage-two clock nfet
xbit2_hold_first bit2_first bit2_second bit2_pd2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, holds the first node low against the off clock pfet's leakage through a long high phase
xbit2_clr_out bit2_state clr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overrides the weak keeper
xbit2_clr_first bit2_first clr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only fights a stopped clock pfet
xbit2_clr_second bit2_second clr_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ only fights a stopped clock nfet
xbit2_q_n q2 bit2_state_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives a logic input and 50 um of wire
xbit2_q_p q2 bit2_state_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet for a balanced edge

* bit 3
xbit3_1p bit3_pu bit3_state vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two pfets in series charge the first node in half a clock
xbit3_1pc bit3_first bit2_state_bar bit3_pu vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the data pfet
xbit3_1n bit3_first bit3_state vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ single pull-down
xbit3_2pc bit3_second bit2_state_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge in the low phase
xbit3_2nd bit3_second bit3_first bit3_pd2 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair discharges in 30 ps
xbit3_2nc bit3_pd2 bit2_state_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair discharges in 30 ps
xbit3_3pd bit3_state bit3_second vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output pull-up, 0.35 um length needs the width
xbit3_3nc bit3_state bit2_state_bar bit3_pd3 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair matched to the pull-up
xbit3_3nd bit3_pd3 bit3_second vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair matched to the pull-up
xbit3_inv_n bit3_state_bar bit3_state vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocks the next bit and drives the output buffer
xbit3_inv_p bit3_state_bar bit3_state vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet for a balanced edge
xbit3_keep_n bit3_state bit3_state_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, the state must hold while the clock is stopped
xbit3_keep_p bit3_state bit3_state_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, the state must hold while the clock is stopped
xbit3_hold_p bit3_second bit3_state vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper for a long high phase
xbit3_hold_n bit3_second bit3_state bit3_pd2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, clocked by the stage-two clock nfet
xbit3_hold_first bit3_first bit3_second bit3_pd2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, holds the first node low against the off clock pfet's leakage through a long high phase
xbit3_clr_out bit3_state clr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overrides the weak keeper
xbit3_clr_first bit3_first clr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only fights a stopped clock pfet
xbit3_clr_second bit3_second clr_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ only fights a stopped clock nfet
xbit3_q_n q3 bit3_state_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives a logic input and 50 um of wire
xbit3_q_p q3 bit3_state_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet for a balanced edge
.ends calcnt
