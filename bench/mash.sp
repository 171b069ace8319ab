MASH 1-1 modulator on the transistor MMD, cosimulation at 11.7 and 12.3
*cells: div23_tspc mmd

.param tin = {1/1.2g}
.param edge = 40p

* supply
vsupply vdd 0 {vdd}

* fbclk stand-in, a 1.2 GHz pulse behind a kit inverter for each divider
vclock clock_src 0 pulse(0 {vdd} 0 {edge} {edge} {tin/2 - edge} {tin})
xdrive_11p7_n fin_11p7 clock_src 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ 20 to 40 ps edges (20 to 80%) into the first cell's clock gates
xdrive_11p7_p fin_11p7 clock_src vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ twice the nfet for a balanced edge
xdrive_12p3_n fin_12p3 clock_src 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ same driver as the 11.7 divider
xdrive_12p3_p fin_12p3 clock_src vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ same driver as the 11.7 divider

* dividers under test
xmmd_11p7 fin_11p7 p0_11p7 p1_11p7 p2_11p7 fout_11p7 vdd 0 mmd
xmmd_12p3 fin_12p3 p0_12p3 p1_12p3 p2_12p3 fout_12p3 vdd 0 mmd

* fout load, estimate for the PFD fb input, the logic clock pins and their wire
cload_11p7 fout_11p7 0 25f
cload_12p3 fout_12p3 0 25f

* reset, released after four reference periods
vreset reset 0 pwl(0 0 40n 0 40.04n {vdd})

* bridges into and out of the logic
* Both thresholds sit at vdd/2 because an unknown state between them gives Icarus two
* rising edges (0 to x, x to 1) for every fout edge.
aclock_in [fout_11p7 fout_12p3 reset] [clock_11p7 clock_12p3 reset_n] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

acosim [clock_11p7 clock_12p3 reset_n] [q2_11p7 q1_11p7 q0_11p7 q2_12p3 q1_12p3 q0_12p3] modulators
.model modulators d_cosim simulation="ivlng" sim_args=["mash11_cosim.vvp"]

aprogram [q2_11p7 q1_11p7 q0_11p7 q2_12p3 q1_12p3 q0_12p3] [p2_11p7 p1_11p7 p0_11p7 p2_12p3 p1_12p3 p0_12p3] to_divider
.model to_divider dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

.options method=trap

.control
set num_threads=1

* build the plug-in in the run folder
shell $ROOT/bench/cosim.sh mash11_cosim.vvp

tran 10p 2.25u 0 16p

* hand the edges to the counter
wrdata mash_edges.dat v(fin_11p7) v(fout_11p7) v(fin_12p3) v(fout_12p3)
shell python3 $ROOT/bench/mash_count.py mash_edges.dat mash_ratios.txt
.endc
.end
