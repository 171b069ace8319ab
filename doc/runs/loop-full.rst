Whole transistor loop at every corner
=====================================

This page records the last run of ``make loop-full``. It ran bench ``loop`` in its ``--whole`` mode
at tt, ss and ff on the schematic with estimated wire loads, one thread a corner, with the whole
IP on transistors for 2200 ns from its preset and a 1 ns phase error. The figures are
taken over the last ten reference cycles.

The run was made at commit ``e09135bd5e8d07422a407e75dae17d76336db240``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Result
     - Band
     - Phase error (ps)
     - Frequency error (ppm)
     - Power (mW)
     - CPU (min)
   * - tt
     - met
     - 7
     - 3.26
     - 3.21
     - 21.20
     - 147.1
   * - ss
     - met
     - 2
     - 8.46
     - 8.09
     - 18.65
     - 138.7
   * - ff
     - met
     - 12
     - 2.94
     - 0.53
     - 24.30
     - 163.9

The power includes 2 mW for the logic, which is the plan's estimate.
