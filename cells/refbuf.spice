* Reference receiver
.subckt refbuf in out vdd vss

* input inverter, threshold at mid-supply
xm_in_n mid in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small input, about 5 fF with the pfet
xm_in_p mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 2.6x the nfet puts the threshold at 0.9 V at tt

* output driver
xm_out_n out mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ fanout of 5 from the input stage, 2 um fingers because 1 um fingers have no valid model at ss
xm_out_p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=10.4 l=0.15 nf=4 ad=1.508 as=2.262 pd=11.56 ps=17.34 $ same ratio as the input stage for equal edges
.ends refbuf
