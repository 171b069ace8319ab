Reference amplifier could not turn the mirrors down
===================================================

What failed
-----------

Two versions of the reference core in ``bias`` failed over temperature (DC sweep, tt, ss and ff at
1.71 and 1.89 V, schematic). With an nfet_01v8_lvt pair forcing ref_a and ref_b equal, the pair
had 14 mV of offset at -40 C, V_ref bowed by 4% over temperature and moved 3% between the two
supplies. With a pmos-input amplifier driving the mirror gates directly, the current ran away
above 40 C and vtap4 rose to 1.55 V at tt and 1.71 V.

Cause
-----

The nfet pair saw 0.67 V and 0.2 V across its two devices cold, and the difference follows the
supply. The pmos-input amplifier's output cannot rise above its tail node, which sits one gate
drive above ref_a (about 1.2 V hot), while the mirror gates needed 1.35 V or more to turn down.

Fix
---

The amplifier now drives xm_amp_drive, which sinks the current of the diode xm_ref_diode, so the
mirror gate ref_p keeps a diode's level and the amplifier output stays near 0.6 V. After retuning
xr_ctat and xr_ptat, V_ref spreads by 0.31% over -40 to 125 C at tt, 0.51% at ss and 0.69% at ff,
and moves by under 0.6% between 1.71 and 1.89 V (DC sweep, schematic).
