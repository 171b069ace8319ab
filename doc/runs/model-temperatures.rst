Trim at one temperature extreme, run at the other
=================================================

This page records the last run of ``make model-temperatures``. At each process corner and its
supply it measured the blocks that the bandwidth needs (every band's tuning, the pump against
trim and vctrl, the filter, the delays and the ladder taps) at -40 C and at 125 C, on the
schematic with the drawn divider's load as bench model measures it, and ran the loop budget
with the trim chosen at one extreme and the loop run at the other, both ways, with the lock
point at both ends of the selection window (0.56 and 1.15 V) of every band. The figures come
from the model. The limits are the bandwidth row of the specification, 2 MHz within 20% and
a phase margin of at least 55 degrees at every corner and band after trim.

The run was made at commit ``05fc7eb824eb095182b62892b1c8e223ed2ef701``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trimmed cold, run hot (MHz, deg)
     - Trimmed hot, run cold (MHz, deg)
     - ``bw_cross_min_mhz``
     - ``bw_cross_max_mhz``
     - ``pm_cross_min_deg``
     - Result
     - CPU (min)
   * - tt, 1.8 V
     - 1.771 to 1.998, 62.5
     - 1.815 to 2.075, 62.5
     - 1.771
     - 2.075
     - 62.528
     - met
     - 9.2
   * - ss, 1.71 V
     - 1.672 to 2.000, 63.7
     - 1.700 to 2.041, 64.0
     - 1.672
     - 2.041
     - 63.712
     - met
     - 8.9
   * - ff, 1.89 V
     - 1.745 to 1.977, 60.7
     - 1.769 to 1.982, 60.7
     - 1.745
     - 1.982
     - 60.669
     - met
     - 9.4

Limits: ``bw_cross_min_mhz`` at least 1.6, ``bw_cross_max_mhz`` at most 2.4,
``pm_cross_min_deg`` at least 55. Each corner's rows by band are in its ``bench.log``
under ``build/model-temperatures``, which is not committed.
