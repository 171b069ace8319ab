Charge pump driven by the detector
*cells: pfd cp

.options method=trap klu

* Supplies, bias and out held at 0.85 V
vdd vdd 0 {vdd}
vlo lo 0 0
vout vs 0 0.85
vt0 vtap0 0 0.55
vt1 vtap1 0 0.70
vt2 vtap2 0 0.85
vt3 vtap3 0 1.00
vt4 vtap4 0 1.15

* Pumps driven by the detector, feedback on time, 1 ns late and 1 ns early
vrefp refp 0 pulse({vdd} 0 2n 100p 100p 4.9n 10n)
xrn ref refp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp ref refp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vaq0 vs outq0 0
vaq1 vs outq1 0
vaq2 vs outq2 0
vfb0 fbp0 0 pulse({vdd} 0 2n 100p 100p 4.9n 10n)
vfb1 fbp1 0 pulse({vdd} 0 3n 100p 100p 4.9n 10n)
vfb2 fbp2 0 pulse({vdd} 0 1n 100p 100p 4.9n 10n)
xfn0 fb0 fbp0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp0 fb0 fbp0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn1 fb1 fbp1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp1 fb1 fbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn2 fb2 fbp2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp2 fb2 fbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp0 ref fb0 lo up0 upb0 dn0 dnb0 late0 vdd 0 pfd
xp1 ref fb1 lo up1 upb1 dn1 dnb1 late1 vdd 0 pfd
xp2 ref fb2 lo up2 upb2 dn2 dnb2 late2 vdd 0 pfd
ibq0 vdd ibq0 50u
ibq1 vdd ibq1 50u
ibq2 vdd ibq2 50u
xq0 up0 upb0 dn0 dnb0 outq0 lo lo lo lo vdd lo lo lo lo ibq0 vtap0 vtap1 vtap2 vtap3 vtap4 vdd 0 cp
xq1 up1 upb1 dn1 dnb1 outq1 lo lo lo lo vdd lo lo lo lo ibq1 vtap0 vtap1 vtap2 vtap3 vtap4 vdd 0 cp
xq2 up2 upb2 dn2 dnb2 outq2 lo lo lo lo vdd lo lo lo lo ibq2 vtap0 vtap1 vtap2 vtap3 vtap4 vdd 0 cp

.control
set num_threads=1

* Charge a cycle with the detector driving
echo "driving the pumps from the detector"
tran 1p 22n 0 10p
let q0 = 0
let q1 = 0
let q2 = 0
meas tran q0 integ i(vaq0) from=12n to=22n
meas tran q1 integ i(vaq1) from=12n to=22n
meas tran q2 integ i(vaq2) from=12n to=22n
let q_lock_fc = -q0*1e15
let q_late_1ns_fc = -q1*1e15
let q_early_1ns_fc = -q2*1e15
let icp_pulsed_ua = (q2 - q1)/2e-9*1e6
print q_lock_fc q_late_1ns_fc q_early_1ns_fc icp_pulsed_ua
.endc
.end
