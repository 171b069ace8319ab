PFD reset pulse, dead zone and late sample
*cells: pfd

.options method=trap klu

* Supplies, the lock case on its own for power
vdd vdd 0 {vdd}
vdd0 vdd0 0 {vdd}
vwh winh 0 {vdd}
vwl winl 0 0

* Reference, the same edge for every case
vrefp refp 0 pulse({vdd} 0 2n 100p 100p 4.9n 10n)

* Pump switch nodes at their levels with out at 0.85 V
vout out 0 0.85
vpsrc psrc 0 1.18
vnsrc nsrc 0 0.72

* Case lock, feedback 0 ps from the reference, win low
vfbp0 fbp0 0 pulse({vdd} 0 2000p 100p 100p 4.9n 10n)
xrn0 ref0 refp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp0 ref0 refp vdd0 vdd0 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn0 fb0 fbp0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp0 fb0 fbp0 vdd0 vdd0 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd0 ref0 fb0 winl up0 upb0 dn0 dnb0 late0 vdd0 0 pfd
* The pump's steering switches and gate aligners as the load
xsuo0 out upb0 psrc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsud0 out up0 psrc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsdo0 out dn0 nsrc 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xsdd0 out dnb0 nsrc 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xanup0 up0 upb0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapup0 up0 upb0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xanupb0 upb0 up0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapupb0 upb0 up0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xandn0 dn0 dnb0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapdn0 dn0 dnb0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xandnb0 dnb0 dn0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapdnb0 dnb0 dn0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Case p5, feedback 5 ps from the reference, win low
vfbp1 fbp1 0 pulse({vdd} 0 2005p 100p 100p 4.9n 10n)
xrn1 ref1 refp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1 ref1 refp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn1 fb1 fbp1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp1 fb1 fbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1 ref1 fb1 winl up1 upb1 dn1 dnb1 late1 vdd 0 pfd
* The pump's steering switches and gate aligners as the load
xsuo1 out upb1 psrc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsud1 out up1 psrc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsdo1 out dn1 nsrc 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xsdd1 out dnb1 nsrc 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xanup1 up1 upb1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapup1 up1 upb1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xanupb1 upb1 up1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapupb1 upb1 up1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xandn1 dn1 dnb1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapdn1 dn1 dnb1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xandnb1 dnb1 dn1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapdnb1 dnb1 dn1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Case m5, feedback -5 ps from the reference, win low
vfbp2 fbp2 0 pulse({vdd} 0 1995p 100p 100p 4.9n 10n)
xrn2 ref2 refp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2 ref2 refp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn2 fb2 fbp2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp2 fb2 fbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2 ref2 fb2 winl up2 upb2 dn2 dnb2 late2 vdd 0 pfd
* The pump's steering switches and gate aligners as the load
xsuo2 out upb2 psrc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsud2 out up2 psrc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsdo2 out dn2 nsrc 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xsdd2 out dnb2 nsrc 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xanup2 up2 upb2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapup2 up2 upb2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xanupb2 upb2 up2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapupb2 upb2 up2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xandn2 dn2 dnb2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapdn2 dn2 dnb2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xandnb2 dnb2 dn2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapdnb2 dnb2 dn2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Case p20, feedback 20 ps from the reference, win low
vfbp3 fbp3 0 pulse({vdd} 0 2020p 100p 100p 4.9n 10n)
xrn3 ref3 refp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp3 ref3 refp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn3 fb3 fbp3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp3 fb3 fbp3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3 ref3 fb3 winl up3 upb3 dn3 dnb3 late3 vdd 0 pfd
* The pump's steering switches and gate aligners as the load
xsuo3 out upb3 psrc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsud3 out up3 psrc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsdo3 out dn3 nsrc 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xsdd3 out dnb3 nsrc 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xanup3 up3 upb3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapup3 up3 upb3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xanupb3 upb3 up3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapupb3 upb3 up3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xandn3 dn3 dnb3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapdn3 dn3 dnb3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xandnb3 dnb3 dn3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapdnb3 dnb3 dn3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Case m20, feedback -20 ps from the reference, win low
vfbp4 fbp4 0 pulse({vdd} 0 1980p 100p 100p 4.9n 10n)
xrn4 ref4 refp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp4 ref4 refp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn4 fb4 fbp4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp4 fb4 fbp4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd4 ref4 fb4 winl up4 upb4 dn4 dnb4 late4 vdd 0 pfd
* The pump's steering switches and gate aligners as the load
xsuo4 out upb4 psrc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsud4 out up4 psrc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsdo4 out dn4 nsrc 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xsdd4 out dnb4 nsrc 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xanup4 up4 upb4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapup4 up4 upb4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xanupb4 upb4 up4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapupb4 upb4 up4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xandn4 dn4 dnb4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapdn4 dn4 dnb4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xandnb4 dnb4 dn4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapdnb4 dnb4 dn4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Case p50, feedback 50 ps from the reference, win low
vfbp5 fbp5 0 pulse({vdd} 0 2050p 100p 100p 4.9n 10n)
xrn5 ref5 refp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp5 ref5 refp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn5 fb5 fbp5 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp5 fb5 fbp5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd5 ref5 fb5 winl up5 upb5 dn5 dnb5 late5 vdd 0 pfd
* The pump's steering switches and gate aligners as the load
xsuo5 out upb5 psrc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsud5 out up5 psrc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsdo5 out dn5 nsrc 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xsdd5 out dnb5 nsrc 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xanup5 up5 upb5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapup5 up5 upb5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xanupb5 upb5 up5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapupb5 upb5 up5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xandn5 dn5 dnb5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapdn5 dn5 dnb5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xandnb5 dnb5 dn5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapdnb5 dnb5 dn5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Case m50, feedback -50 ps from the reference, win low
vfbp6 fbp6 0 pulse({vdd} 0 1950p 100p 100p 4.9n 10n)
xrn6 ref6 refp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp6 ref6 refp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn6 fb6 fbp6 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp6 fb6 fbp6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd6 ref6 fb6 winl up6 upb6 dn6 dnb6 late6 vdd 0 pfd
* The pump's steering switches and gate aligners as the load
xsuo6 out upb6 psrc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsud6 out up6 psrc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsdo6 out dn6 nsrc 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xsdd6 out dnb6 nsrc 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xanup6 up6 upb6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapup6 up6 upb6 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xanupb6 upb6 up6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapupb6 upb6 up6 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xandn6 dn6 dnb6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapdn6 dn6 dnb6 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xandnb6 dnb6 dn6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapdnb6 dnb6 dn6 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Case late1, feedback 1000 ps from the reference, win low
vfbp7 fbp7 0 pulse({vdd} 0 3000p 100p 100p 4.9n 10n)
xrn7 ref7 refp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp7 ref7 refp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn7 fb7 fbp7 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp7 fb7 fbp7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd7 ref7 fb7 winl up7 upb7 dn7 dnb7 late7 vdd 0 pfd
* The pump's steering switches and gate aligners as the load
xsuo7 out upb7 psrc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsud7 out up7 psrc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsdo7 out dn7 nsrc 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xsdd7 out dnb7 nsrc 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xanup7 up7 upb7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapup7 up7 upb7 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xanupb7 upb7 up7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapupb7 upb7 up7 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xandn7 dn7 dnb7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapdn7 dn7 dnb7 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xandnb7 dnb7 dn7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapdnb7 dnb7 dn7 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Case early1, feedback -1000 ps from the reference, win low
vfbp8 fbp8 0 pulse({vdd} 0 1000p 100p 100p 4.9n 10n)
xrn8 ref8 refp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp8 ref8 refp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn8 fb8 fbp8 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp8 fb8 fbp8 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd8 ref8 fb8 winl up8 upb8 dn8 dnb8 late8 vdd 0 pfd
* The pump's steering switches and gate aligners as the load
xsuo8 out upb8 psrc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsud8 out up8 psrc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsdo8 out dn8 nsrc 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xsdd8 out dnb8 nsrc 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xanup8 up8 upb8 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapup8 up8 upb8 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xanupb8 upb8 up8 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapupb8 upb8 up8 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xandn8 dn8 dnb8 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapdn8 dn8 dnb8 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xandnb8 dnb8 dn8 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapdnb8 dnb8 dn8 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Case lockw, feedback 0 ps from the reference, win high
vfbp9 fbp9 0 pulse({vdd} 0 2000p 100p 100p 4.9n 10n)
xrn9 ref9 refp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp9 ref9 refp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn9 fb9 fbp9 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp9 fb9 fbp9 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd9 ref9 fb9 winh up9 upb9 dn9 dnb9 late9 vdd 0 pfd
* The pump's steering switches and gate aligners as the load
xsuo9 out upb9 psrc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsud9 out up9 psrc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsdo9 out dn9 nsrc 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xsdd9 out dnb9 nsrc 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xanup9 up9 upb9 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapup9 up9 upb9 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xanupb9 upb9 up9 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapupb9 upb9 up9 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xandn9 dn9 dnb9 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapdn9 dn9 dnb9 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xandnb9 dnb9 dn9 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapdnb9 dnb9 dn9 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Case late1w, feedback 1000 ps from the reference, win high
vfbp10 fbp10 0 pulse({vdd} 0 3000p 100p 100p 4.9n 10n)
xrn10 ref10 refp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp10 ref10 refp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn10 fb10 fbp10 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp10 fb10 fbp10 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd10 ref10 fb10 winh up10 upb10 dn10 dnb10 late10 vdd 0 pfd
* The pump's steering switches and gate aligners as the load
xsuo10 out upb10 psrc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsud10 out up10 psrc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsdo10 out dn10 nsrc 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xsdd10 out dnb10 nsrc 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xanup10 up10 upb10 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapup10 up10 upb10 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xanupb10 upb10 up10 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapupb10 upb10 up10 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xandn10 dn10 dnb10 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapdn10 dn10 dnb10 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xandnb10 dnb10 dn10 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapdnb10 dnb10 dn10 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Case early1w, feedback -1000 ps from the reference, win high
vfbp11 fbp11 0 pulse({vdd} 0 1000p 100p 100p 4.9n 10n)
xrn11 ref11 refp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp11 ref11 refp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn11 fb11 fbp11 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp11 fb11 fbp11 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd11 ref11 fb11 winh up11 upb11 dn11 dnb11 late11 vdd 0 pfd
* The pump's steering switches and gate aligners as the load
xsuo11 out upb11 psrc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsud11 out up11 psrc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsdo11 out dn11 nsrc 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xsdd11 out dnb11 nsrc 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xanup11 up11 upb11 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapup11 up11 upb11 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xanupb11 upb11 up11 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapupb11 upb11 up11 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xandn11 dn11 dnb11 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapdn11 dn11 dnb11 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xandnb11 dnb11 dn11 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapdnb11 dnb11 dn11 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Case late2w, feedback 2000 ps from the reference, win high
vfbp12 fbp12 0 pulse({vdd} 0 4000p 100p 100p 4.9n 10n)
xrn12 ref12 refp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp12 ref12 refp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn12 fb12 fbp12 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp12 fb12 fbp12 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd12 ref12 fb12 winh up12 upb12 dn12 dnb12 late12 vdd 0 pfd
* The pump's steering switches and gate aligners as the load
xsuo12 out upb12 psrc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsud12 out up12 psrc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsdo12 out dn12 nsrc 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xsdd12 out dnb12 nsrc 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xanup12 up12 upb12 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapup12 up12 upb12 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xanupb12 upb12 up12 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapupb12 upb12 up12 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xandn12 dn12 dnb12 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapdn12 dn12 dnb12 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xandnb12 dnb12 dn12 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapdnb12 dnb12 dn12 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Case early2w, feedback -2000 ps from the reference, win high
vfbp13 fbp13 0 pulse({vdd} 0 0p 100p 100p 4.9n 10n)
xrn13 ref13 refp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp13 ref13 refp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn13 fb13 fbp13 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp13 fb13 fbp13 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd13 ref13 fb13 winh up13 upb13 dn13 dnb13 late13 vdd 0 pfd
* The pump's steering switches and gate aligners as the load
xsuo13 out upb13 psrc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsud13 out up13 psrc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsdo13 out dn13 nsrc 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xsdd13 out dnb13 nsrc 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xanup13 up13 upb13 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapup13 up13 upb13 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xanupb13 upb13 up13 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapupb13 upb13 up13 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xandn13 dn13 dnb13 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapdn13 dn13 dnb13 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xandnb13 dnb13 dn13 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapdnb13 dnb13 dn13 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Keep the printout to the figures
.control
set num_threads=1
tran 1p 22n 0 10p
let half = 0.5*@vdd[dc]
let ncase = 14
let wup = vector(ncase)
let wdn = vector(ncase)
let latev = vector(ncase)
let steady = vector(ncase)
let k = 0
echo "measuring 14 cases"

foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13

  * Pulse widths in the second cycle
  let tur = -1
  let tuf = -1
  let tdr = -1
  let tdf = -1
  meas tran tur when v(up$i)=half rise=1 td=7n
  meas tran tuf when v(up$i)=half fall=1 td=7n
  meas tran tdr when v(dn$i)=half rise=1 td=7n
  meas tran tdf when v(dn$i)=half fall=1 td=7n
  let wup[k] = -1
  let wdn[k] = -1
  if tur > 0 & tuf > tur
    let wup[k] = tuf - tur
  end
  if tdr > 0 & tdf > tdr
    let wdn[k] = tdf - tdr
  end

  * Late after the samples and before the next reference edge
  let l1 = -1
  let l2 = -1
  meas tran l1 find v(late$i) at=17n
  meas tran l2 find v(late$i) at=21.8n
  let latev[k] = 0.5
  if l1 < 0.1*@vdd[dc] & l2 < 0.1*@vdd[dc] & l1 > -0.1
    let latev[k] = 0
  end
  if l1 > 0.9*@vdd[dc] & l2 > 0.9*@vdd[dc]
    let latev[k] = 1
  end
  let k = k + 1
end

* Reset pulse and output pair alignment in lock
let reset_up_ps = wup[0]*1e12
let reset_dn_ps = wdn[0]*1e12
print reset_up_ps reset_dn_ps
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
meas tran t1 when v(up0)=half rise=1 td=7n
meas tran t2 when v(upb0)=half fall=1 td=7n
meas tran t3 when v(dn0)=half rise=1 td=7n
meas tran t4 when v(dnb0)=half fall=1 td=7n
let up_skew_ps = (t1 - t2)*1e12
let dn_skew_ps = (t3 - t4)*1e12
let updn_skew_ps = (t1 - t3)*1e12
print up_skew_ps dn_skew_ps updn_skew_ps

* Net up minus dn against offset
let net = (wup - wdn)*1e12
let net_0_ps = net[0]
let net_p5_ps = net[1]
let net_m5_ps = net[2]
let net_p20_ps = net[3]
let net_m20_ps = net[4]
let net_p50_ps = net[5]
let net_m50_ps = net[6]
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
if vecmin(wup) < 0 | vecmin(wdn) < 0
  let deadzone_ok = 0
end
print deadzone_ok

* Late sample, 1 = high, 0 = low, 0.5 = not a clean level
let late_lock_winlo = latev[0]
let late_fb_late_1ns_winlo = latev[7]
let late_fb_early_1ns_winlo = latev[8]
let late_lock_winhi = latev[9]
let late_fb_late_1ns_winhi = latev[10]
let late_fb_early_1ns_winhi = latev[11]
let late_fb_late_2ns_winhi = latev[12]
let late_fb_early_2ns_winhi = latev[13]
print late_lock_winlo late_fb_late_1ns_winlo late_fb_early_1ns_winlo
print late_lock_winhi late_fb_late_1ns_winhi late_fb_early_1ns_winhi late_fb_late_2ns_winhi late_fb_early_2ns_winhi

* Window as a phase error: sample instant less the end of busy in lock
let tb0 = -1
let tbw = -1
let ts0 = -1
let tsw = -1
let tr0 = -1
meas tran tr0 when v(ref0)=half rise=1 td=7n
meas tran tb0 when v(xd0.busy)=half fall=1 td=7n
meas tran tbw when v(xd9.busy)=half fall=1 td=7n
meas tran ts0 when v(xd0.ck_r)=half rise=1 td=7n
meas tran tsw when v(xd9.ck_r)=half rise=1 td=7n
let sample_winlo_ps = (ts0 - tr0)*1e12
let sample_winhi_ps = (tsw - tr0)*1e12
let window_winlo_ps = (ts0 - tb0)*1e12
let window_winhi_ps = (tsw - tbw)*1e12
print sample_winlo_ps sample_winhi_ps window_winlo_ps window_winhi_ps

* Power of the lock case
let iv = 0
meas tran iv avg i(vdd0) from=12n to=22n
let pfd_power_uw = -iv*@vdd[dc]*1e6
print pfd_power_uw
.endc
.end
