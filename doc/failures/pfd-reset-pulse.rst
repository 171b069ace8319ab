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

Fix
---

None yet, and ``cells/pfd.spice`` is unchanged. The row needs a reset delay that does not follow
the supply and the process, for example one set by a resistor and a bias current, or a pump whose
up and down legs give the same charge in a short pulse, so that the up extension can go.

The fastest loop of the sweeps (NOR pfets 3 um, reset nfets 1.5 um) gave dn pulses of 85.3 ps at
ff and 140.4 ps at ss (lock case of bench ``pfd`` alone). With the up extension at its present 31
to 46 ps, a delay added to that loop must give about 65 ps at ff and at most 1.7 times that at ss
to fit 150 to 300 ps, and must hold within about 10% over the corners to reach 170 to 280 ps.
