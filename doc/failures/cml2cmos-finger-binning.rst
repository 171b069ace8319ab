Two-finger buffer devices fell outside their model bin
======================================================

What failed
-----------

The crossing run of bench ``vco`` stopped at fast-hot in its divider drive deck with "u0 at
current temperature is not positive" and "Pclm is not positive" for ``xm_third_nn`` of the dummy
buffer. The sign-off runs never showed it, because the sign-off tool and ``bench/sim.sh`` start
ngspice with ``ng_nomodcheck``, which skips the parameter check.

A single nfet_01v8 at Vgs 1.0 V and Vds 1.71 V (tt, no mismatch) shows the size of the error:

=====================  ==========  ==========================
device                 drain       against nf single fingers
=====================  ==========  ==========================
w=3 nf=1               0.303 mA    1.00
w=6 nf=1               0.656 mA    1.08 of two 3 um fingers
w=6 nf=2               0.144 mA    0.24
w=3 nf=1 m=2           0.606 mA    1.00
=====================  ==========  ==========================

Of the 61 multi-finger geometries in the cells, two stand out in the same test: nfet_01v8 at 6 um
in two fingers (0.24 at tt, 0.41 at ss, a failed check at ff) and pfet_01v8 at 5.04 um in two
fingers (0.73 at tt, 0.85 at ss). Every other geometry lies within 10% of its single fingers. Both
outliers sit in ``cml2cmos``, in the second and third stages and the keepers.

Cause
-----

ngspice picks a BSIM4 bin by the instance's whole width, and the model then evaluates that bin's
width terms at the finger width. The nfet bin for 5 to 7 um, evaluated at 3 um, extrapolates to a
much lower mobility, and at ff to a negative one. With the check off, the schematic of every
``cml2cmos`` (the fbclk and dummy buffers in ``pll_top``, and the load buffers of bench ``divq``)
ran its second and third stages at a quarter of their drive. The extracted ``divq`` was not
affected, because Magic writes each finger as a device of its own.

Fix
---

The six devices are written as two single-finger instances each (``xm_second_pna`` and
``xm_second_pnb``, for example), which the kit bins at the finger width and which LVS matches
against the drawn two-finger devices. An ``m=2`` on one instance gave the same current, but
ngspice can drop such a multiplier on a subcircuit without a word, so the instance is repeated. The layout is unchanged. Bench
``vco``'s crossing run writes the same ngspice start-up file as ``bench/sim.sh``.
