Setup slack of the logic in the stock flow
==========================================

What failed
-----------

The first run of ``make flow`` routed ``pll_ctrl`` with no violation and held hold time, but left
-14.11 ns of setup slack at the slow corner (ss_100C_1v60 Liberty, 5% derate, extracted wires).
Two paths failed. On ``refclk`` (10 ns), the band decision's error, window and neighbour arithmetic
from the FRAC register into the kept band count took 25.05 ns against 10.94 ns. On ``fb`` (5.8 ns,
the MMD output at its fastest), the modulator's two chained 16-bit accumulators and the clamp into
``p`` took 12.35 ns against 6.13 ns.

Cause
-----

Both blocks were written to finish in one clock cycle, which the RTL simulations allowed but the
slow Liberty does not. No adder mapping of the flow closed either path.

Fix
---

The arithmetic is now pipelined in the RTL, with no timing exception added:

* ``mash11`` splits both accumulators into 8-bit halves, runs the second accumulator one cycle
  behind the first and picks a clamped N that was worked out a cycle early. Its output is the old
  sequence three ``fb`` cycles later, which ``tb/mash11_tb.sv`` checks against the old equations.
* ``band_decision`` takes four register stages, each carrying its own operands, and answers the
  Kvco range test by a handshake that the sequencer waits for.
* ``trim_calc`` builds its numerator over two stages and shifts the divisor instead of a barrel
  shift, and ``band_search`` registers its two distances before it selects.
* ``lock_det`` updates its late count as samples enter and leave the history.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Setup / hold slack (ns)
     - Violations
     - Cells, area
   * - before
     - -14.11 / +0.117
     - 0
     - 5075, 51 673 µm²
   * - 1, three-stage decision
     - +0.147 / +0.139
     - 0
     - 5849, 64 054 µm²
   * - 2, four-stage decision, modulator and trim reworked
     - +0.149 / +0.103
     - 11 max slew, 1 max capacitance
     - 6214, 65 370 µm²
   * - 3, trim divisor as a shift register
     - +0.314 / +0.162
     - 0
     - 6431, 66 951 µm²

Figures are from ``flow/run.sh`` and ``bench/flow.py`` on the routed layout with extracted wires.
The unit testbenches and the logic bench (0 failures at every corner's fit) passed after each
attempt. The logic's power at activity lock10 rose from 5.92 to 10.15 mW, mostly from the added
flip-flops. Lock comes about 7 reference cycles later in the logic bench.
