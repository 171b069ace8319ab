Loop model at the crossing corners
==================================

This page records the last run of ``make model-crossings``. At each crossing corner of
``bench/crossings.toml`` it measured the block set of bench ``model`` on the schematic with
estimated wire loads, fitted the model to it, ran the loop budget and ran the model's three cold
starts and its relock case with the RTL of the working tree. Every figure below comes from the
model. You can find each step's output in ``build/model-crossings/CORNER``.

The run was made at commit ``1521c9e + uncommitted changes`` with ``make model-crossings`` and took 9.7 minutes of
CPU in all. The two corners ran side by side, each with one ngspice or simulator process at a
time.

No fit is committed at these corners, so the comparison of the fresh fit with a committed one
(``fit_shift_pct`` of bench ``model``) does not apply here and was not run.

slow_cold: ss, 1.71 V, -40 C, resistors low, capacitors low
-----------------------------------------------------------

The corner took 5.4 minutes of CPU.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Value
     - Limit
     - Result
   * - ``bw_low``
     - ``bw_min_mhz``
     - 1.679 MHz
     - at least 1.6 MHz
     - met
   * - ``bw_high``
     - ``bw_max_mhz``
     - 2.041 MHz
     - at most 2.4 MHz
     - met
   * - ``phase_margin``
     - ``pm_min_deg``
     - 62.741 deg
     - at least 55 deg
     - met
   * - ``lock_time``
     - ``lock_us``
     - not measured
     - at most 50 us
     - failed
   * - ``relock_time``
     - ``relock_us``
     - 5.695 us
     - at most 10 us
     - met
   * - ``jitter_int``
     - ``rj_int_ps``
     - 1.206 ps
     - at most 2 ps
     - met

The lock and relock figures are the worst of these model cases.

.. list-table::
   :header-rows: 1

   * - Case
     - Time (us)
     - Criterion met in the run
   * - ``cold_12``
     - 31.95
     - yes
   * - ``cold_12p3``
     - 33.57
     - yes
   * - ``relock_step``
     - 5.70
     - yes

.. list-table::
   :header-rows: 1

   * - Step
     - Result
     - CPU (s)
     - Message
   * - blocks
     - passed
     - 318
     - 
   * - fit
     - passed
     - 0
     - 
   * - budget
     - passed
     - 0
     - 
   * - cold_11p7
     - failed
     - 1
     - exit 1: cal_err = 1 | sim: no lock within the 59.91 us judged; lock_us is that span, a lower bound | sim: no value for lock_pin_us
   * - cold_12
     - passed
     - 2
     - 
   * - cold_12p3
     - passed
     - 2
     - 
   * - relock_step
     - passed
     - 2
     - 

fast_hot: ff, 1.71 V, 125 C, resistors high, capacitors high
------------------------------------------------------------

The corner took 4.2 minutes of CPU.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Value
     - Limit
     - Result
   * - ``bw_low``
     - ``bw_min_mhz``
     - 1.705 MHz
     - at least 1.6 MHz
     - met
   * - ``bw_high``
     - ``bw_max_mhz``
     - 1.992 MHz
     - at most 2.4 MHz
     - met
   * - ``phase_margin``
     - ``pm_min_deg``
     - 60.722 deg
     - at least 55 deg
     - met
   * - ``lock_time``
     - ``lock_us``
     - 35.490 us
     - at most 50 us
     - met
   * - ``relock_time``
     - ``relock_us``
     - 5.565 us
     - at most 10 us
     - met
   * - ``jitter_int``
     - ``rj_int_ps``
     - 1.981 ps
     - at most 2 ps
     - met

The lock and relock figures are the worst of these model cases.

.. list-table::
   :header-rows: 1

   * - Case
     - Time (us)
     - Criterion met in the run
   * - ``cold_11p7``
     - 34.27
     - yes
   * - ``cold_12``
     - 33.22
     - yes
   * - ``cold_12p3``
     - 35.49
     - yes
   * - ``relock_step``
     - 5.57
     - yes

.. list-table::
   :header-rows: 1

   * - Step
     - Result
     - CPU (s)
     - Message
   * - blocks
     - passed
     - 245
     - 
   * - fit
     - passed
     - 0
     - 
   * - budget
     - passed
     - 1
     - 
   * - cold_11p7
     - passed
     - 3
     - 
   * - cold_12
     - passed
     - 2
     - 
   * - cold_12p3
     - passed
     - 2
     - 
   * - relock_step
     - passed
     - 2
     - 
