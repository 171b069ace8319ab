MMD stalls at ff from power-up
==============================

What failed
-----------

At ff, with p1 high from power-up (N = 10, 11, 14 and 15 at 1.2 GHz), the divider gave no output
(MMD testbench, schematic). N = 8, 9, 12 and 13 divided correctly from their operating points.
The MMD has no reset, so nothing could take it out of that state.

Cause
-----

The last cell (``xcell2``, clocked by ``fo1``) fell into a divide-by-one state. At each rising
``fo1`` edge its state flip-flop set (``a_bar`` fell), and ``fo2`` rose. The first stage of that
flip-flop had its clock pfet at the supply and the two data pfets next to ``a_first``. When
``a_bar`` fell while ``fo1`` was still high, the ``a_bar`` pfet turned on and shared the charge of
the stack node ``a_pu``, which was at the supply from the low phase, into ``a_first``. That lifted
``a_first`` from 0 to about 0.6 V. With ``fo1`` high for 1.67 ns, this was enough to drain the
precharged ``a_second`` through the lvt nfet, so ``a_bar`` went high again before the next edge.
The cell gave one short ``fo2`` pulse per ``fo1`` cycle, its modulus flip-flop always sampled
``fo2`` low, and ``modulus2``, ``modulus1`` and ``fout`` stayed low.

The shared level is about the same at every corner, but only at ff does it drain ``a_second`` far
enough. In a transient of the testbench circuit at N = 10 from its operating point, ``a_first`` of
the last cell peaked at 0.58 V at tt, 0.57 V at ss and 0.74 V at ff after a set edge, and
``a_second`` fell to 1.14 V at tt, 1.19 V at ss and 0.51 V at ff before the next edge. At tt and ss
the state survived with a thin margin.

Each flip-flop of the cell (state, swallow and modulus) had the same stack order and the same
hazard. The ratios with p1 high were the ones whose operating point led into the state.

Fix
---

In all three first stages of ``div23_tspc`` the clock pfet now sits next to the first node, and
the data pfets are between it and the supply. While fin is high the clock pfet is off, so the
first node is isolated from the stack node whatever the data inputs do. No device size changed.

The MMD testbench now starts every case five ways: from the operating point, from every dynamic
node of every cell high, from every node low, and from two alternating patterns with fin starting
high. It checks three output periods after 24 fin cycles at every N from 8 to 15 and prints
``mmd_start_failures``. The same transient at ff now holds ``a_first`` at 0 V and ``a_second``
above 1.9 V through the high phase. The results below are from the MMD testbench on the
schematic, one run a corner. The last column is the same testbench run at ff with the previous
cell. It missed 28 of the 40 start cases, with misses at every N, and its power-up cases failed at
exactly N = 10, 11, 14 and 15.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ff, previous cell
   * - ``mmd_start_failures`` (of 40 cases)
     - 0
     - 0
     - 0
     - 28
   * - ``ratio_errors_1g2`` (of 24 periods)
     - 0
     - 0
     - 0
     - 12
   * - ``ratio_errors_1g5`` (of 24 periods)
     - 0
     - 0
     - 0
     - 0
   * - ``step_8_15_errors``
     - 0
     - 0
     - 0
     - 0
   * - ``step_8_15_delay_ns``
     - 3.06
     - 3.08
     - 3.06
     - 3.06
   * - ``power_mw`` at N = 12
     - 0.491
     - 0.455
     - 0.543
     - 0.609
   * - CPU of the run
     - 14 min
     - 11.8 min
     - 14.2 min
     - 16.3 min

The modulator cosimulation at tt on the fixed divider (``make mash``, transistor MMD) still gives
average ratios of 11.7 and 12.3 with an error of 3.05e-6.
