Tuning fit read the slope low at the window ends
================================================

What failed
-----------

On the VCO with five hvt varactor groups, the block set measured every band at seven control
voltages 0.15 V apart (0.40 to 1.30 V). At ss the model's budget then gave a local-to-secant ratio
of 0.85 to 0.93 at the 1.15 V end of the selection window, and its lowest bandwidth (1.659 MHz,
band 0) came from that end.

Cause
-----

The tuning curve bends at about 1.15 V, where its slope falls from about 56 to 48 MHz/V within
50 mV. The fit takes the slope at a sample point from the two chords beside it, so a 0.15 V chord
on the steep side and one on the flat side read the slope between them. Against the block set's
tuning run of band 0 at ss in 0.025 V steps (schematic, 52.3 MHz/V at 1.15 V from a cubic through
the samples within 80 mV), the
seven-point fit read 4.5% low at 1.15 V and 0.6% low at 0.56 V. The same sweep repeated at 1.05 to
1.25 V with 12 settling cycles and a 1.1 pC start gave the same slope within 1%, so the short
settling of the tuning runs is not the cause.

Fix
---

The tuning runs now add 0.475 and 1.225 V to the seven points, which halves the spacing beside
both ends of the window and keeps every tap voltage on a sample. From the same 0.025 V sweep the
nine-point fit reads the slope 1.4% low at 1.15 V and 0.7% low at 0.56 V. Points 0.1 V apart read
the slope closer (within 1%) but put the taps between samples, which moved the tank frequency at a
tap by up to 73 kHz. The nine points cost about 30% more tuning CPU than seven.

Note that the ratio of 0.961 that the VCO bench prints at 1.15 V comes from band 8 and a least
squares cubic through five samples 0.05 V apart, which smooths the bend, so it is not the figure
to compare with.
