Counter bits set themselves at fast_hot
=======================================

What failed
-----------

At the crossing corner fast_hot (ff, 1.71 V, 125 C, resistors and capacitors high) the calibration
counter counted 254 where 120 clock edges were expected, in all three windows of the ``calcnt``
testbench (schematic). The crossing run (``make crossings``, ``doc/runs/crossings.rst``) found it,
and ``bench/sim.sh calcnt fast_hot`` repeats it. At tt, ss, ff and slow_cold the counts were exact.

Cause
-----

Each bit is a TSPC toggle flip-flop whose first stage is a data pfet and a clock pfet in series
above the first node, with the data nfet below it. Bit 0 is clocked by the gated clock, and bits 1
to 3 are clocked by the inverted state of the bit before. While a bit's state is low and its clock
is high, the data pfet is on, the clock pfet and the data nfet are off, and the first node is held
low only by its own charge. At fast_hot the off lvt clock pfet leaks enough to charge it, and the
second stage's lvt nfet drains the precharged second node. The bit then sets itself about 2.6 ns
into the high phase, without a clock edge.

This happened in two places in every window:

* After ``clr`` fell, the state was 0 and the clocks of bits 1 to 3 were all high, so these bits set
  themselves 2.6 ns later with the clock still stopped. Every window started from 14 instead of 0.
* While counting, bit 3 is clocked high for 3.3 ns (half of bit 2's period), so it set itself again
  after every edge that cleared it. ``q3`` fell once every 8 clock edges instead of 16, which gives
  15 wraps and 15 × 16 + 14 = 254.

The high phases of bits 1 and 2 while counting (0.83 and 1.7 ns) are shorter than the 2.6 ns the
leak needs, and bit 0 is safe because the gated clock is high for half a CK period at most and is
held low while ``en`` is low. While ``clr`` is high, its own pull-downs hold the first nodes.

The first node was probed in a transient of the testbench circuit at fast_hot and tt. The table
gives its highest level while the bit's clock was high, its state low and ``clr`` low, leaving out
the first 200 ps after each clock edge.

.. list-table::
   :header-rows: 1

   * - Bit
     - fast_hot, counting
     - fast_hot, clock stopped
     - fast_hot, after the fix
     - tt
   * - 0
     - 0.013 V
     - 0.014 V
     - 0.014 V
     - below 0 V
   * - 1
     - 0.21 V
     - 0.68 V
     - 0.032 V
     - below 0 V
   * - 2
     - 0.50 V
     - 0.68 V
     - 0.030 V
     - below 0 V
   * - 3
     - 0.68 V
     - 0.68 V
     - 0.031 V
     - below 0 V

Making the first-stage pfets of bits 2 and 3 standard-Vt lowered the leakage, but the count was
still 122.

Fix
---

Bits 1 to 3 each have a new nfet (``xbitN_hold_first``, 0.42/1 um, lvt) from the first node to the
source of the second-stage clock nfet, gated by the second node. While the clock is high and the
second node stays precharged, it holds the first node low, so the node no longer depends on stored
charge. In the low phase the clock nfet is off, so the keeper does not fight the pfets that charge
the node. At a rising edge with the first node high, the evaluation pair (1.26/0.15 um) drains the
second node, which turns the keeper off, and the speed runs below show no loss of margin. The
keeper is the same size as the other keepers in the cell. No other device changed, and bit 0 has no
keeper.

With the fix, the first node of bits 1 to 3 stays below 0.04 V at fast_hot in the same transient,
both while counting and while the clock is stopped, and no bit changes between the end of a clear
and the next window.

Results
-------

The figures below are from the ``calcnt`` testbench (``bench/calcnt.sp``, 1.2 GHz clock) run with
``bench/sim.sh calcnt CORNER`` on the schematic, with the cell before and after the fix. Each
count is the same in all three windows. Note that the idle current at fast_hot is leakage of the
lvt devices, about 1 to 2 uA for each off device, with no fight between devices. The fix leaves it
unchanged.

.. list-table::
   :header-rows: 1

   * - Corner
     - Count, before
     - Count, after
     - ``hold_drift``, after
     - ``idle_current_na``, before
     - ``idle_current_na``, after
   * - tt
     - 120
     - 120
     - 0
     - 199.0
     - 199.0
   * - ss
     - 120
     - 120
     - 0
     - 1022.6
     - 1022.6
   * - ff
     - 120
     - 120
     - 0
     - 107.4
     - 107.4
   * - slow_cold
     - 120
     - 120
     - 0
     - 48.38
     - 48.38
   * - fast_hot
     - 254
     - 120
     - 0
     - 19977
     - 19978

The ``calcnt_fast`` testbench (``bench/calcnt_fast.sp``) is the same testbench with a
1.3725 GHz clock (728.6 ps), which is the top of the oscillator range at ff. You run it with
``bench/sim.sh calcnt_fast CORNER``. Every window counts 137 of 137 edges at tt, ss, slow_cold and
fast_hot after the fix, with ``hold_drift`` 0.

To check the speed margin, the testbench was also run at ss with a 600 ps and a 500 ps clock,
and these copies are not kept. At 600 ps the fixed cell and the previous cell give the same figures.
Windows 2 and 3 are exact, and window 1 counts 166 of 167. Window 1 ends with ``en`` falling
less than 0.2 ns before a clock edge, so this miss most likely comes from the sampling of ``en``
rather than from the count. At 500 ps every window fails (133 of 200), so the limit at ss lies
between 1.67 and 2 GHz.

The crossing run and ``signoff sim`` were not run again after the fix.
