Pump replica servo ran out of output swing
==========================================

What failed
-----------

In the first version of ``cp`` (bench ``cp``, tt, schematic) the up and down currents
matched within 0.1% from 0.6 to 1.3 V, but the up current was 2.3% high at out = 0.3 V
(321 uA against 314 uA) and 6.5% high at 0.2 V. The replica node sat 133 mV above out at
0.3 V, and the source gate line vbp was stuck at 1.035 V.

Cause
-----

Each OTA had an nfet and a pfet input pair with mirror loads and their two outputs tied.
Below about 0.7 V the nfet pair is off, and the output can then rise no further than the
pfet pair's common source, about 0.75 V above the input. The servo needed vbp above that
level to cut the up current at the bottom of the range. The dump buffer had the same
limit, so it could not source the down current with out near 1.4 V.

Fix
---

Both OTAs now sum their two pairs through mirrors into a separate output branch, so the
output swings to within a saturation voltage of either rail at any input level. The worst
mismatch from 0.3 to 1.4 V is now 0.21% at tt and 0.33% at ss, and the replica offset is
2 mV at 0.85 V (bench ``cp``, schematic, with the sinks since lengthened to 2 um).
