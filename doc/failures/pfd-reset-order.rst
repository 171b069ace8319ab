Detector reset pulse in both edge orders
========================================

What failed
-----------

The detector's reset pulse must lie within 150 to 300 ps at every corner and crossing. Bench
``pfd`` measured it only in lock, as the widths of up and dn at zero phase, which gave 157.4 ps at
ff. The detector data of bench ``model`` in the CI run of a7ee158 read 145 to 148 ps at ff for up
with the reference as the late edge. The same detector deck alone, run at ff on the cells of a7ee158
(schematic), gives 153.1 to 154.1 ps for up with the reference 15 ps to 1 ns late and vctrl at 0.6
to 1.1 V, so the CI figure was not reproduced.

Bench ``pfd`` now measures the pulse in both edge orders. It is taken as the overlap, the time
both up and dn are high, because that is the on-time of both pump legs. On the cells of a7ee158
(bench ``pfd`` on commit 00887f3, ``bench/sim.sh``, schematic) it reads:

=========  =============  ==============  ========  ========
corner     feedback late  reference late  shortest  longest
=========  =============  ==============  ========  ========
tt         199.1          204.3           199.1     205.9
ss         269.9          277.4           269.9     279.7
ff         151.5          154.1           151.5     155.2
slow_cold  218.1          226.6           218.1     227.3
fast_hot   214.2          216.7           214.2     219.0
=========  =============  ==============  ========  ========

The order columns are at 20 ps of phase. The shortest and longest are taken over both orders at
5, 20 and 50 ps and in lock. The pulse stayed within 150 to 300 ps, with 1.5 ps to spare at ff.

Cause
-----

The two orders differ because dn leaves the detector through the pass gate and a two-inverter
buffer, 2 to 6 ps after up on each edge (``doc/failures/cp-short-pulse-charge.rst``). With the
feedback late, dn rises last and up falls first, so the overlap is shorter than either pulse. By
the late output's own width, which bench ``pfd`` prints beside the overlap, the orders agree within
1.5 ps. The pump's leg balance rests on that buffer, so it stays.

The margin is small because the pulse spread 1.85 times from ff to ss. The loop of flop, reset
NAND, RC and reset inverter ran 176 ps at ff and 299 ps at ss, and the RC's own step was 37 ps of
it at tt. The res_high_po and the MIM are both at their high corner at ss, so they do not pull
against the gates there. The resistor spreads 1.355 times between ss and ff (12.7 against 9.38
kOhm for 10.9 kOhm at tt) and the MIM 1.26 times (11.5% either way), so an RC of the two spreads
about 1.71 times, no less than the gates. Gate capacitance moves much less over the corners than
the MIM.

What was tried
--------------

Each line changes the reset resistor's length, the side of its MIM, the reset inverter and the
flops' reset nfets (bench ``pfd``, schematic, ps over both orders). The first line is the cell of
a7ee158.

==========  ========  ================  ==========  ===========  ==========  =====
resistor    MIM side  inverter n / p    reset nfet  ff shortest  ss longest  ratio
==========  ========  ================  ==========  ===========  ==========  =====
1.5 um      2 um      2 / 4 um          1.5 um      151.5        279.7       1.85
3 um        2 um      2 / 4 um          1.5 um      170.9        308.8       1.81
5 um        2 um      2 / 4 um          1.5 um      196.7        348.0       1.77
3 um        2 um      4 / 8 um          1.5 um      184.4        322.5       1.75
3 um        1.5 um    4 / 8 um          1.5 um      171.7        298.2       1.74
4 um        1.5 um    4 / 8 um          1.5 um      186.7        318.7       1.71
3 um        1.25 um   4 / 8 um          1.5 um      166.7        287.9       1.73
3 um        1.25 um   5 / 10 um         1.5 um      177.7        301.9       1.70
3 um        1.25 um   4 / 8 um          2.5 um      163.2        279.5       1.71
==========  ========  ================  ==========  ===========  ==========  =====

A longer resistor narrows the spread, and a larger inverter gate narrows it more than a larger
MIM. An RC that sets most of the loop does not fit under 300 ps at ss, because the NAND, its input
inverters and the flop's reset take about 120 ps at tt by themselves. Wider reset pfets in the flops
(5 um) loaded the reset line and gave 169.3 and 289.5 ps.

Fix
---

The last line is kept (commit d07978f). The reset resistor is 3 um long and works into a 4 / 8 um
reset inverter, whose gate is most of the RC's capacitance, and a 1.25 um MIM. The flops' reset
nfets are 2.5 um. The RC and the inverter's answer to it now take 116 of the loop's 238 ps at tt
(49%, against 41%), and the loop spreads 1.59 times from ff to ss, against 1.70. The RC follows
the same res_high_po as the pump's unit current, so the pump's charge over that part of the pulse
depends little on the sheet resistance.

Bench ``pfd`` on commit 99ce39c (``bench/sim.sh``, schematic):

=========  =============  ==============  ========  ========  ============
corner     feedback late  reference late  shortest  longest   power (uW)
=========  =============  ==============  ========  ========  ============
tt         207.2          212.6           207.2     214.3     219.7
ss         269.4          277.2           269.4     279.5     213.7
ff         163.2          166.0           163.2     167.1     229.3
slow_cold  224.6          233.3           224.6     233.9     178.6
fast_hot   224.8          227.6           224.8     229.9     249.7
=========  =============  ==============  ========  ========  ============

The margin is 13.2 ps at ff and 20.5 ps at ss. The dead zone check and the late flags hold at
every corner and crossing, and the detector draws 4 uW more at tt. The detector deck of bench
``model`` at ff now gives 165.2 to 166.1 ps for up with the reference 15 ps to 1 ns late.

Bench ``spur`` (``signoff sim``, schematic, the cells of a7ee158 against those of d07978f) reads
-82.55 and -82.52 dBc at ss, with the lock offset at -7.21 and -7.15 ps, because the pulse at ss
hardly moved. At ff, where the pulse grew by 12 ps, the spur goes from -97.68 to -96.00 dBc (53
against 44 uV of ripple on vctrl) and the lock offset from -4.33 to -4.29 ps. The pump's noise in
bench ``model`` and the static offset of bench ``loop`` were not run again.
