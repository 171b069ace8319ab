Crossing lines coupled I into Q in the drawn divider
====================================================

What failed
-----------

The first drawn divq passed DRC and LVS, but on its extracted netlist at tt (bench divq of the
block configuration, `signoff sim signoff/divq.toml divq --corner tt`) mismatch samples 1 to 5 read
I/Q errors of 3.39, 1.43, 2.53, 1.29 and 0.28 degrees. Sample 1 is over the 3 degree limit.

Cause
-----

The four outputs cross from one latch to the other on fourth-metal lines 1 um apart and 53 um long.
Magic found 6.95 fF between ip and qp, 6.50 fF between in and qp, 5.73 fF between ip and qn but
only 1.07 fF between in and qn, and 4.57 fF from gate_p onto in. Coupling that differs between the
pairs pulls CK90 against CK in every sample.

Fix
---

A grounded shield now runs on each side of every crossing line, each data drop stands as far from
its own latch output on one half as on the other, and trunks that run side by side do so for the
same length on both halves. The four I-to-Q couplings are now 2.6 to 2.9 fF each, and the
extracted netlist without mismatch reads 0.10 degrees at tt.

The shields did not bring every sample under the limit. The 16 samples at tt read 0.20 to 3.28
degrees with the shields alone, and 0.39 to 3.99 degrees after the crossing lines moved next to
the load resistors and each pair's source strap moved between its drain straps (0.48 to 4.19 at
ss, 0.21 to 3.57 at ff). The schematic bench, whose mismatch draws differ, reads at most 1.80
degrees over 8 samples at tt.

To find the wiring that matters, Magic's capacitors were taken out of the extracted netlist of tt
sample 10 (3.99 degrees) and the sample was run again:

=============================================  ===========
capacitors taken out                           I/Q error
=============================================  ===========
none                                           3.99 deg
those on ip, in, qp and qn                     3.81 deg
those on first_p and first_n of both buffers   2.93 deg
those on every inner node of both buffers      2.80 deg
all of them                                    2.31 deg
=============================================  ===========

The first inverter's output carries 9.4 fF of wiring, 1.2 fF of it back onto its own input, and
that sets most of the extra skew. The latch outputs matter little. The row stays open until the
first stage of cml2cmos gains margin against that load, or the buffer is drawn with much shorter
first-stage wiring.

Attempt 3
---------

The first two stages of cml2cmos and the keepers were made larger, so that first_p keeps its slope
against the wiring and the second stage trips closer to the first stage's self-bias point. The
third stage and the output driver are unchanged, so the second stage now drives the third at a
fanout of 1. The fbclk and dummy buffers use the same cell and grew with it.

==================  ===================  ===================
device              before               after
==================  ===================  ===================
first stage nfet    3 um, 1 finger       9 um, 3 fingers
first stage pfet    6 um, 2 fingers      18 um, 6 fingers
second stage nfet   3 um, 1 finger       6 um, 2 fingers
second stage pfet   6 um, 2 fingers      12 um, 4 fingers
keeper nfet         1.26 um, 1 finger    2.52 um, 2 fingers
keeper pfet         2.52 um, 1 finger    5.04 um, 2 fingers
==================  ===================  ===================

In layout/divq.tcl the nine columns of each buffer were spaced out to fit the wider devices, the
coupling capacitors moved 1.6 um and the bias diode 4.7 um outwards, and the I and Q buffers stay
mirrored. The longer channel buses and the larger devices raise the wiring on first_p from 9.4 fF
to 16.0 fF in Magic's extraction, 2.45 fF of it onto its own input. DRC in KLayout and Magic, LVS
and extraction pass (`signoff run signoff/divq.toml --only drawn`), and LVS still refuses the
layout fault (`--only faults`).

The extracted tt figure comes from `signoff run signoff/divq.toml --only spec`, which draws its
samples at tt only. The ss and ff figures come from `signoff sim signoff/divq.toml divq --corner ss`
and `--corner ff`, and the schematic figure from `signoff sim signoff/divq.toml divq --corner tt
--schematic --samples 16`. Every run has 16 mismatch samples.

==========  ======  ===================  ===================  ========
netlist     corner  worst                all 16 samples       status
==========  ======  ===================  ===================  ========
extracted   tt      2.93 deg, sample 6   0.05 to 2.93 deg     met
extracted   ss      3.04 deg, sample 6   0.17 to 3.04 deg     missed
extracted   ff      2.66 deg, sample 6   0.25 to 2.66 deg     met
schematic   tt      1.87 deg, sample 16  0.37 to 1.87 deg     met
==========  ======  ===================  ===================  ========

The row is still not met at ss, and the 2 degree budget is not met at any corner. The extracted
netlist without mismatch reads 0.10 degrees at tt.

To split the error, crossing measures of ip-in and qp-qn were added to a scratch copy of the bench
deck and run on the extracted netlists at tt with the same 16 samples as the row. The table gives
rms values over the samples. The divider's own skew and the buffers' share are means over the
rising and falling edges, and the last column is half the difference between the rising and the
falling edge errors of CK90 against CK.

==============================  ============  ===============  ===============  ==============
layout                          I/Q error     divider's skew   buffers' share   rise and fall
==============================  ============  ===============  ===============  ==============
before attempt 3                2.27 deg      0.72 deg         1.21 deg         0.86 deg
attempt 3                       1.54 deg      0.78 deg         0.71 deg         0.48 deg
first stage twice as large      1.54 deg      0.87 deg         0.42 deg         0.40 deg
==============================  ============  ===============  ===============  ==============

The buffers' share fell by 40%, and the divider's own skew now carries as much of the error as the
buffers. Note that each layout draws its own mismatch values, so a sample number names a different
draw on each layout.

A first stage twice as large again (18 um and 36 um) was drawn and extracted as well. It cut the
buffers' share to 0.42 deg, but its gate load on the coupling capacitors took the swing on ip from
0.59 V to 0.50 V peak to peak, so only 75% of it reached the inverter. Its extracted tt
run read 0.11 to 3.08 deg (sample 12) and its schematic 2.14 deg, for another 1.4 mW in divq and
1.3 mW in the load buffers, so it was not kept.

The larger first stage also loads the kept design's coupling capacitors, and 87% of the CML swing
now reaches the inverter instead of 97% (schematic, tt, sample 1). The four buffers draw more
power, and the edges are slightly faster:

============================  ==================  ==================
figure at tt                  before attempt 3    attempt 3
============================  ==================  ==================
divq_mw, extracted            8.25 to 8.62        9.58 to 9.83
load_buffers_mw, extracted    2.08 to 2.11        3.13 to 3.20
rise_ps, extracted            44.4 to 44.7        44.1 to 44.5
fall_ps, extracted            33.6 to 33.9        33.5 to 33.9
divq_mw, schematic            7.48 to 8.04        8.49 to 8.98
rise_ps, schematic            40.4 to 40.7        40.2 to 40.5
fall_ps, schematic            29.7 to 30.0        29.6 to 29.8
============================  ==================  ==================

At ss the extracted CK edges take 52.3 to 52.7 ps to rise and 44.2 to 44.6 ps to fall, and the
duty of both outputs stays between 49.7% and 50.6% at every corner. The remaining skew is shared
by the divider's own drawn latches and the buffers, and a still larger first stage costs the
divider its swing, so the next gain has to come from the latches.

Attempt 4
---------

The device groups were ranked by their share of the error with ``make divq-shares``, which runs
the 16 sign-off mismatch samples at ss again with the mismatch of one group at a time and the
other devices at their nominal values (doc/runs/divq-shares.rst). On the layout of attempt 3
(commit 29d8ec7) the two latch clock pairs carried most of the static skew, on 3.6 um2 of gate
each:

==============================  ==========  ====================  =========
group                           gate area   mean shift rms        share
==============================  ==========  ====================  =========
master clock pair               3.6 um2     0.735 deg             42.9%
slave clock pair                3.6 um2     0.555 deg             24.5%
buffer first stage inverters    16.2 um2    0.442 deg             15.5%
buffer second stage             10.8 um2    0.367 deg             10.7%
every other group                                                 6.4%
==============================  ==========  ====================  =========

A clock pair's threshold offset moves the instant at which its latch switches, and the clock
reaches the gates as a slow sine, so a few millivolts become a few picoseconds between CK and
CK90. The area went into the clock pairs, which the divider's drive margin needed as well
(doc/failures/div2-drive-margin.rst). Each pair grew from 12 um to 20 um at 0.15 um (6.0 um2),
and the 288 fF coupling capacitors pass more of the tank swing, so the clock edge at the gates is
also steeper.

Bench ``divq`` on the extracted layout in the CI run of ec67e42, 16 samples a corner, and on the
schematic by ``signoff sim --schematic`` on the same cells:

==========  ======  ===================  ===================  ========
netlist     corner  worst                all 16 samples       status
==========  ======  ===================  ===================  ========
extracted   tt      1.70 deg             0.12 to 1.70 deg     met
extracted   ss      1.94 deg             0.11 to 1.94 deg     met
extracted   ff      1.45 deg             0.09 to 1.45 deg     met
schematic   tt      1.59 deg             0.35 to 1.59 deg     met
schematic   ss      1.86 deg             0.27 to 1.86 deg     met
schematic   ff      1.49 deg             0.23 to 1.49 deg     met
==========  ======  ===================  ===================  ========

The spread of the mean error over the samples at ss fell from 1.11 to 0.58 deg, and the duty of
both outputs stays between 49.56% and 50.52% at every corner. Every layout draws its own mismatch
values, so a sample number names a different draw here than in attempt 3. The row and the 2 deg
budget are now met at tt, ss and ff. The shares of the new layout are in doc/runs/divq-shares.rst.
