* TSPC 2/3 divider cell
.subckt div23_tspc fin modin p fo modout vdd vss

* divide-by-two state, next a = nor(a, s)
* Keep each clock pfet next to its first node and the data pfets above it. A data pfet next to the
* node shares the stack node's charge into it when its input falls while fin is high, which lifted
* a_first to 0.6 V and drained a_second at ff before the next edge.
xa_1pc a_first fin a_pu vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ charges the first node within half a clock
xa_1pa a_pu a_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the clock pfet
xa_1ps a_pu s_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the clock pfet
xa_1na a_first a_bar a_pd1 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair
xa_1ns a_pd1 s_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair
xa_2pc a_second fin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge in the low phase
xa_2nd a_second a_first a_pd2 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair discharges in 30 ps
xa_2nc a_pd2 fin vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair discharges in 30 ps
xa_3pd a_bar a_second vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output pull-up, 0.35 um length needs the width
xa_3nc a_bar fin a_pd3 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair matched to the pull-up
xa_3nd a_pd3 a_second vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair matched to the pull-up

* state output
xfo_inv_n fo a_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one stage to the twelve clock gates of the next cell
xfo_inv_p fo a_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet for a balanced edge

* swallow, next s = a and modin and p
xs_1pc s_first fin s_pu vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ charges the first node within half a clock
xs_1pa s_pu fo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
xs_1pm s_pu modin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
xs_1pp s_pu p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
xs_1nm s_first modin s_pd1 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ late modin at the top of the stack of three
xs_1na s_pd1 fo s_pd1b vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of three
xs_1np s_pd1b p vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of three
xs_2pc s_second fin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge in the low phase
xs_2nd s_second s_first s_pd2 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair discharges in 30 ps
xs_2nc s_pd2 fin vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair discharges in 30 ps
xs_3pd s_bar s_second vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output pull-up, 0.35 um length needs the width
xs_3nc s_bar fin s_pd3 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair matched to the pull-up
xs_3nd s_pd3 s_second vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair matched to the pull-up

* modulus out, next m = a and modin
* Evaluate the modulus with nfets, which may fall in either clock phase, because modin
* arrives through the next cell late in the fin cycle at 1.5 GHz.
xm_1pc m_first fin m_pu vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ charges the first node within half a clock
xm_1pa m_pu fo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
xm_1pm m_pu modin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
xm_1nm m_first modin m_pd1 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ late modin at the top of the stack
xm_1na m_pd1 fo vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair
xm_2pc m_second fin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge in the low phase
xm_2nd m_second m_first m_pd2 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair discharges in 30 ps
xm_2nc m_pd2 fin vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair discharges in 30 ps
xm_3pd m_bar m_second vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output pull-up, 0.35 um length needs the width
xm_3nc m_bar fin m_pd3 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair matched to the pull-up
xm_3nd m_pd3 m_second vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair matched to the pull-up

* modulus output
xmodout_inv_n modout m_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the previous cell or the output buffer
xmodout_inv_p modout m_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ twice the nfet for a balanced edge
.ends div23_tspc
