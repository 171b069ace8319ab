Cold calibration lost bandwidth as the die warmed
================================================

What failed
-----------

``make model-temperatures`` (bench ``model --temperatures`` at each corner, schematic, model) on
the circuit of 98081b0, with the bench of 32bf112, trimmed every band at -40 C and ran it at
125 C, and the reverse. ``bw_cross_min_mhz`` read 1.392 at tt, 1.137 at ss and 1.501 at ff
against the 1.6 MHz of the bandwidth row. Every miss was a band trimmed cold with its lock point at
the top of the selection window (1.15 V): at 125 C the point sat at 1.26 to 1.34 V, where Kvco was
0.6 to 0.8 of what the trim was set for. ``make drift`` (band 8, bias cell live, the divq schematic
on the tank) on the same circuit read ``drift_max_v`` = 0.136 V at tt against the 0.12 V budget.
Both benches had last been recorded before the cross-coupled pair was doubled.

Cause
-----

Runs of band 0, 8 and 15 at -40 and 125 C with every string node held by an ideal source showed
the tank falling by 12.8, 8.5 and 6.4 MHz at a fixed varactor state, 0.29% to 0.49%. The kit's
hvt varactor has almost no temperature coefficient of its own (its capacitance moves by under 1%
from -40 to 125 C at any bias from -0.8 to 1.2 V in an AC run), and holding the tail current fixed changed the drift
by under 2 MHz. The drift is added capacitance in the pair, the open bank switches and the
divider, which grows towards band 0, where all four switches are open.

The string's falling slope was meant to hold the lock point, but a bias shift only slides the C-V
curve along vctrl. The lock point then holds, while its place on the curve, and so its Kvco,
moves as far as before.

Attempts
--------

1. A steeper string slope: the foot resistor 16.0 kOhm and the PNP resistor 8.0 kOhm, so every
   group falls by about 1.1 mV/C. ``make drift`` read 0.035, 0.034 and 0.048 V at tt, ss and ff,
   but ``make model-temperatures`` read ``bw_cross_min_mhz`` = 1.382, 1.175 and 1.544 MHz.
   At 1.15 V the point held, but the Kvco there was the one that the old circuit had at
   1.3 V.
2. A compensation varactor pair whose bias falls with temperature, on the old string: its tank
   side at the PNP emitter and its other side at var_bias0. With 8 cells and the fixed MIM cut to
   keep the band set, ``bw_cross_min_mhz`` read 1.752, 1.569 and 1.777 MHz, and ``drift_max_v``
   read 0.072, 0.047 and 0.050 V. With 9 cells, ss read 1.614 MHz, and with 10 cells it read
   1.669 MHz, but then drift at tt read 0.089 and 0.107 V. The old string's own slope moved
   the lock point in the same direction as the pair.

Fix
---

The string foot is now a tapped resistor, and the PNPs hang from var_bias1 behind 134 kOhm, so
they take only 0.2 to 2 uA. The groups hold their bias within 20 mV over -40 to 125 C, and the PNP
emitter still follows Vbe. A pair of 8 hvt cells, AC-coupled to the tank like the groups, has its
tank side at the PNP emitter and its other side at the foot's tap. It sits at 0.30 V of
accumulation cold and 0.03 V hot, and takes out the frequency change without sliding the curve.
The fixed MIM is now 1.47 pF, so that the band set stays where it was.

Runs of the same three bands with the bias cell live (tt, 0.85 V) now move by +0.3 MHz at band 0,
+3.4 MHz at band 8 and +4.0 MHz at band 15 from -40 to 125 C, where the old circuit moved by -8.8,
-4.9 and -3.3 MHz.

- ``make model-temperatures`` on 05fc7eb: ``bw_cross_min_mhz`` 1.771, 1.672 and 1.745 MHz,
  ``bw_cross_max_mhz`` 2.075, 2.041 and 1.982 MHz, and a margin of at least 60.7 degrees at tt,
  ss and ff (``doc/runs/model-temperatures.rst``).
- ``make drift`` on 46c36b9: ``drift_max_v`` 0.073, 0.054 and 0.046 V (``doc/runs/drift.rst``).
- Bench ``model`` (``signoff sim`` on 46c36b9, schematic): bandwidth 1.834 to 2.011, 1.734 to
  2.050 and 1.824 to 1.972 MHz, lock in 33.97, 35.82 and 33.80 us, and ``jitter_int`` 0.447,
  0.516 and 0.385 ps at tt, ss and ff. Its varactor bias term reads 0.137, 0.136 and 0.122 ps.
  That term takes the noise at ``vbias_var`` and the VCO's shift for a current pushed in there,
  which moves the PNP emitter too. The emitter node's own noise is not in the estimate. By hand
  it is about 25 nV/√Hz (its 24 kOhm at 27 C with the PNP's shot noise), which reaches about
  45 MHz/V of tuning through the pair, behind the 46 kOhm and 0.6 pF pole at 5.8 MHz. That gives
  about 0.05 ps above the loop bandwidth, under 0.01 ps of ``jitter_int`` in quadrature.
- Bench ``vco`` (``signoff sim`` on 05fc7eb, schematic with the drawn divq's load): range_low 2.194, 2.096 and 2.299 GHz, range_high
  2.612, 2.508 and 2.712 GHz, overlap 49.7, 40.6 and 54.5%, start-up margin 3.29, 2.15 and 4.66,
  and divider drive 12.96, 9.55 and 15.12 dB at tt, ss and ff. Before the change these read
  2.190, 2.085 and 2.305 GHz, 2.606, 2.489 and 2.719 GHz, and a margin of 3.32, 2.14 and 4.75
  (CI run of 9b2e50c).
- Bench ``bias`` took its operating point by source stepping from 5aa323a on, because gmin
  stepping on that deck at ff printed a cosh overflow of the varactor model with the new foot.
