Varactor bias current settles slowly after enable
=================================================

What failed
-----------

In the enable transient of ``bias`` at tt (bench ``bias``, schematic, en rising at 100 ns),
the output currents settle in 0.81 us but vbias_var, loaded with the oscillator's varactor
string, is still at 0.03 V 2 us after enable, 0.86 V after 5 us and 1.47 V after 9.9 us against
about 1.54 V settled. The bench's start-up figure covers only the output currents, so it did
not show this.

Cause
-----

xm_var and its diode xm_var_diode are w=320 l=8, which keeps the string current within about
2% over the supply, but their gates add about 44 pF. While disabled, xm_off_var holds the gate
at vdd, so on enable the 10 uA of the cascoded sink must slew 44 pF by about 0.55 V, and the
200 kOhm filter adds its own time constant.

Fix
---

The 200 kOhm gate filter is gone, so the output gate sits on the diode and the mirror's own
pole near 1 MHz does the filtering. A sense inverter on vbias_var (xm_var_sense_p and
xm_var_sense_n) turns on an extra sink of about 300 uA on the mirror gate after enable and
releases it once vbias_var passes about 1 V. With only these two changes, vbias_var still took
2.33 us to come within 1% at tt (bench ``bias``, schematic). The gate was settled by 0.8 us, but
the varactor string's own resistance and its coupling capacitors held vbias_var with a time
constant of about 0.57 us.

The string therefore carries four reference units (40 uA) through a quarter of the old
resistance, and xm_var and xm_var_diode are w=640 l=8, so that they stay near weak inversion at
the higher current. vbias_var is within 1% of its final value 0.91 us after enable at tt, 1.12 us
at ss and 0.82 us at ff (bench ``bias``, schematic, vbias_var_settle_us). The long devices keep
the supply rejection and headroom. In bench ``bias_temp`` at tt, vbias_var moves from 1.503 to
1.536 V between 1.71 and 1.89 V at -40 C, against 1.506 and 1.539 V before, and the top group
stays 0.2 V below vdd cold at 1.71 V. The cost is about 0.15 mW more supply power in the bias
cell (0.68 against 0.53 mW at tt) and four times the gate area of the varactor mirror. vbias_var
overshoots to 1.71 V at tt and to vdd at ff for about 0.2 us while the extra sink is on.
