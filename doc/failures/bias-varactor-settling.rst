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

Not fixed yet. A w=80 l=2 pair settles fast but lowers vbias_var by 54 mV cold at 1.71 V and
lets the supply move it by 54 mV (bench ``bias_temp``, tt), which the drift budget cannot take.
The fix should keep the long devices and shorten the slew, for example with a start-up current
into var_p that a comparator on vbias_var releases, and a smaller filter resistor.
