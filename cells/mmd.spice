* Multi-modulus divider, 8 to 15
.subckt mmd fin p0 p1 p2 fout vdd vss

* divider chain
* The cells read p2, p1 and p0 at the fin edges 3, 1 and 0 cycles before each fout rising edge.
* A p launched after fout edge k sets the cycle from edge k+1, so it must settle within N - 3 fin
* cycles of edge k (4.2 ns at N = 8 and 1.2 GHz) and may change right after edge k+1.
xcell0 fin modulus1 p0 fo0 modulus0 vdd vss div23_tspc
xcell1 fo0 modulus2 p1 fo1 modulus1 vdd vss div23_tspc
xcell2 fo1 vdd p2 fo2 modulus2 vdd vss div23_tspc

* output buffer
* Take fout from the first cell's modulus output because it is retimed by fin, so its edge
* carries one flip-flop delay instead of the whole ripple.
xfout_inv1_n fout_bar modulus0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fan-out of three into the last stage
xfout_inv1_p fout_bar modulus0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for a balanced edge
xfout_inv2_n fout fout_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ about 40 ps edges into 25 fF
xfout_inv2_p fout fout_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ twice the nfet for a balanced edge
.ends mmd
