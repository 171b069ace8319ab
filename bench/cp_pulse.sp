Charge pump driven by the detector, as in the loop
*cells: refbuf pfd cp lpf

.options method=trap klu

* Supplies and ladder taps
vdd vdd 0 {vdd}
vlo lo 0 0
vt0 vtap0 0 0.55
vt1 vtap1 0 0.70
vt2 vtap2 0 0.85
vt3 vtap3 0 1.00
vt4 vtap4 0 1.15

* Reference through 50 Ohm, and the feedback drive with the divider model's 50 ps ramps
* The control block moves every feedback source so that the offsets hold at the detector's pins.
vref source 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
vfb_m10 fbdrive_m10 0 pulse(0 {vdd} 1.9900e-09 50p 50p 4.95n 10n)
vfb_m5 fbdrive_m5 0 pulse(0 {vdd} 1.9950e-09 50p 50p 4.95n 10n)
vfb_lock fbdrive_lock 0 pulse(0 {vdd} 2.0000e-09 50p 50p 4.95n 10n)
vfb_p5 fbdrive_p5 0 pulse(0 {vdd} 2.0050e-09 50p 50p 4.95n 10n)
vfb_p10 fbdrive_p10 0 pulse(0 {vdd} 2.0100e-09 50p 50p 4.95n 10n)
vfb_late fbdrive_late 0 pulse(0 {vdd} 3n 50p 50p 4.95n 10n)
vfb_early fbdrive_early 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)

* Lock cases at trim 16 into the loop filter, the oscillator's varactors and the wire estimate
* The feedback side copies the MMD's output buffer, FB_BUFFER in bench/spur.py.
* Offset -10 ps
rref_m10 source refin_m10 50
xrefbuf_m10 refin_m10 ref_m10 vdd 0 refbuf
cw_ref_m10 ref_m10 0 8f
xfbn1_m10 fbbar_m10 fbdrive_m10 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbp1_m10 fbbar_m10 fbdrive_m10 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbn2_m10 fb_m10 fbbar_m10 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xfbp2_m10 fb_m10 fbbar_m10 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
cw_fb_m10 fb_m10 0 8f
xpfd_m10 ref_m10 fb_m10 lo up_m10 upb_m10 dn_m10 dnb_m10 late_m10 vdd 0 pfd
ib_m10 vdd ib_m10 50u
xcp_m10 up_m10 upb_m10 dn_m10 dnb_m10 out_m10 lo lo lo lo vdd lo lo lo lo ib_m10
+ vtap0 vtap1 vtap2 vtap3 vtap4 vdd 0 cp
vq_m10 out_m10 vctrl_m10 0
xlpf_m10 vctrl_m10 lo vdd 0 lpf
xcvco_m10 vctrl_m10 0 sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ 0.49 pF, the oscillator's vctrl load at tt
cw_vctrl_m10 vctrl_m10 0 10f

* Offset -5 ps
rref_m5 source refin_m5 50
xrefbuf_m5 refin_m5 ref_m5 vdd 0 refbuf
cw_ref_m5 ref_m5 0 8f
xfbn1_m5 fbbar_m5 fbdrive_m5 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbp1_m5 fbbar_m5 fbdrive_m5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbn2_m5 fb_m5 fbbar_m5 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xfbp2_m5 fb_m5 fbbar_m5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
cw_fb_m5 fb_m5 0 8f
xpfd_m5 ref_m5 fb_m5 lo up_m5 upb_m5 dn_m5 dnb_m5 late_m5 vdd 0 pfd
ib_m5 vdd ib_m5 50u
xcp_m5 up_m5 upb_m5 dn_m5 dnb_m5 out_m5 lo lo lo lo vdd lo lo lo lo ib_m5
+ vtap0 vtap1 vtap2 vtap3 vtap4 vdd 0 cp
vq_m5 out_m5 vctrl_m5 0
xlpf_m5 vctrl_m5 lo vdd 0 lpf
xcvco_m5 vctrl_m5 0 sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ 0.49 pF, the oscillator's vctrl load at tt
cw_vctrl_m5 vctrl_m5 0 10f

* Offset 0 ps
rref_lock source refin_lock 50
xrefbuf_lock refin_lock ref_lock vdd 0 refbuf
cw_ref_lock ref_lock 0 8f
xfbn1_lock fbbar_lock fbdrive_lock 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbp1_lock fbbar_lock fbdrive_lock vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbn2_lock fb_lock fbbar_lock 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xfbp2_lock fb_lock fbbar_lock vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
cw_fb_lock fb_lock 0 8f
xpfd_lock ref_lock fb_lock lo up_lock upb_lock dn_lock dnb_lock late_lock vdd 0 pfd
ib_lock vdd ib_lock 50u
xcp_lock up_lock upb_lock dn_lock dnb_lock out_lock lo lo lo lo vdd lo lo lo lo ib_lock
+ vtap0 vtap1 vtap2 vtap3 vtap4 vdd 0 cp
vq_lock out_lock vctrl_lock 0
xlpf_lock vctrl_lock lo vdd 0 lpf
xcvco_lock vctrl_lock 0 sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ 0.49 pF, the oscillator's vctrl load at tt
cw_vctrl_lock vctrl_lock 0 10f

* Offset 5 ps
rref_p5 source refin_p5 50
xrefbuf_p5 refin_p5 ref_p5 vdd 0 refbuf
cw_ref_p5 ref_p5 0 8f
xfbn1_p5 fbbar_p5 fbdrive_p5 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbp1_p5 fbbar_p5 fbdrive_p5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbn2_p5 fb_p5 fbbar_p5 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xfbp2_p5 fb_p5 fbbar_p5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
cw_fb_p5 fb_p5 0 8f
xpfd_p5 ref_p5 fb_p5 lo up_p5 upb_p5 dn_p5 dnb_p5 late_p5 vdd 0 pfd
ib_p5 vdd ib_p5 50u
xcp_p5 up_p5 upb_p5 dn_p5 dnb_p5 out_p5 lo lo lo lo vdd lo lo lo lo ib_p5
+ vtap0 vtap1 vtap2 vtap3 vtap4 vdd 0 cp
vq_p5 out_p5 vctrl_p5 0
xlpf_p5 vctrl_p5 lo vdd 0 lpf
xcvco_p5 vctrl_p5 0 sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ 0.49 pF, the oscillator's vctrl load at tt
cw_vctrl_p5 vctrl_p5 0 10f

* Offset 10 ps
rref_p10 source refin_p10 50
xrefbuf_p10 refin_p10 ref_p10 vdd 0 refbuf
cw_ref_p10 ref_p10 0 8f
xfbn1_p10 fbbar_p10 fbdrive_p10 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbp1_p10 fbbar_p10 fbdrive_p10 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbn2_p10 fb_p10 fbbar_p10 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xfbp2_p10 fb_p10 fbbar_p10 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
cw_fb_p10 fb_p10 0 8f
xpfd_p10 ref_p10 fb_p10 lo up_p10 upb_p10 dn_p10 dnb_p10 late_p10 vdd 0 pfd
ib_p10 vdd ib_p10 50u
xcp_p10 up_p10 upb_p10 dn_p10 dnb_p10 out_p10 lo lo lo lo vdd lo lo lo lo ib_p10
+ vtap0 vtap1 vtap2 vtap3 vtap4 vdd 0 cp
vq_p10 out_p10 vctrl_p10 0
xlpf_p10 vctrl_p10 lo vdd 0 lpf
xcvco_p10 vctrl_p10 0 sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ 0.49 pF, the oscillator's vctrl load at tt
cw_vctrl_p10 vctrl_p10 0 10f

* Long pulses with out held at 0.85 V, for the pulsed current
vhold hold 0 0.85
* Feedback 1 ns late
rref_late source refin_late 50
xrefbuf_late refin_late ref_late vdd 0 refbuf
cw_ref_late ref_late 0 8f
xfbn1_late fbbar_late fbdrive_late 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbp1_late fbbar_late fbdrive_late vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbn2_late fb_late fbbar_late 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xfbp2_late fb_late fbbar_late vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
cw_fb_late fb_late 0 8f
xpfd_late ref_late fb_late lo up_late upb_late dn_late dnb_late late_late vdd 0 pfd
ib_late vdd ib_late 50u
xcp_late up_late upb_late dn_late dnb_late out_late lo lo lo lo vdd lo lo lo lo ib_late
+ vtap0 vtap1 vtap2 vtap3 vtap4 vdd 0 cp
vq_late out_late hold 0

* Feedback 1 ns early
rref_early source refin_early 50
xrefbuf_early refin_early ref_early vdd 0 refbuf
cw_ref_early ref_early 0 8f
xfbn1_early fbbar_early fbdrive_early 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbp1_early fbbar_early fbdrive_early vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbn2_early fb_early fbbar_early 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xfbp2_early fb_early fbbar_early vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
cw_fb_early fb_early 0 8f
xpfd_early ref_early fb_early lo up_early upb_early dn_early dnb_early late_early vdd 0 pfd
ib_early vdd ib_early 50u
xcp_early up_early upb_early dn_early dnb_early out_early lo lo lo lo vdd lo lo lo lo ib_early
+ vtap0 vtap1 vtap2 vtap3 vtap4 vdd 0 cp
vq_early out_early hold 0

.ic v(vctrl_m10)=0.85 v(xlpf_m10.zero)=0.85 v(vctrl_m5)=0.85 v(xlpf_m5.zero)=0.85 v(vctrl_lock)=0.85 v(xlpf_lock.zero)=0.85 v(vctrl_p5)=0.85 v(xlpf_p5.zero)=0.85 v(vctrl_p10)=0.85 v(xlpf_p10.zero)=0.85

.control
set num_threads=1

* Measure how far the feedback pin lags the reference pin with equal source edges
echo "cp_pulse: measuring the skew of the two drivers"
tran 1p 3n 0 5p
let half = 0.5*@vdd[dc]
meas tran t_ref when v(ref_lock)=half rise=1
meas tran t_fb when v(fb_lock)=half rise=1
let skew = t_fb - t_ref
let driver_skew_ps = skew*1e12
print driver_skew_ps

* Place each feedback edge at its offset from the reference pin
let vhigh = @vdd[dc]
let td = 2e-9 - 10e-12 - skew
alter @vfb_m10[pulse] = [ 0 $&vhigh $&td 50e-12 50e-12 4.95e-9 10e-9 ]
let td = 2e-9 - 5e-12 - skew
alter @vfb_m5[pulse] = [ 0 $&vhigh $&td 50e-12 50e-12 4.95e-9 10e-9 ]
let td = 2e-9 - skew
alter @vfb_lock[pulse] = [ 0 $&vhigh $&td 50e-12 50e-12 4.95e-9 10e-9 ]
let td = 2e-9 + 5e-12 - skew
alter @vfb_p5[pulse] = [ 0 $&vhigh $&td 50e-12 50e-12 4.95e-9 10e-9 ]
let td = 2e-9 + 10e-12 - skew
alter @vfb_p10[pulse] = [ 0 $&vhigh $&td 50e-12 50e-12 4.95e-9 10e-9 ]
let tdl = 3e-9 - skew
let tde = 1e-9 - skew
alter @vfb_late[pulse] = [ 0 $&vhigh $&tdl 50e-12 50e-12 4.95e-9 10e-9 ]
alter @vfb_early[pulse] = [ 0 $&vhigh $&tde 50e-12 50e-12 4.95e-9 10e-9 ]

* Run six cycles, the last one in the pump's steady state
echo "cp_pulse: driving the pumps for six reference cycles"
tran 1p 62n 0 5p
let half = 0.5*@vdd[dc]

* Offsets as they arrive at the detector's pins
meas tran r_m10 when v(ref_m10)=half rise=1 td=51n
meas tran f_m10 when v(fb_m10)=half rise=1 td=51n
meas tran q_m10 integ i(vq_m10) from=51n to=61n
meas tran r_m5 when v(ref_m5)=half rise=1 td=51n
meas tran f_m5 when v(fb_m5)=half rise=1 td=51n
meas tran q_m5 integ i(vq_m5) from=51n to=61n
meas tran r_lock when v(ref_lock)=half rise=1 td=51n
meas tran f_lock when v(fb_lock)=half rise=1 td=51n
meas tran q_lock integ i(vq_lock) from=51n to=61n
meas tran r_p5 when v(ref_p5)=half rise=1 td=51n
meas tran f_p5 when v(fb_p5)=half rise=1 td=51n
meas tran q_p5 integ i(vq_p5) from=51n to=61n
meas tran r_p10 when v(ref_p10)=half rise=1 td=51n
meas tran f_p10 when v(fb_p10)=half rise=1 td=51n
meas tran q_p10 integ i(vq_p10) from=51n to=61n
meas tran q_prev integ i(vq_lock) from=41n to=51n
meas tran q_late integ i(vq_late) from=51n to=61n
meas tran q_early integ i(vq_early) from=51n to=61n
let off_m10_ps = (f_m10 - r_m10)*1e12
let off_m5_ps = (f_m5 - r_m5)*1e12
let off_lock_ps = (f_lock - r_lock)*1e12
let off_p5_ps = (f_p5 - r_p5)*1e12
let off_p10_ps = (f_p10 - r_p10)*1e12
print off_m10_ps off_m5_ps off_lock_ps off_p5_ps off_p10_ps

* Net charge of the last cycle, positive into the filter
let q_m10_fc = q_m10*1e15
let q_m5_fc = q_m5*1e15
let q_lock_fc = q_lock*1e15
let q_p5_fc = q_p5*1e15
let q_p10_fc = q_p10*1e15
let q_lock_settle_fc = (q_lock - q_prev)*1e15
print q_m10_fc q_m5_fc q_lock_fc q_p5_fc q_p10_fc q_lock_settle_fc

* Zero-charge offset from a straight line through the five lock cases
let x = vector(5)
let y = vector(5)
let x[0] = off_m10_ps
let x[1] = off_m5_ps
let x[2] = off_lock_ps
let x[3] = off_p5_ps
let x[4] = off_p10_ps
let y[0] = q_m10_fc
let y[1] = q_m5_fc
let y[2] = q_lock_fc
let y[3] = q_p5_fc
let y[4] = q_p10_fc
let xm = mean(x)
let ym = mean(y)
let slope = mean((x - xm)*(y - ym))/mean((x - xm)*(x - xm))
let zero_charge_ps = xm - ym/slope
let icp_lock_ua = slope*1e3
print zero_charge_ps icp_lock_ua

* Long pulses, positive when the pump sources
let q_late_1ns_fc = q_late*1e15
let q_early_1ns_fc = q_early*1e15
let icp_pulsed_ua = (q_late - q_early)/2e-9*1e6
print q_late_1ns_fc q_early_1ns_fc icp_pulsed_ua
.endc
.end
