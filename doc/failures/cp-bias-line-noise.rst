Pump noise carried in on the bias lines
=======================================

What failed
-----------

The pump's share of the integer jitter was over its budget line of 1.3 ps at tt and ss. Bench
``model`` gave ``rj_pump_ps`` of 1.434, 1.888 and 1.072 ps at tt, ss and ff, and ``rj_int_ps`` of
1.453, 1.907 and 1.089 ps against the 1.5 ps stretch row (schematic, ss on 3fce661, tt and ff in
the CI run of 9c047ee). With both legs on at trim 16, the pump's output noise at ss was 83 pA/√Hz
at 1 MHz and 169 pA/√Hz at 4 MHz, and most of the integral lies between 0.5 and 5 MHz.

Cause
-----

A per-device ``.noise`` breakdown of the pump noise deck of bench ``model`` at ss (3fce661,
schematic) put the noise on the bias lines rather than on the legs. The shares are of the output
noise power.

================================================  =========  =========
Source                                            1 MHz      4 MHz
================================================  =========  =========
Bias cell, through ``ibias``                      39.4%      90.4%
Replica sink ``xrnn``, through the servo          19.2%      1.0%
Source filter resistor ``xrgf``                   8.8%       0.5%
Sink gate switches ``xgn4a`` and ``xgnbasea``     8.6% each  1.4% each
Source gate switches ``xgp4b`` and ``xgpbaseb``   2.3% each  0.5% each
Legs ``xsn4`` and ``xsnbase``, own channel noise  1.5% each  0.3% each
================================================  =========  =========

The reference core's noise reached the sink gates through ``ibias`` and the diode unfiltered. The
replica sink's noise, multiplied by eight into the trim-16 legs, reached the source gates through
the servo and a filter whose pole sat at 3.2 MHz, above the loop bandwidth. The minimum gate
switches added the noise of several kOhm in series with each gate.

What was tried
--------------

Each attempt ran the pump noise deck of bench ``model`` at ss with the changed cell, and its noise
was put into the budget on the parameters of the bench ``model`` run on 3fce661
(``model/budget.py``, schematic). Icp is the worst leg after force falls in the deck of
``bench/cp_release.sp`` at ss, at trim 31, except the row without a bypass, which is the down leg at
trim 16. Every attempt has the widened gate switches.

=====================================================  ==============  ==============
Sink and source capacitors, bypass, ``vcas``           ``rj_pump_ps``  Icp within 1%
=====================================================  ==============  ==============
56 and 40 pF, both bypassed by a switch alone, 0.5 pF  0.61            0.62 us, rings
56 and 40 pF, sink line bypassed only, 0.5 pF                          4.9 us
56 and 25 pF, damped bypass, 0.5 pF                    0.62
56 and 25 pF, damped bypass, 5 pF                      0.57
28 and 25 pF, damped bypass, 5 pF                      0.65
39 and 25 pF, no bypass, 5 pF                                          8.0 us
39 and 25 pF, damped bypass, 5 pF (committed)          0.61            0.55 us
=====================================================  ==============  ==============

Without a bypass, the down leg was still 37% low 1 us after force fell (7.3 us to 1% at tt). With
the source line on its filter alone, the charge its gates took held the up leg low for
microseconds. A switch alone across each resistor put the filter capacitor straight on the servo's
output, which rang (-35, +0.6 and -1.1% at ss), and at ff the bypass opened after 0.52 us with
0.85% left to decay over the filter's 1.6 us. A bypass delay timed from a 0.42 um wide copy of
``pb`` opened after 0.46 us at ff and 1.06 us at ss.

Once both gate lines were filtered, the cascode gate line ``vcas`` still carried the reference noise
to the sink drains through ``xbpn``, about 14 pA/√Hz at 4 MHz. Its capacitor now filters it near
1 MHz.

The first version also broke the pump's vctrl table in ``bench/blocks.py``, which was read off an
11 us ramp. At ss the filtered lines lagged the ramp, so the up leg read 269.6 uA at 0.85 V against
284.6 uA at its operating point, the down leg 295.7 uA at 0.5 V against 283.5 uA, and bench ``trim``
gave 1.705 to 1.943 MHz. A fit of that table also left the loop model about 10% short of up
current near the ss lock point, and its cold start at N = 11.7 ended 21.1 ps from lock (bench
``model`` on a4e7155, all three corners). The ramp had already lagged the old cell's up leg near both rails
(96.3 uA at 0.075 V against 126.9 uA, and 110.2 against 130.7 uA at 1.66 V). A table of operating
points therefore moves ``cp_up_shape`` by 45.9% from the committed parameters at ss for the old
cell as well, and by 46.2% for the new one.

Fix
---

Both gate lines sit behind a pole near 100 kHz, 35 kOhm and 39 pF on the sink line ``vbnf`` and
60 kOhm and 25 pF on the source line ``vbpf``. The capacitors are lvt MOS devices, held in inversion
by the legs' own gate voltages. The gate switches of a 16-unit leg are 20 um (sink) and 24 um on
each half (source), scaled with the leg. The source line's pfets are 0.25 um long, which also cuts
its leakage offset at fast-hot from 1.2 mV to under 0.03 mV. ``vcas`` has 5 pF.

A switch pair bypasses each filter resistor while force is high and until 0.6 to 1.35 us after it
falls, so the diode and the servo restore the charge that the enabled legs' gates take from the
filters. A 2 kOhm resistor in the source bypass damps the servo. The vctrl table of
``bench/blocks.py`` now steps vctrl and reads each point 10 us after its step, about six time
constants of the filters, and the committed parameters are refitted to it. The first version of this
change read an operating point at each point instead.

=================================  =====================  =====================  =====================
Figure (schematic)                 tt                     ss                     ff
=================================  =====================  =====================  =====================
``rj_pump_ps``, bench ``model``    0.522                  0.615                  0.452
``rj_int_ps``, bench ``model``     0.574                  0.671                  0.492
Pump noise at 1 and 4 MHz, pA/√Hz  25.3, 16.9             23.3, 16.8             28.0, 17.0
Icp within 1% after force falls    0.44 us (0.41 before)  0.55 us (0.49 before)  0.35 us (0.33 before)
Bypass opens after force falls     0.90 us                1.15 us                0.71 us
=================================  =====================  =====================  =====================

Bench ``model`` ran at ss on 9529b20 and at tt and ff on a2c8bf4, with the pump noise read at trim
16 and the detector's earlier on-time. The README gives the figures with the noise read at the lock
trim and the new detector. The release rows are the worst of
both legs at trims 16 and 31 in ``bench/cp_release.sp`` (a2c8bf4), against the same deck with the
cell of 3fce661. After the change, the breakdown at ss puts 38% of the noise power at 1 MHz on the
legs' own channel noise and 18% on the sink filter resistor, and the bias cell's share falls from
39% to 12%.

Note that a trim written while the loop runs (``trim_ovr``) connects a leg's gate to its line
without the bypass, and the dip then decays with the filter's 1.6 us.
