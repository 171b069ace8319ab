Pump legs unequal in the short pulse pair of lock
=================================================

What failed
-----------

In lock the detector gives the pump an up pulse and a dn pulse of about 220 ps each. Measured
against its own gate width, the up leg gave less charge and the down leg more. On the committed cells of 3fce661 (one pump and detector in lock, ideal
inverters on ref and fb, out held at 0.85 V, tt, schematic, a deck outside the project with an
ammeter in each leg) the up leg gave 5.3 fC less than the pump current times the width of up and
upb at mid-supply, and the down leg 6.0 fC more. The extension made up 41 ps longer to cover this,
and it over-corrected at ss (``doc/failures/pfd-reset-pulse.rst``).

Cause
-----

The pump itself is balanced. Driven by ideal complementary pulses (250 ps, 40 ps edges, up and
upb crossing together), the legs differed by -0.11, +0.10 and -0.23 fC at tt, ss and ff.

A leg's charge is set by when its switch pair hands the current over, and that depends on which
gate edge gets there first. The source node and the cascode's drain both move during a hand-over
(psrc rose to 1.41 V and nsrc fell to 0.44 V), and the charge they store ends up in whichever
switch turns on next. For the up leg, the width works out to the rising edge of upb at the end
less the rising edge of up at the start. For the down leg, it is the falling edge of dn at the end
less the falling edge of dnb at the start. In the detector, up and dn come from an inverter path
and upb and dnb from an always-on pass gate. With the node delays of the same run at tt:

=========  =====================================  ===========  ===========
leg        width from the detector's own nodes    predicted    measured
=========  =====================================  ===========  ===========
up         i width + pass gate fall - inverter    242.4 ps     241.7 ps
           fall (258.1 + 27.4 - 43.1)
down       i width + inverter rise - pass gate    237.5 ps     234.9 ps
           rise (216.9 + 61.6 - 41.0)
=========  =====================================  ===========  ===========

The pass gate is 16 to 20 ps faster than the inverter, so the up leg loses that time and the down
leg gains it. The source legs' lack of a cascode is not the cause, since the ideal drive shows no
difference between the legs.

What was tried
--------------

Each figure is the net charge of a lock cycle, up less down, with ideal inverters on ref and fb and
out held at 0.85 V (a deck outside the project, schematic, both flops on one reset without the
up extension).

=============================================================  =======  =======  =======
detector and pump                                              tt       ss       ff
=============================================================  =======  =======  =======
old drivers, no extension                                      -10.5    -11.4    -9.9
old drivers, pass gates at half width                          0.0      +2.5     -2.5
dn and dnb through matched buffers                             -2.1     -2.8     -1.9
matched buffers, gate aligners of 1 um in the pump             -1.04    -1.36    -0.77
matched buffers, gate aligners of 2 um in the pump (kept)      +0.28    +0.06    +0.61
=============================================================  =======  =======  =======

Halving the pass gates balances tt but not the other corners, because a pass gate and an inverter
do not scale alike. The aligners alone, with the old drivers and the extension still in, took the
skew within each pair to 6 ps or less but left the legs 3.9 fC short and 4.0 fC over.

Fix
---

The detector now drives dn and dnb each through a two-inverter buffer, dnb from the inverter path
and dn from the pass gate. The down leg then takes its width from the same pass gate less inverter
falling delay as the up leg, so the two cancel at every corner. In the pump, a cross-coupled
inverter pair (2 um nfet, 4 um pfet) on each gate pair holds the gates complementary, which takes
out the rest. The kept cells (commit 232c0d6) give +0.52 fC at tt with ideal inverters on ref and
fb.

The edges of the product's drivers still move the balance. Bench ``cp_pulse`` on commit 42529ea (slow_cold and fast_hot on 0088ebd, the same deck)
(schematic, ref through the receiver, fb through the MMD's output buffer, out into the loop filter
and varactor load, the last of six cycles) reads:

=========  ==========  ===================  ===============  ===============
corner     q_lock_fc   zero_charge_ps       icp_pulsed_ua    q_lock_settle_fc
=========  ==========  ===================  ===============  ===============
tt         +2.05       -6.0                 329.3            0.010
ss         +3.09       -9.1                 330.6            0.030
ff         +1.72       -4.4                 328.0            0.003
slow_cold  +1.29       -3.9                 330.6            0.007
fast_hot   +2.72       -8.3                 328.3            0.027
=========  ==========  ===================  ===============  ===============

Holding out at 0.85 V instead of the filter gives +2.17 fC at tt, so the filter is not the cause.
The other 1.5 fC comes from the detector flops' different response to the receiver's edge and the
buffer's edge, and it is still open.
