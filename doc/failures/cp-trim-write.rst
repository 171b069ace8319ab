Trim write in lock starved the pump's legs
==========================================

What failed
-----------

Bench ``cp_trim`` steps trim bit 4 with force low and the pump's output held at 0.85 V, from
trim 6 to 22 and from 22 to 6, and reads the up and down legs apart. On the cell of a7ee158 the
step from 6 to 22 left the down leg short for microseconds (schematic).

=============================================  ===========  ===========  ===========
Step from 6 to 22 (cell of a7ee158)            tt           ss           ff
=============================================  ===========  ===========  ===========
Up and down at 1 us                            379, 308 uA  327, 271 uA  437, 354 uA
Mismatch at 1 us                               20.5%        19.0%        20.9%
Mismatch at 2 us                               10.9%        10.9%        10.1%
Mean mismatch over the first microsecond       28.7%        25.6%        30.8%
=============================================  ===========  ===========  ===========

The step from 22 to 6 stayed within 0.47%. With pulses of about 280 ps, the mean over the first
microsecond is an extra static phase offset of 72 to 86 ps, while the lock pin stays high.

Cause
-----

An idle leg's gate is held at ground (sink) or vdd (source). When its trim bit rises with force
low, the gate switch connects it to the filtered line, and its gate charge comes from the filter
capacitor. At ss ``vbnf`` fell by 26 mV and ``vbpf`` rose by 24 mV (probed in the deck of bench
``cp_trim``), which moved every leg on each line. The bypass that lets the diode and the servo restore the lines closed only while force was
high, so the lines recovered through the 100 kHz filters alone. A leg switched out takes no
charge from its line, which is why the falling step stayed clean.

Fix
---

Each trim bit has a change detector of its own. A minimum inverter takes the pin, a slow inverter
(0.42/8 nfet and 1/8 pfet into 0.39 pF of MIM) makes a late copy of the bit, and two series nfet
pairs on ``release_ramp`` conduct while the leg enable and the late copy disagree. A change with
force low thus empties ``release_ramp`` in 15 to 44 ns, and the bypass closes 5 to 13 ns after the
edge. The delay restarts when the pulse ends (50 to 164 ns for a falling bit, 104 to 204 ns for a
rising one, probed in the same deck at ff and ss), so the bypass opens again about as long after
a trim change as after force falls.
The detector watches the trim pin rather than the leg enable, so that a fall of force still
starts the delay alone.

=============================================  ===========  ===========  ===========
Bench ``cp_trim`` on a799e84 (schematic)       tt           ss           ff
=============================================  ===========  ===========  ===========
Mismatch at 1 us, worse step                   0.57%        0.31%        0.50%
Mismatch at 2 us, worse step                   0.42%        0.46%        0.33%
Mean mismatch over the first microsecond       0.59%        0.96%        0.32%
Within 1% after the step                       0.35 us      0.42 us      0.29 us
Bypass opens (6 to 22, then 22 to 6), us       1.02, 0.93   1.31, 1.23   0.78, 0.71
Mismatch before the step                       0.26%        0.38%        0.26%
=============================================  ===========  ===========  ===========

At tt the worse figure at 1 us is the step from 22 to 6, whose bypass opens at 0.93 us, just
before the reading. The step from 6 to 22 is within 0.07% at 1 us at every corner.

Bench ``force`` at ss gives ``force_err_1us_mv`` of 0.327 mV and bench ``spur`` at ss gives
``ref_spur`` of -82.54 dBc on a799e84, against 0.33 mV and -82.6 dBc in the CI run of a7ee158.
``bench/cp_release.sp`` at ss gives the bypass opening 1.169 us after force falls and the legs
within 1% after 0.553 us, against 1.148 and 0.552 us on the cell of a7ee158 (schematic).

The closed loop was not run on transistors across a trim write, and neither were the crossings.
The loop model takes the new pump current at once, so its case in the logic bench
(``trim_write_lock``) shows the logic and the loop's response to the new current, not this
transient.
