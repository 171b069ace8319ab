Closed loop on transistors
==========================

The loop bench (``bench/loop.py``, bench ``loop``) closes the loop in ngspice at one corner. The
whole IP on transistors costs about 40 minutes of CPU a corner, so CI runs the two runs that the
specification lets stand in its place, and the whole loop is ``make loop-full``.

Two runs in CI
--------------

1. The fit set measures this corner's oscillator at the preset band (nine control voltages from
   0.40 to 1.30 V with the bias cell live and ``divq`` with the fbclk and dummy buffers as its
   load, as ``pll_top`` places them), the divider delays, and the pump and detector for the model.
   Where the configuration holds the layout of ``divq``, its extracted netlist is what these runs
   and the ten cycles below simulate.
2. The settling run puts a fitted oscillator and dividers around the transistor detector, pump,
   filter, bias and receiver. The oscillator is a phase node whose rate follows the fitted tuning
   curve, and only the feedback edge leaves it, so the time step follows the pump's edges. The loop
   starts in integer mode at N = 12 from the preset band, trim 16 and the preset ``vctrl``, with
   the reference 1 ns late, and runs in ngspice's pipe mode until it has settled: from cycle 128,
   every 8 cycles, the last ten cycles must lie within 20 ps and 10 ppm and the mean of the last
   64 cycles must differ from the 64 before by less than 2 ps. Its figures are the rows
   ``lock_tt``, ``lock_tt_freq``, ``lock_all`` and ``lock_all_freq``. This deck runs with
   ngspice's KLU solver, which gives the same figures as the default solver in about two thirds of
   the CPU time (``doc/failures/loop-ci-cpu.rst``).
3. In the same deck the fraction then steps by 0.5% (12 to 12.06, the modulator's own ratio
   sequence), and the model (``model/sim.py``, case ``step_from_lock``) takes the same step with
   parameters fitted from the fit set. Peak error and settling time are compared on the 64-cycle
   average (rows ``agree_peak`` and ``agree_settle``).
4. Ten reference cycles of the whole IP on transistors start in lock (the lock voltage found on
   the whole feedback path, operating points seeded from the settling run) after a two-cycle
   pre-roll. The run prints the count of feedback edges against reference edges and the sign of the
   correction after a reference edge moved 50 ps early and 50 ps late (rows ``tencycle_count``,
   ``tencycle_lead`` and ``tencycle_lag``), and its supply power is the ``power`` row.

Whole transistor loop
---------------------

The ``--whole`` mode works in three steps, each a plain ngspice deck written into the run folder.

1. The preset is found on the oscillator with its real loads (VCO, coil, divide-by-two, the four
   buffers and the bias) and ``vctrl`` forced by a bench source. Bands 7 and 8 are measured at
   0.85 V, the band nearest 1.2 GHz at CK is reached by stepping with the measured band spacing,
   and the lock voltage is interpolated from that band at 0.75 and 0.95 V.
2. The whole top level (``pll_top``) runs with the reference held low until the divider's first
   feedback edge. Nothing in the loop acts before that edge, so the same edge comes at the same
   time in the next step.
3. The closed loop runs from that preset (integer mode, N = 12, trim 16, ``vctrl`` set by
   ``.ic``) for 2.2 us. The first reference edge comes 1 ns after the first feedback edge, so the
   loop starts 1 ns (plus the receiver's delay) from lock. The reference is a 0 to VDD pulse with
   100 ps edges behind 50 ohm, and CK and CK90 each drive 100 fF.

The figures are taken over the last ten reference cycles:

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``lock_err_ps``
     - largest absolute difference between the feedback and reference edges at the detector inputs
   * - ``freq_err_ppm``
     - CK frequency, from a straight line through its rising edges, against 1.2 GHz
   * - ``power_analog_mw``
     - average power from the IP's supply
   * - ``power_mw``
     - the analog power plus the logic's power from the stock flow at activity lock10, as
       ``make flow`` keeps it in ``flow/logic_power.txt``
   * - ``init_err_ps``
     - phase error at the first reference edge, for the record

A run fails when ngspice fails, when the preset is lost at the start (``vctrl`` more than 10 mV
from its preset), or when one of the last ten reference edges has no feedback edge. At ff the
operating point of the whole loop sometimes fails to converge with both tank nodes kicked, so the
bench then repeats steps 2 and 3 with only ``outp`` kicked.

Stages
------

The loop was first closed with a behavioural oscillator and dividers around the transistor
detector, pump, filter, bias and receiver, and the blocks were then swapped for transistors one at
a time. Each stage is a mode of the same bench (``--behavioural``, ``--stage vco``, ``--stage
div2``, and the whole loop). These runs were made at tt on the schematic, outside CI, with the
cells as they stood at the time of each run.

.. list-table::
   :header-rows: 1

   * - Stage
     - Run length
     - Phase error, last ten cycles
     - Frequency error
     - CPU time, one thread
   * - oscillator and dividers behavioural (2.4 GHz, 40 MHz/V)
     - 2 us
     - 5.6 ps
     - 0.8 ppm
     - 6.9 min
   * - oscillator on transistors, dividers behavioural
     - 1.6 us
     - 40.1 ps, a static offset
     - 33.8 ppm (the behavioural divider's edges, see below)
     - 24.1 min
   * - oscillator, divide-by-two and buffers on transistors, MMD behavioural
     - 1.6 us
     - 34.7 ps, a static offset
     - 4.5 ppm
     - 54.7 min
   * - whole loop, first offset fix
     - 1.5 us
     - 51.3 ps, settling to about 55 ps with the feedback early
     - 22.6 ppm
     - 48.2 min
   * - whole loop, final detector (sign-off run)
     - 2.2 us
     - 1.87 ps
     - 2.81 ppm
     - 40.5 min

Both middle stages settled but held a static phase offset of 35 to 40 ps with the feedback late.
The pump pulse bench traced it to the pump's short-pulse charge. The first fix in the detector
overcorrected, and the final one was sized in the loop (see the design failure note on the static
phase offset). The runs of 1.5 us also left the frequency 20 to 35 ppm off on the filter zero's
slow tail, so the bench now runs 2.2 us (see the note on the loop run length). In the oscillator stage the CK edges
come from an XSPICE divider, whose output events fall on simulator time points, so the frequency
figure there reflects event timing and not the oscillator.

Results at every corner
-----------------------

These figures come from the first landing's bench ``loop`` (whole loop on transistors, schematic
with estimated wire loads, 2.2 us), before the bias, VCO, pump and divider changes of the second.
The tt and ss rows were printed by ``signoff run signoff/pll.toml`` on a clean clone. In that run the ff operating point failed, and the ff row comes from the same bench run
outside the sign-off tool after the bench gained its last operating-point retry.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - ``vctrl`` preset, final
     - Phase error
     - Frequency error
     - Power
     - CPU time
   * - tt
     - 7
     - 0.911 V, 0.959 V
     - 1.87 ps
     - 2.81 ppm
     - 19.31 mW
     - 40.5 min
   * - ss
     - 2
     - 0.715 V, 0.756 V
     - 8.46 ps
     - 8.67 ppm
     - 17.75 mW
     - 38.7 min
   * - ff
     - 12
     - 0.591 V, 0.650 V
     - 9.68 ps
     - 1.20 ppm
     - 21.46 mW
     - 43.4 min

The preset misses the final ``vctrl`` by 40 to 50 mV, because the tuning run has neither the
divider's load on fbclk nor the pump's dump current, and the loop pulls that in during the first
microsecond.

CPU time
--------

The whole transistor loop at tt takes 40.5 minutes of CPU on one ngspice thread (tuning, start
and 2.2 us of loop), 38.7 minutes at ss and 43.4 minutes at ff. That is more than the 25 minutes a corner that the
plan aims at, and more than the 30 minutes past which the specification lets a behavioural
settling run and ten transistor cycles stand in its place. The whole loop is still run at every
corner, because the sign-off tool runs the corners in parallel and CI stays within its time. The
run holds about 860 transistors and needs 8.3 ps steps for 2.2 us. The pump (211 devices), the
detector (140) and the idle calibration counter (103) cost as much as the oscillator and dividers.
