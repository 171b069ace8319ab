Detector reset pulse longer than the plan at the slow corners
==============================================================

What failed
-----------

The plan books the detector's reset pulse at 150 to 300 ps. In lock (bench ``pfd``, schematic, the
pump's four switches as load, ``bench/sim.sh pfd CORNER`` on commit 1658851) the up pulse is longer
than that at ss and at the slow-cold crossing.

=========  ==============  ==============  ===========  ==============
corner     reset_up_ps     reset_dn_ps     deadzone_ok  late flags
=========  ==============  ==============  ===========  ==============
tt         260.6           225.2           1            0 1 1 0 0 0 1 1
ss         345.9           299.4           1            0 1 1 0 0 0 1 1
ff         202.8           172.0           1            0 1 1 0 0 0 1 1
slow_cold  342.6           300.7           1            0 1 1 0 0 0 1 1
fast_hot   248.8           209.3           1            0 1 1 0 0 0 1 1
=========  ==============  ==============  ===========  ==============

The late flags are printed in the bench's order, lock, 1 ns late and 1 ns early with win low, then
lock, 1 ns late, 1 ns early, 2 ns late and 2 ns early with win high.

Cause
-----

The pulse is a chain of gate delays: the reset NOR's series pfets, the flop's reset nfet, the pfet
that restores the flop's output node, and for up the two inverters that hold the reference flop's
reset longer. Each of them is 1.4 to 2.0 times as long at ss (1.71 V, 125 C) as at ff (1.89 V,
-40 C), and ss at -40 C (slow-cold) is as slow as ss. The longest up pulse is 2.01 times the
shortest dn pulse (345.9 ps at ss against 172.0 ps at ff), and a 150 to 300 ps window allows 2.0,
so no scaling of the present loop fits both ends. The supply carries much of this. With the
supply swapped, ss at 1.89 V gives 299.0 ps up and ff at 1.71 V gives 204.8 ps dn (lock case of
bench ``pfd`` alone, schematic).

The up pulse also carries the extension that cancels the pump's short-pulse charge
(``doc/failures/pfd-static-offset.rst``), 31 ps at ff and 46 ps at ss. The net charge of a lock
cycle in bench ``cp_pulse`` (``q_lock``, -15.6 fC at tt with the committed cell) grows more
negative as the pulses get shorter. With the delay chain removed and the reset nfets at 2 um
(feedback flop) and 1 um (reference flop), the pulses at tt were 204.6 and 172.7 ps, 32 ps apart
(lock case of bench ``pfd`` alone), and ``q_lock`` read -25.0 fC at tt against -15.6 fC. A shorter pulse therefore needs
a longer extension, which takes back much of what it gains at ss. Each added picosecond of
extension gave about 0.33 fC in attempts 2 and 3, as the pump's 330 uA predicts.

What was tried
--------------

The sizes were first swept on the lock case of bench ``pfd`` alone (same detector, drivers and
switch load), a deck outside the project, and the three attempts below were then run on bench
``pfd`` at the five corners and on bench ``cp_pulse`` at tt. Every figure is from the schematic.
Pulse figures are up / dn in ps.

1. The reset nfets of both flops go from 0.5 to 1 um, with the delay chain kept.
2. The delay chain is removed. The feedback flop's reset nfet is 3 um and the reference flop's is
   1 um, so the slower discharge of the reference flop sets the up extension. The NOR's series
   pfets are 4 um so that rst rises quickly, and the restore pfets are 1.2 um, because a pfet
   pulling the output node up stretched least over the corners (1.26 from ff to ss, against 2.0
   for the reset nfet).
3. As attempt 2, with the reference flop's reset nfet at 0.7 um to bring the lock charge back.

=========  ===========  ===========  ===========  ===========  ===========  =========  =======
attempt    tt           ss           ff           slow_cold    fast_hot     q_lock tt  kept
=========  ===========  ===========  ===========  ===========  ===========  =========  =======
committed  260.6/225.2  345.9/299.4  202.8/172.0  342.6/300.7  248.8/209.3  -15.6 fC   yes
1          240.1/190.0  310.7/245.6  191.5/149.5  319.2/257.9  228.6/178.0  not run    no
2          223.3/183.9  280.3/228.2  185.2/155.8  298.5/254.1  209.8/171.5  -21.6 fC   no
3          236.8/181.9  299.2/225.8  194.6/154.1  314.4/251.7  221.9/169.9  -16.4 fC   no
=========  ===========  ===========  ===========  ===========  ===========  =========  =======

Attempt 1 shortens dn more than up, so the pulse misses at both ends (149.5 ps dn at ff and
319.2 ps up at slow-cold). Attempt 2 is the only one inside 150 to 300 ps at every corner, with
1.5 ps to spare at slow-cold, but it moves the lock charge by 6 fC, about 18 ps of static offset
at the pump's 330 uA. Attempt 3 gets the charge back and leaves the window again. The dead zone
check and the late flags held in every attempt.

The sweeps also tried a poly resistor (``res_high_po`` 0.35, 0.69 and 1.41 um wide, 0.5 to 10 um
long) in series with each restore pfet, which stretches least between the sign-off corners and
runs faster at slow-cold, where the resistor is at its low corner. Its slow edge into the output
buffer stretches the pulse again at ss, and with the up extension kept the longest up pulse stayed
1.97 to 2.2 times the shortest dn pulse at every length that kept up under 300 ps.

Attempt 4
---------

The up extension is gone, and both flops take one reset. A NAND of the two flop outputs, each
through a light inverter of its own, drives a ``res_high_po`` of 1.5 um and a 2 um by 2 um MIM,
and an inverter squares the ramp before the reset pairs of both flops. The reset nfets are 1.5 um
and the restore pfets 4.5 um, and the NOR on the dynamic nodes is gone, so the nodes carry less
load. The pump's up and down legs now give equal charge in a short pulse
(``doc/failures/cp-short-pulse-charge.rst``), which is what let the extension go.

Bench ``pfd`` on commit 232c0d6 (schematic, the pump's switches and gate aligners as load):

=========  ===========  ===========  ===========  ==========  =================
corner     reset_up_ps  reset_dn_ps  deadzone_ok  net_0_ps    window_winlo_ps
=========  ===========  ===========  ===========  ==========  =================
tt         207.8        210.8        1            -3.05       510.1
ss         281.0        285.5        1            -4.49       640.7
ff         157.4        158.8        1            -1.39       378.7
slow_cold  230.0        233.4        1            -3.36       490.3
fast_hot   221.2        222.7        1            -1.44       622.3
=========  ===========  ===========  ===========  ==========  =================

The late flags read 0 1 1 0 0 0 1 1 at every corner. The longest pulse is 1.81 times the
shortest, against 2.01 before. The detector draws 215 uW at tt against 180 uW before.

The resistor and MIM do not narrow the spread between ss and ff. An inverter, 10.9 kOhm of
``res_high_po`` and a MIM, squared by a second inverter, delayed 597 ps at tt, 765 at ss, 444 at
ff, 541 at slow-cold and 738 at fast-hot (a deck outside the project, the two inverters' own
delay taken out). That is 1.72 from ss to ff, against 1.76 for the inverters alone, because ss
pairs the resistor's high corner with 125 C and the resistor rises with temperature (12.7 kOhm
at ss, 9.38 kOhm at ff). The resistor only helps at the crossings, where it moves against the
gates. The loop of flop, NAND and squaring inverter is about 175 ps at tt by itself, so the RC
sets only the last 15 to 20 ps, placed so that the pulse sits between the two limits.

Fix
---

Attempt 4 is kept. The pulse is 157.4 to 285.5 ps over the five corners. The margin is 7.4 ps at
ff and 14.5 ps at ss. More margin needs a delay that spreads less than 1.8 over these corners,
which neither the kit's gates nor its resistor and MIM give.

Attempt 4 was later resized once more, when the pulse was measured in both edge orders and its
margin at ff was found to be 1.5 ps with the feedback late. The reset resistor now works mostly
into the inverter's gate, and the sizes and figures are in the note on the reset pulse's edge
order (``doc/failures/pfd-reset-order.rst``).
