Whole transistor loop at every corner
=====================================

This page records the last run of ``make loop-full``. It ran bench ``loop`` in its ``--whole`` mode
at tt, ss and ff on the schematic with estimated wire loads and divq from its extracted layout,
one thread a corner, with the whole IP on transistors for 2200 ns from its preset and a 1 ns
phase error. The figures are taken over the last ten reference cycles.

The run was made at commit ``05024f3c18d011a7fef35f698420df90ffe36c7a``.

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
     - 2.28
     - 3.60
     - 21.95
     - 99.9
   * - ss
     - met
     - 2
     - 7.19
     - 7.93
     - 19.29
     - 101.8
   * - ff
     - met
     - 12
     - 4.50
     - 0.61
     - 25.21
     - 110.7

The power includes 2 mW for the logic, which is the plan's estimate.
