Trim at one temperature extreme, run at the other
=================================================

This page records the last run of ``make model-temperatures``. It measured the blocks that the
bandwidth needs (every band's tuning, the pump against trim and vctrl, the filter, the delays and
the ladder taps) at -40 C and at 125 C on the tt process at 1.8 V, on the schematic with
estimated wire loads, and ran the loop budget with the trim chosen at one extreme and the loop
run at the other, both ways. The figures come from the model.

The run was made at commit ``a24de648432c0b70a11bdaf229daa765adfc2245`` and took 16.2 minutes of CPU.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Result
   * - ``bw_cross_min_mhz``
     - 1.720
     - at least 1.6
     - met
   * - ``bw_cross_max_mhz``
     - 2.004
     - at most 2.4
     - met
   * - ``pm_cross_min_deg``
     - 62.608
     - at least 55
     - met
