PFD reset pulse, dead zone and late sample
*cells: pfd

.options method=trap klu trtol=0.5

* Supplies, the detector and its drivers on their own for power
vdd vdd 0 {vdd}
vdd0 vdd0 0 {vdd}

* Pump switch nodes at their levels with out at 0.85 V
vout out 0 0.85
vpsrc psrc 0 1.18
vnsrc nsrc 0 0.72

* Reference, an edge every 10 ns from 2 ns
vrefp refp 0 pulse({vdd} 0 2n 100p 100p 4.9n 10n)

* Feedback, one offset a cycle
* Cycles 0 to 7 are lock (twice), 5, -5, 20, -20, 50 and -50 ps, cycles 8 and 9 are 1 ns late and
* early with win low, and cycles 10 to 14 are lock, 1 ns late, 1 ns early, 2 ns early and 2 ns late
* with win high. Each step of the offset leaves the feedback low for 2.9 ns or more.
vfbp fbp 0 pwl(0 {vdd} 2000p {vdd} 2100p 0 7000p 0 7100p {vdd} 12000p {vdd} 12100p 0 17000p 0
+ 17100p {vdd} 22005p {vdd} 22105p 0 27005p 0 27105p {vdd} 31995p {vdd} 32095p 0 36995p 0
+ 37095p {vdd} 42020p {vdd} 42120p 0 47020p 0 47120p {vdd} 51980p {vdd} 52080p 0 56980p 0
+ 57080p {vdd} 62050p {vdd} 62150p 0 67050p 0 67150p {vdd} 71950p {vdd} 72050p 0 76950p 0
+ 77050p {vdd} 83000p {vdd} 83100p 0 88000p 0 88100p {vdd} 91000p {vdd} 91100p 0 96000p 0
+ 96100p {vdd} 102000p {vdd} 102100p 0 107000p 0 107100p {vdd} 113000p {vdd} 113100p 0 118000p 0
+ 118100p {vdd} 121000p {vdd} 121100p 0 126000p 0 126100p {vdd} 130000p {vdd} 130100p 0 135000p 0
+ 135100p {vdd} 144000p {vdd} 144100p 0 149000p 0 149100p {vdd})

* Window select, raised at 100.5 ns while both delayed copies of each input are low
vwinp winp 0 pwl(0 {vdd} 100.5n {vdd} 100.6n 0)

* Input drivers
xrn ref refp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp ref refp vdd0 vdd0 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn fb fbp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp fb fbp vdd0 vdd0 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwn win winp 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xwp win winp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xd ref fb win up upb dn dnb late vdd0 0 pfd

* The pump's steering switches and gate aligners as the load
xsuo out upb psrc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsud out up psrc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsdo out dn nsrc 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xsdd out dnb nsrc 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xanup up upb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapup up upb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xanupb upb up 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapupb upb up vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xandn dn dnb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapdn dn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xandnb dnb dn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapdnb dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Keep the printout to the figures
.control
set num_threads=1
echo "pfd: 15 reference cycles, one case a cycle"
tran 1p 150n 0 50p
let half = 0.5*@vdd[dc]
let ncycle = 15
let tref = vector(ncycle)*10n + 2n
let wup = vector(ncycle)*0 - 1
let wdn = vector(ncycle)*0 - 1
let overlap = vector(ncycle)*0 - 1

* Measure widths and overlap of every cycle after the first
* The reset pulse is taken as the overlap, the time both up and dn are high, because that is the
* on-time of both pump legs in lock. The late output's own width is printed beside it and can be
* a few ps longer.
let k = 1
while k < ncycle
  let start = tref[k] - 2.5n
  let stop = tref[k] + 5n
  let tur = -1
  let tuf = -1
  let tdr = -1
  let tdf = -1
  meas tran tur when v(up)=half rise=1 td=$&start
  meas tran tuf when v(up)=half fall=1 td=$&start
  meas tran tdr when v(dn)=half rise=1 td=$&start
  meas tran tdf when v(dn)=half fall=1 td=$&start
  if tur > start & tuf > tur & tuf < stop
    let wup[k] = tuf - tur
  end
  if tdr > start & tdf > tdr & tdf < stop
    let wdn[k] = tdf - tdr
  end
  if wup[k] > 0 & wdn[k] > 0
    let first_fall = tuf
    if tdf < tuf
      let first_fall = tdf
    end
    let last_rise = tur
    if tdr > tur
      let last_rise = tdr
    end
    let overlap[k] = first_fall - last_rise
  end
  let k = k + 1
end
echo "pfd: measured 14 cycles"

* Reset pulse in both edge orders at 20 ps, and its extremes over -50 to 50 ps
let reset_fb_late_ps = overlap[4]*1e12
let reset_ref_late_ps = overlap[5]*1e12
let near = overlap[1,7]
let reset_min_ps = vecmin(near)*1e12
let reset_max_ps = vecmax(near)*1e12
print reset_fb_late_ps reset_ref_late_ps reset_min_ps reset_max_ps
let width_fb_late_ps = wdn[4]*1e12
let width_ref_late_ps = wup[5]*1e12
print width_fb_late_ps width_ref_late_ps

* Output widths and pair alignment in lock
let reset_up_ps = wup[1]*1e12
let reset_dn_ps = wdn[1]*1e12
print reset_up_ps reset_dn_ps
let start = tref[1] - 2.5n
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
meas tran t1 when v(up)=half rise=1 td=$&start
meas tran t2 when v(upb)=half fall=1 td=$&start
meas tran t3 when v(dn)=half rise=1 td=$&start
meas tran t4 when v(dnb)=half fall=1 td=$&start
let up_skew_ps = (t1 - t2)*1e12
let dn_skew_ps = (t3 - t4)*1e12
let updn_skew_ps = (t1 - t3)*1e12
print up_skew_ps dn_skew_ps updn_skew_ps

* Net up minus dn against offset
let net = (wup - wdn)*1e12
let net_0_ps = net[1]
let net_p5_ps = net[2]
let net_m5_ps = net[3]
let net_p20_ps = net[4]
let net_m20_ps = net[5]
let net_p50_ps = net[6]
let net_m50_ps = net[7]
print net_0_ps net_p5_ps net_m5_ps net_p20_ps net_m20_ps net_p50_ps net_m50_ps

* Dead zone: every step must move the net width by at least half the offset step
let deadzone_ok = 1
if net_p5_ps - net_0_ps < 2.5 | net_0_ps - net_m5_ps < 2.5
  let deadzone_ok = 0
end
if net_p20_ps - net_p5_ps < 7.5 | net_m5_ps - net_m20_ps < 7.5
  let deadzone_ok = 0
end
if net_p50_ps - net_p20_ps < 15 | net_m20_ps - net_m50_ps < 15
  let deadzone_ok = 0
end
if vecmin(wup[1,14]) < 0 | vecmin(wdn[1,14]) < 0 | vecmin(near) < 0
  let deadzone_ok = 0
end
print deadzone_ok

* Late flag after both samples and before the next cycle's first edge, 1 = high, 0 = low, 0.5 = not a clean level
let latev = vector(ncycle)*0 + 0.5
foreach k 1 8 9 10 11 12 13 14
  let first = tref[$k] + 5n
  let second = tref[$k] + 7.5n
  let l1 = -1
  let l2 = -1
  meas tran l1 find v(late) at=$&first
  meas tran l2 find v(late) at=$&second
  if l1 < 0.1*@vdd[dc] & l2 < 0.1*@vdd[dc] & l1 > -0.1 & l2 > -0.1
    let latev[$k] = 0
  end
  if l1 > 0.9*@vdd[dc] & l2 > 0.9*@vdd[dc]
    let latev[$k] = 1
  end
end
let late_lock_winlo = latev[1]
let late_fb_late_1ns_winlo = latev[8]
let late_fb_early_1ns_winlo = latev[9]
let late_lock_winhi = latev[10]
let late_fb_late_1ns_winhi = latev[11]
let late_fb_early_1ns_winhi = latev[12]
let late_fb_early_2ns_winhi = latev[13]
let late_fb_late_2ns_winhi = latev[14]
print late_lock_winlo late_fb_late_1ns_winlo late_fb_early_1ns_winlo
print late_lock_winhi late_fb_late_1ns_winhi late_fb_early_1ns_winhi late_fb_late_2ns_winhi late_fb_early_2ns_winhi

* Window as a phase error: sample instant less the end of busy in lock
let startlo = tref[1] - 2.5n
let starthi = tref[10] - 2.5n
let trl = -1
let trh = -1
let tbl = -1
let tbh = -1
let tsl = -1
let tsh = -1
meas tran trl when v(ref)=half rise=1 td=$&startlo
meas tran trh when v(ref)=half rise=1 td=$&starthi
meas tran tbl when v(xd.busy)=half fall=1 td=$&startlo
meas tran tbh when v(xd.busy)=half fall=1 td=$&starthi
meas tran tsl when v(xd.ck_r)=half rise=1 td=$&startlo
meas tran tsh when v(xd.ck_r)=half rise=1 td=$&starthi
let sample_winlo_ps = (tsl - trl)*1e12
let sample_winhi_ps = (tsh - trh)*1e12
let window_winlo_ps = (tsl - tbl)*1e12
let window_winhi_ps = (tsh - tbh)*1e12
print sample_winlo_ps sample_winhi_ps window_winlo_ps window_winhi_ps

* Power of the lock cycle
let iv = 0
meas tran iv avg i(vdd0) from=11n to=21n
let pfd_power_uw = -iv*@vdd[dc]*1e6
print pfd_power_uw
.endc
.end
