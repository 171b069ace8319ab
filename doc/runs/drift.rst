Frozen band drift
=================

This page records the last run of ``make drift``. At each process corner it froze band
8 with the bias cell live, the quadrature divider and its buffers on the tank (schematic),
and measured the tuning curve at -40 C and 125 C, each at 1.71 and 1.89 V, from 0.25 to 1.45 V of
control. A lock point calibrated at one condition with the point at an end of the selection
window (0.56 or 1.15 V) is followed to the frequency it held at every other condition. The
budget is 0.12 V over -40 to 125 C and 1.71 to 1.89 V together, at every process corner
(Architecture, the VCO's bias and its drift).

The run was made at commit ``46c36b9c25fe7334be7d949aae73934a40cdd051`` and took 12.5 minutes of CPU in all.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``vbias_var`` cold, hot at 1.71 V (V)
     - Worst case
     - ``drift_max_v``
     - Result
   * - tt
     - 1.4849, 1.4809
     - calibrated hot_171 at 0.56 V, run cold_189
     - 0.0725
     - met
   * - ss
     - 1.4801, 1.4785
     - calibrated hot_171 at 1.15 V, run cold_189
     - 0.0537
     - met
   * - ff
     - 1.4871, 1.4880
     - calibrated cold_189 at 1.15 V, run hot_171
     - 0.0455
     - met
