* TSPC 2/3 divider cell
.subckt div23_tspc fin modin p fo modout vdd vss

* modulus enable
xmodin_inv_n modin_bar modin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow control, minimum size
xmodin_inv_p modin_bar modin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow control, minimum size
xenable_nand_na enable_bar modin enable_stack vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the inverter
xenable_nand_nb enable_stack p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the inverter
xenable_nand_pa enable_bar modin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow control, minimum size
xenable_nand_pb enable_bar p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow control, minimum size

* divide-by-two state, next a = nor(a, s)
xa_1px a_pu1 a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three pfets in series charge the first node in half a clock
xa_1py a_pu2 s a_pu1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the stack above
xa_1pc a_first fin a_pu2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock next to the node to keep charge sharing off it
xa_1nx a_first a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ single pull-down, fast
xa_1ny a_first s vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ single pull-down, fast
xa_2pc a_second fin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge in the low phase
xa_2nd a_second a_first a_pd2 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair discharges in 30 ps
xa_2nc a_pd2 fin vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair discharges in 30 ps
xa_3pd a a_second vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output pull-up, 0.35 um length needs the width
xa_3nc a fin a_pd3 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair matched to the pull-up
xa_3nd a_pd3 a_second vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair matched to the pull-up

* state buffers
xa_inv_n a_bar a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two gates and the fo buffer
xa_inv_p a_bar a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet for a balanced edge
xfo_inv_n fo a_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ clocks the twelve clock gates of the next cell
xfo_inv_p fo a_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ twice the nfet for a balanced edge

* swallow, next s = a and modin and p
xs_1px s_pu1 a_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three pfets in series charge the first node in half a clock
xs_1py s_pu2 enable_bar s_pu1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the stack above
xs_1pc s_first fin s_pu2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock next to the node to keep charge sharing off it
xs_1nx s_first a_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ single pull-down, fast
xs_1ny s_first enable_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ single pull-down, fast
xs_2pc s_second fin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge in the low phase
xs_2nd s_second s_first s_pd2 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair discharges in 30 ps
xs_2nc s_pd2 fin vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair discharges in 30 ps
xs_3pd s s_second vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output pull-up, 0.35 um length needs the width
xs_3nc s fin s_pd3 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair matched to the pull-up
xs_3nd s_pd3 s_second vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair matched to the pull-up

* modulus out, next m = a and modin
xm_1px m_pu1 a_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three pfets in series charge the first node in half a clock
xm_1py m_pu2 modin_bar m_pu1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the stack above
xm_1pc m_first fin m_pu2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock next to the node to keep charge sharing off it
xm_1nx m_first a_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ single pull-down, fast
xm_1ny m_first modin_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ single pull-down, fast
xm_2pc m_second fin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge in the low phase
xm_2nd m_second m_first m_pd2 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair discharges in 30 ps
xm_2nc m_pd2 fin vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair discharges in 30 ps
xm_3pd m m_second vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output pull-up, 0.35 um length needs the width
xm_3nc m fin m_pd3 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair matched to the pull-up
xm_3nd m_pd3 m_second vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair matched to the pull-up

* modulus output buffer
xm_inv_n m_bar m vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the state node
xm_inv_p m_bar m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet for a balanced edge
xmodout_inv_n modout m_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the previous cell or the output buffer
xmodout_inv_p modout m_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ twice the nfet for a balanced edge
.ends div23_tspc
