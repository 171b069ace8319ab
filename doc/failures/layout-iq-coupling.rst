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
