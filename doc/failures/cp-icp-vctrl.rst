Pump current moved with vctrl
=============================

What failed
-----------

Over vctrl 0.5 to 1.2 V the pump current at trim 16 moved by 2.81% at tt, 2.06% at ss and
4.15% at ff (bench ``cp``, schematic), against the 2% line of the plan's bandwidth budget.
The up and down currents still matched within 0.33% over 0.3 to 1.4 V at every corner, so
the error was in the size of Icp and not in its balance.

Cause
-----

The sink legs' common drain followed vctrl 35 to 75 mV below it up to about 0.8 V. Above
that the down switch saturated, held the drain between 0.79 and 0.86 V and acted as a
cascode. Below 0.8 V the 2 um sinks saw the whole swing on their drain. A single-pump
sweep at ff (-40 C) gave 322.0 uA at 0.5 V, 333.7 uA at 0.9 V and 335.5 uA at 1.2 V, with
the drain at 0.46, 0.79 and 0.84 V. The up current follows the sinks through the replica
servo, so both moved together.

Fix
---

A cascode now sits between the sink legs and the steering switches, with a matching one
in the replica branch and one above the bias diode. The cascode gate comes from a
diode-connected nfet at the cascodes' current density over 20 kOhm of res_high_po, which
holds the sink drains between 0.20 V (ff) and 0.26 V (ss) at vctrl 0.85 V. The cascode
above the bias diode puts the diode's drain at the same level, so Icp at trim 16 stays
near 330 uA. Bench ``cp`` (schematic) now gives:

====== ======================== ====================== ============== =============
corner Icp change, 0.5 to 1.2 V mismatch, 0.3 to 1.4 V Icp at trim 16 worst leakage
====== ======================== ====================== ============== =============
tt     0.13%                    0.21%                  329.6 uA       0.44 nA
ss     0.33%                    0.41%                  330.0 uA       1.81 nA
ff     0.13%                    0.15%                  329.0 uA       0.05 nA
====== ======================== ====================== ============== =============

The pulsed current in bench ``cp_pulse`` is 329.8, 330.0 and 329.1 uA at tt, ss and ff,
and the charge with feedback on time moved from -18.1 to -18.9 fC at tt.
