* CML divide-by-two
.subckt div2_cml clkp clkn ip in qp qn ibias vdd vss
xcore clkp clkn ip in qp qn ibias gate_p gate_n vdd vss div2_cml_core
* wire estimate, MIM bottom plate to substrate
c_plate_p gate_p vss 2f
* wire estimate, MIM bottom plate to substrate
c_plate_n gate_n vss 2f
.ends div2_cml

* The drawn devices sit in a core of their own, so that the layout is checked against them without
* the estimated wire loads.
.subckt div2_cml_core clkp clkn ip in qp qn ibias gate_p gate_n vdd vss

* tail bias
xm_bias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 50 uA diode, two 2 um unit fingers

* Couple the clock through MIM and rebias it to 1.2 V. At the tank's vdd common mode the clock pair
* would leave the tail no headroom.
xc_clkp clkp gate_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 288 fF against the wider clock pair's gates
xc_clkn clkn gate_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ matches xc_clkp
xr_gate_p gate_p clock_bias vss sky130_fd_pr__res_high_po_0p35 l=22 $ 20 kOhm, high-pass corner near 50 MHz
xr_gate_n gate_n clock_bias vss sky130_fd_pr__res_high_po_0p35 l=22 $ matches xr_gate_p

* clock bias at two thirds of vdd
xr_top vdd clock_bias vss sky130_fd_pr__res_high_po_0p35 l=22 $ 20 kOhm, divider draws 30 uA
xr_bottom clock_bias vss vss sky130_fd_pr__res_high_po_0p35 l=44 $ 40 kOhm, sets 1.2 V at tt
xc_bias clock_bias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, holds the bias against clock feedthrough

* master latch, tracks on clkp
xr_master_p vdd ip vss sky130_fd_pr__res_high_po_2p85 l=2.25 $ 400 Ohm, 0.6 V swing at 1.5 mA
xr_master_n vdd in vss sky130_fd_pr__res_high_po_2p85 l=2.25 $ matches xr_master_p
xm_master_dp in qn master_track vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=3.48 pd=18.32 ps=27.48 $ data pair, gm x R about 2 with the body effect
xm_master_dn ip qp master_track vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=3.48 pd=18.32 ps=27.48 $ matches xm_master_dp
xm_master_hp in ip master_hold vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48 $ hold pair stronger than the data pair, so a 0.2 V peak clock still divides at 1.8 GHz
xm_master_hn ip in master_hold vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48 $ matches xm_master_hp
xm_master_ct master_track gate_p master_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48 $ clock pair, wide so a small clock at the bottom band still steers the tail
xm_master_ch master_hold gate_n master_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48 $ matches xm_master_ct
xm_master_tail master_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=60 ad=17.4 as=18.56 pd=137.4 ps=146.56 $ 1.5 mA, 60 units against the diode's 2

* slave latch, tracks on clkn
xr_slave_p vdd qp vss sky130_fd_pr__res_high_po_2p85 l=2.25 $ matches xr_master_p
xr_slave_n vdd qn vss sky130_fd_pr__res_high_po_2p85 l=2.25 $ matches xr_master_p
xm_slave_dp qn ip slave_track vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=3.48 pd=18.32 ps=27.48 $ matches xm_master_dp
xm_slave_dn qp in slave_track vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=3.48 pd=18.32 ps=27.48 $ matches xm_master_dp
xm_slave_hp qn qp slave_hold vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48 $ matches xm_master_hp
xm_slave_hn qp qn slave_hold vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48 $ matches xm_master_hp
xm_slave_ct slave_track gate_n slave_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48 $ matches xm_master_ct
xm_slave_ch slave_hold gate_p slave_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48 $ matches xm_master_ct
xm_slave_tail slave_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=60 ad=17.4 as=18.56 pd=137.4 ps=146.56 $ matches xm_master_tail
.ends div2_cml_core
