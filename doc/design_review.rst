Design review
=============

The plan was reviewed before design work by reading the requirements and the plan and working
concrete cases through it. Each finding below has its failing case, its severity, the fix that the
plan carries, and the test or run that covers it. "Not built yet" means that the part that the test
needs does not exist yet, and the row names the later work that builds it. A row of the
specification that waits for such a part is on the pending list (``signoff/pending``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-01
     - With the tank at VDD a DC-coupled varactor sits on its flat plateau over the whole control
       range, so local Kvco swings from 0.1 to 1.6 of the secant.
     - high
     - Varactors are AC-coupled through MIM, their tank side is biased from ``vbias_var`` through
       res_high_po, and ``vctrl`` drives their other terminal. Their capacitance on ``vctrl`` is
       counted in C2.
     - VCO bench ``vco`` at tt, ss and ff: Kvco at 0.4, 0.85 and 1.3 V, the local-to-secant ratio,
       and the capacitance on ``vctrl`` from an AC run (0.49 pF at tt, taken into C2). With hvt
       varactor groups 0.25 V apart the ratio against the calibration's tap secant is 0.981 to
       1.023 at tt, 0.961 to 1.047 at ss and 0.975 to 1.027 at ff
       (``doc/failures/vco-varactor-corner-shift.rst``).
   * - DR-02
     - In fractional mode the modulator moves each feedback edge by up to 833 ps, so a 0.5 ns late
       window never sees 64 clean cycles and lock never asserts.
     - high
     - While ``frac_en`` is set the late window widens to between 1 and 2 ns at tt, ss and ff, an
       RC of the poly resistor and MIM that follows their corner, and counts may differ by one.
     - PFD window: PFD bench (``bench/pfd.sp``), where a 1 ns offset reads not late and 2 ns reads
       late with ``win`` high at tt, ss and ff. Logic bench (``make logic``): fractional lock at
       11.7, 11.94, 12.06 and 12.3 held 200 us with ``auto_recal`` asserts once and never drops at
       the tt, ss and ff fits, and a 2 ns phase step in integer mode drops lock.
   * - DR-03
     - Modulator quantization leaves 15 to 18 ps rms on CK, so a per-cycle 20 ps test can never pass
       in fractional mode.
     - high
     - Fractional lock is judged on the phase error averaged over 64 reference cycles.
     - The model judges fractional lock on the 64-cycle average and its change over 256 cycles,
       and prints the raw figures beside them (``model/sim.py``). The budget gives 14.2 to 15.1 ps
       of quantization jitter over corners (bench ``model``, stretch row ``jitter_frac_stretch``).
   * - DR-04
     - A four-step binary search can end a whole band step from the target and set ``cal_err``.
     - high
     - Every trial count is kept and the nearer of the two bracketing codes is chosen.
     - Band search unit testbench (``make rtl``, 401 targets from N = 11 to 13). Logic bench:
       a sweep in 1 MHz steps across two band edges at each corner's fit, and N = 8 and 15 set
       ``cal_err`` with no recalibration. A choice inside the two windows' count resolution
       (1.56 MHz of CK) is a listed miss of the strict check.
   * - DR-05
     - With the reference stopped, lock stays high and a Kvco window can end on a garbage count.
     - high
     - ``ref_lost`` from a watchdog in the feedback domain clears the lock pin and aborts the
       sequencer.
     - Logic bench: the reference stopped for 5 us in lock and during a Kvco window, at the tt,
       ss and ff fits.
   * - DR-06
     - A reset synchronizer in the gated count domain swallows 32 counts.
     - high
     - The count domain has no synchronizer and is cleared from the reference while ``en`` is low.
     - Counter clear and gating: calibration counter bench (``bench/calcnt.sp``), which counts
       every clock edge of three windows exactly at tt, ss and ff with the clear released 20 ns
       before ``en``. Logic bench: every count window of every case, the first after reset
       included, matches the CK edges counted from the model's phase (505 to 557 windows a
       corner), and N = 11.8 locks without ``cal_err``.
   * - DR-07
     - The bandwidth budget missed count quantization, the RC corner shift and the varactor share
       of C2, and reached 27.5%.
     - high
     - Each Kvco point is counted over 1024 reference cycles across the predicted lock point.
     - Kvco unit testbench (differences of 28 +-2 in both orders) and the bandwidth rows of bench
       ``model``, which take the trim from the counts and the local Kvco at both ends of every
       band's window.
   * - DR-08
     - At ss the phase margin fell to 52.5 degrees.
     - medium
     - The pole is placed five times above crossover and the zero six times below (Icp 330 uA,
       Rz 23 kOhm, C1 20 pF, C2 0.7 pF).
     - Filter values: ``cells/lpf.spice``. Phase margin row of bench ``model``: at least 62.7,
       63.4 and 60.6 degrees at tt, ss and ff.
   * - DR-09
     - A 0.5% fraction step near a band edge drives ``vctrl`` out of range.
     - medium
     - A FRAC or NINT write predicts the new lock point and moves to the neighbouring band.
     - Logic bench: steps from both edges of a band's window at each corner's fit move one band
       and keep the trim.
   * - DR-10
     - Fractional ripple sends ``vctrl`` to 1.5 V at ss, where the up source collapses.
     - medium
     - The pump keeps its matching over 0.3 to 1.4 V.
     - Pump bench (``bench/cp.sp``): up/down mismatch of 0.21% at tt, 0.33% at ss and 0.17% at ff
       over 0.3 to 1.4 V at trim 16 (0.41% at ss after the sink cascodes). The model takes the
       pump's measured current against ``vctrl`` from 0.05 V to 50 mV below the supply, and the
       comparison run of bench ``loop`` steps the fraction by 0.5% (rows ``agree_peak`` and
       ``agree_settle``).

Second review
-------------

A second reading of the plan found four more cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix or rule
     - Covered by
   * - R2-1
     - With the band overridden four codes fast, the loop rails ``vctrl`` at 0 V and CK stays about
       2% fast. Feedback then leads, and ``dn`` is reset within 0.3 ns of the reference edge, so a
       sample 0.5 ns after the reference edge reads low almost every cycle and lock never falls.
     - high
     - The PFD also samples ``up`` or ``dn`` the same window after each feedback edge, and a high
       at either sample sets ``late``.
     - PFD bench (``bench/pfd.sp``): ``late`` is set with feedback 1 ns early and 1 ns late and
       stays low in lock, at tt, ss and ff. Logic bench: with the band overridden four codes fast,
       lock falls at the tt, ss and ff fits.
   * - R2-2
     - A FRAC write from N = 12.0 to 12.3 needs +60 MHz, about three band steps, but the logic moves
       only to the neighbouring band, so ``vctrl`` would need 1.8 V and the loop never locks.
     - high
     - When the predicted lock point lies outside the selection window (0.56 to 1.15 V) in the
       neighbouring band too, the logic starts a full calibration. The plan's 0.5 to 1.2 V on the
       prediction let the bend of the ss tuning curve leave ``vctrl`` at 1.216 V (logic bench, ss
       fit), so the prediction keeps the band search's window and the real point 0.5 to 1.2 V. The logic bench steps 12.0 to 12.3 and 12.3 to 11.7.
     - Logic bench: 12.0 to 12.3 and 12.3 to 11.7 start a full calibration and lock at the new
       ratio at the tt, ss and ff fits.
   * - R2-3
     - After calibration at -40 C with the lock point at 0.5 V, heating to 125 C leaves 0.1 V of
       control range, about 4 MHz, which oscillator drift alone can exceed.
     - high
     - The drift of a frozen band over -40 to 125 C and over ``vbias_var`` is budgeted, and the
       accepted lock window is narrowed or the band overlap raised to hold it. A VCO bench case
       holds band and ``vbias_var`` from -40 to 125 C.
     - The first VCO drift bench (tt process, band 8, 0.5 V) showed the oscillator falling by
       12.2 MHz from -40 to 125 C with the bias held, about 0.27 V of control. The fix is FL-2 in
       the third table, whose drift bench holds the movement under 0.12 V.
   * - R2-4
     - NINT and FRAC are two writes, so a step from 12.0 to 11.94 passes through N = 12.94 or 11.0
       and each write starts its own band decision.
     - medium
     - NINT is held in a shadow register, and the effective N is committed as one word to the
       modulator and the band prediction once the bus has been quiet for 32 reference cycles (see
       FL-8).
     - Register unit testbench (``make rtl``) and logic bench: 12.0 to 11.94 in both write orders,
       from fractional and from integer mode, at the tt, ss and ff fits.

Review of the first loop
------------------------

The first closed loop on transistors was read again with its measured figures, and ten more cases
were found. Each row names the bench that covers the fix, with its figures (schematic, estimated
wire loads, unless a row says the model).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FL-1
     - At ff with ``p1`` high from power-up the MMD gives no output, and it has no reset.
     - high
     - The last 2/3 cell fell into a divide-by-one loop: with the clock pfet at vdd and the data
       pfets beside the first node, a falling ``a_bar`` shared the stack node's charge into the
       floating first node while ``fo1`` was high. Every first stage now has its clock pfet next
       to the first node (``doc/failures/mmd-ff-start.rst``).
     - Bench ``mmd`` (``make sim BENCH=mmd``): every N from 8 to 15 from the operating point, every
       dynamic node high, every node low and two alternating patterns, ``mmd_start_failures = 0``
       of 40 at tt, ss and ff (28 of 40 at ff before the fix). The bench costs 12 to 14 minutes
       of CPU a corner, so it runs outside CI.
   * - FL-2
     - A frozen band drifts 0.27 V of control over -40 to 125 C, more than the range left beside
       the selection window.
     - high
     - ``vbias_var`` is a current of its own into a resistor string in the VCO, whose tapped foot
       holds the group bias flat over temperature. A compensation varactor pair, between the
       foot's PNP emitter and its tap, takes out the tank's own drift, so that neither the lock
       point nor its Kvco moves (``doc/failures/vco-temperature-offset.rst``).
     - Drift bench (``make drift``, bias cell live, the divq schematic on the tank, band 8,
       calibrated at each extreme with the lock point at 0.56 and 1.15 V, recorded in
       ``doc/runs/drift.rst``): the worst movement is 0.073 V at tt, 0.054 V at ss and 0.046 V
       at ff against the 0.12 V budget, on 46c36b9. The bench costs about 4 minutes of CPU a
       corner, so it runs outside CI.
   * - FL-3
     - The force path settles in 4.3 us at tt and 5.7 us at ss against the 2 us start-up step, and
       bypassing Rz alone is not enough.
     - high
     - A unity-gain follower, a copy of the dump buffer, drives ``vctrl`` from the selected tap, and
       a switch across Rz closes while ``force`` is high.
     - Bench ``force`` (in CI, row ``force_settle``): settled within 2 mV in 0.20, 0.28 and 0.13 us
       and 0.48, 0.32 and 1.03 mV off 1 us after each force rise and 0.45 V tap step, at tt, ss and
       ff.
   * - FL-4
     - The whole transistor loop costs 40.5 minutes of CPU a corner, so CI can't finish on two
       cores.
     - high
     - CI runs the two runs of the specification (bench ``loop``), and ``make loop-full`` runs the
       whole transistor loop and writes ``doc/runs/loop-full.rst``.
     - Bench ``loop`` in CI; ``doc/runs/loop-full.rst`` at tt, ss and ff.
   * - FL-5
     - Three tuning points 0.45 V apart can't resolve the local Kvco, which reached 1.072 of the
       secant at ss.
     - medium
     - The model fits the tuning from seven points 0.15 V apart and judges the bandwidth rows on
       the local Kvco and pump current at both ends of every band's selection window.
     - Bench ``model`` rows ``bw_low``, ``bw_high`` and ``phase_margin``: 1.82 to 2.00 MHz at tt, 1.71 to 2.10 MHz at ss and 1.83 to 1.93 MHz at ff, margin at
       least 60.6 degrees (model on the block set of each corner). The tuning fit uses nine
       points, 0.075 V apart at the window ends, because seven points 0.15 V apart read the slope
       at 1.15 V 4.5% low (``doc/failures/blocks-tuning-window-ends.rst``). The local Kvco is
       within 0.961 to 1.047 of the tap secant at every corner (bench ``vco``).
   * - FL-6
     - With the slope taken from the V_ref ladder, a part trimmed cold and run hot keeps 0.79 of
       its Icp·Rz.
     - high
     - V_ref, the taps and the pump's unit current come from a temperature-flat reference core,
       and ``vbias_var`` has a branch of its own.
     - Bias bench (``bench/bias_temp.sp``): the taps move 0.36% at tt and 0.41 to 0.49% at ss over
       -40 to 125 C; ``ibias_cp`` moves 6.3%, as the resistor does, so Icp·Rz holds.
       The model trimmed at -40 C and run at 125 C, and the reverse, at tt, ss and ff with the lock
       point at both ends of the selection window, keeps 1.672 to 2.075 MHz with at least 60.7
       degrees (``make model-temperatures`` on 05fc7eb, recorded in
       ``doc/runs/model-temperatures.rst``); it costs about 9 minutes of CPU a corner, so it runs
       outside CI.
   * - FL-7
     - The varactor groups were biased from a ladder between vdd and ground, so vdd reached the
       upper groups and only part of the slope reached any group.
     - high
     - Each group sits a fixed resistor drop above the string's foot, fed by the ``vbias_var``
       current, with no path from vdd.
     - Drift bench at 1.71 and 1.89 V (see FL-2): the supply alone moves the lock point by up to
       0.026 V (on 46c36b9).
   * - FL-8
     - Leaving fractional mode by writing NINT and clearing ``frac_en`` changes N without a
       prediction.
     - high
     - The effective N is committed as one word on a FRAC write, a CTRL write that changes
       ``frac_en``, a NINT write while ``frac_en`` is clear and a start command. A commit is taken
       once the bus has been quiet for 32 reference cycles, so words written together land as one
       in any order (``doc/failures/logic-commit-order.rst``).
     - Register unit testbench (``make rtl``): 85 cases, both orders of 12.0 to 11.94 and every
       order of leaving 11.7 and 12.3. Logic bench: every order of leaving 11.7 and 12.3 back to 12 and both orders of 12.0 to 11.94
       lock at the new ratio at tt, ss and ff.
   * - FL-9
     - The benches were not booked, and a 1.2 GHz fitted waveform set the settling run's time step.
     - high
     - The settling run's oscillator is a phase state that emits only the feedback edge, the
       fraction step runs in the same deck, and every bench is booked.
     - CPU by bench in ``doc/runs/ci-cpu.rst``.
   * - FL-10
     - Bench ``vco`` held the tail and ``vbias_var`` on ideal sources.
     - medium
     - Bench ``vco`` takes both from the bias cell, live.
     - Bench ``vco`` rows ``range_low``, ``range_high`` and ``band_overlap``: f_min 2.194, 2.087 and 2.312 GHz, f_max 2.616, 2.491 and 2.745 GHz, overlap 49.8,
       40.0 and 54.4% at tt, ss and ff with the bias cell live.

Review of the calibrated IP
---------------------------

The calibrated IP (commit d625a81) was read block by block with the bench outputs of its CI run at
tt, ss and ff. The loop gain and the noise budget were recomputed from the committed fits, and seven
register sequences beyond the logic bench's cases were run against ``pll_ctrl`` around the model.
The loop gain matched bench ``model`` to 0.03% and the register sequences passed. The rows below are
the faults that were found.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix or rule
     - Covered by
   * - IR-1
     - At tt (band 7, ``vctrl`` 0.937 V) the noise at ``vbias_var`` reaches the VCO at -37.9 MHz/V
       and gives 0.72 ps rms through the loop, against 0.16 ps for the whole VCO term. The tank
       noise deck cancels it, because a string node biases both varactors of a group alike, and
       with it the 1.951 ps of ss passes the 2 ps limit.
     - high
     - The noise at ``vbias_var`` comes mostly from the reference core and the sink chain, through
       the output mirror's gate, so that gate is filtered in ``cells/bias.spice`` (140 kOhm and
       10 pF beside the 19 pF gate, a pole near 40 kHz), with a bypass pair that holds it on the
       diode until a delay after start-up. The budget takes the term as the noise at
       ``vbias_var`` times the VCO's sensitivity to it, with a line of 0.4 ps in the plan's Budgets
       section.
     - Bench ``model`` measures, at its corner and the jitter's lock point, .noise at
       ``vbias_var`` of the bias cell and the string, and the VCO's sensitivity to it by a 2 uA
       injection run. ``model/budget.py`` adds the varactor bias term to the integer jitter, and
       bench ``model`` prints it as ``model.rj_varactor_bias_ps`` at tt, ss and ff. In the CI run
       of 9c047ee the term is 0.155, 0.127 and 0.131 ps (0.754, 0.586 and 0.633 ps before the
       filter, ``signoff sim`` on 0a39bb2), and ``jitter_int`` holds at 1.45, 1.91 and 1.09 ps. Bench
       ``bias`` keeps ``bias_start`` at 0.92, 0.88 and 0.82 us and ``vbias_var_settle`` at 1.12,
       0.72 and 0.97 us, and ``make drift`` reads 0.051, 0.065 and 0.066 V.
   * - IR-2
     - At ss the pump gives 1.937 of the 1.951 ps of integer jitter against the plan's 0.6 ps. Its
       output noise rises from about 87 to 128 pA/√Hz near the 3.2 MHz corner of the source legs'
       gate filter and is weighted by a 324 ps on-time.
     - high
     - The gate filter keeps its time constant with a smaller resistor and a larger capacitor, or
       the legs are degenerated, and the on-time is shortened (IR-4). With IR-1 the integer jitter
       is aimed at the 1.5 ps stretch row.
     - The noise was found in the bias lines, not the legs (``doc/failures/cp-bias-line-noise.rst``),
       so both gate lines are filtered near 100 kHz with a bypass from force until about 1 us after
       it, and the gate switches scale with their legs. Bench ``model`` measures the pump noise at
       trims 0, 16 and 31 and reads it at the lock trim. The pump term is 0.367, 0.439 and 0.313 ps and
       ``jitter_int`` 0.437, 0.514 and 0.368 ps at tt, ss and ff (bench ``model`` and bench ``loop`` in the CI run of feca38e), inside the 1.5 ps stretch row.
   * - IR-3
     - The block measurement (``bench/blocks.py``) thinned the pump's 5-a-decade noise sweep to 16
       points and lost its peak at 6.31 MHz. From the whole sweep the pump term is 1.442 ps at tt where
       the thinned one gave 1.357 ps, and 1.922 and 1.077 ps at ss and ff.
     - medium
     - Each noise sweep is integrated over all its simulated points.
     - ``model/budget.py`` integrates every noise sweep over all its simulated points, and bench
       ``model`` keeps the whole 5-a-decade sweeps. Unit test
       ``tests/test_budget.py::test_whole_sweep_keeps_narrow_peak``. The pump term reads 1.43,
       1.89 and 1.07 ps in the CI run of 9c047ee.
   * - IR-4
     - At ss and N = 12 bench ``spur``, whose feedback edge passes through a transistor copy of the
       MMD's output buffer, locks at -25.19 ps against the 20 ps lock row. The detector's fixed up
       extension, which stands in for the pump's short-pulse charge deficit, over-corrects there
       with a 346 ps up pulse.
     - high
     - The pump corrects its short-pulse charge deficit in itself (matched switch-drive edges,
       dummy switches or cascoded source legs), and the up extension is dropped. Both flops take
       one reset delay inside 150 to 300 ps at tt, ss, ff and the two crossings.
     - Cross-coupled pairs in the pump hold each switch gate pair complementary through an edge,
       so both legs hand over at once and give equal charge (``doc/failures/cp-short-pulse-charge.rst``).
       The up extension is gone, and both flops take one reset through a ``res_high_po`` and MIM
       delay. Bench ``pfd`` (schematic, 232c0d6) gives 157.4 to 285.5 ps over tt, ss, ff and both
       crossings, so ``pfd_reset_pulse`` is off the pending list. The RC does not narrow the spread
       (1.81 from ss to ff), and it places the pulse inside the window. Bench ``cp_pulse`` drives
       the detector through the receiver and the MMD's output stage and gives a zero-charge offset
       of -5.96, -9.11 and -4.43 ps at tt, ss and ff.
   * - IR-5
     - The settling run drives the detector's ``fb`` pin from an ideal 50 ps ramp and reads 12 ps
       away from bench ``spur`` at ss. The whole transistor loop on d625a81 was still moving by 0.08 ps
       a cycle after 2.2 us, and a fit to its last 90 cycles settles at -23.6 ps at ss.
     - high
     - The fitted divider drives the detector through a transistor copy of the MMD's output
       stage, as in bench ``spur``. The settling run and ``make loop-full`` run until the phase
       error has settled by a criterion in reference cycles, and loop-full is rerun on the release
       commit.
     - The settling run drives ``fb`` through the transistor copy of the MMD's output stage that
       bench ``spur`` uses. It runs until the means of two 64-cycle windows of phase error agree
       within 2 ps, and ``make loop-full`` now runs the whole IP until the same criterion holds (800
       cycles at most). The project row ``static_offset`` holds the mean error of the last 64
       cycles within 10 ps at every corner: -4.67, -5.90 and -3.51 ps at tt, ss and ff (bench ``model`` and bench ``loop`` in the CI run of feca38e). Before the pump
       and detector change, the same run read -24.52 ps at ss. The loop-full record on the release
       commit comes with the release.
   * - IR-6
     - Bench ``vco`` gives the start-up margin gm·Rp at code 8 and 0.85 V only (1.92 at ss). At ss
       code 15 swings 0.337 V against 0.429 V at code 8, which puts its margin near 1.5, and near
       1.2 at 125 C with the coil's metal at +0.35%/K.
     - medium
     - The margin is measured at each code and both ends of ``vctrl`` at tt, ss and ff and held at
       2 or more at the worst with Q = 10. The worst with the coil's temperature coefficient is
       printed beside it. A code that falls short gets more gm when hot or less bank switch loss.
     - Not built yet: the start-up margin row over the codes comes with the release.
   * - IR-7
     - At ss the bands that reach 2.34 GHz swing 0.235 to 0.257 V a side and code 15 only
       0.168 V, while bench ``divq`` drives 0.265 V and only at 2.4 GHz.
     - medium
     - The least swing at which ``div2_cml`` divides is found against input frequency over the
       VCO's range and held against the VCO's measured swing at each band, with at least 6 dB of
       margin at tt, ss and ff.
     - Bench ``vco`` drives the extracted ``divq`` at three frequencies across the corner's tuning
       range with a clock that falls 0.7% an input cycle, takes the least swing at which CK and
       CK90 still divide, and holds every band code's swing at 0.40, 0.85 and 1.30 V against it.
       Project row ``divider_drive`` (at least 6 dB) reads 11.87, 7.88 and 14.40 dB at tt, ss and
       ff, worst at band 15 and 0.40 V (CI run of ec67e42). ``make crossings`` runs the
       same bench at slow-cold and fast-hot with the extracted ``divq``.
   * - IR-8
     - The bandwidth rows read the open-loop unity-gain crossover (1.82 to 2.00 MHz at tt), while
       the closed-loop -3 dB bandwidth is 2.9 to 3.2 MHz with 0.9 to 1.6 dB of peaking. The
       documents did not say which of the two the rows mean.
     - low
     - The loop bandwidth is the open-loop unity-gain crossover, as the usual loop design tools
       define it, and the closed-loop -3 dB bandwidth and the peaking are given beside it. No
       limit changes.
     - ``model/budget.py`` prints the closed-loop -3 dB bandwidth and the peaking beside the
       open-loop crossover (2.65 to 3.31 MHz and at most 1.62 dB over the corners in the CI run of
       9c047ee). The README and the datasheet say that the bandwidth rows are the open-loop
       unity-gain crossover.
   * - IR-9
     - The datasheet's spur row gives -75.4, -69.0 and -88.1 dBc from a superseded bench against
       -83.5, -79.3 and -88.0 dBc in the README, and it says that BAND and TRIM read the band and
       trim in use, while the RTL reads back the calibrated ones. The DR-08 row above places the
       pole five times above crossover and the zero six times below, where the committed fits give
       3.7 to 4.8 and 4.0 to 8.0 times.
     - low
     - The documents take each figure from the release run, and the register text follows the
       RTL.
     - Not built yet: the documents from one run, the register text and the DR-08 ratios come
       with the release.
   * - IR-10
     - The extracted ``divq`` reads 3.04 degrees at ss (sample 6, with a mean of -2.98 degrees),
       a static skew from mismatch in latch pairs and buffer stages drawn with 0.15 um gates. The
       three recorded attempts changed wiring and widths but not gate area.
     - high
     - The device groups are ranked by their share of the error in runs with mismatch on one group
       at a time, and gate area is spent where the share is largest (doubling W·L at the same W/L
       cuts a group's share by √2). A differential stage ahead of the self-biased inverters is the
       alternative.
     - ``make divq-shares`` ranks the groups on the 16 samples at ss (doc/runs/divq-shares.rst).
       On the layout of 29d8ec7 the two latch clock pairs held 67% of the mean error's variance on
       7.2 um2 of gate, and the buffers' first two stages 26%. The clock pairs grew to 20 um, and
       the extracted ``divq`` now reads at most 1.70, 1.94 and 1.45 degrees at tt, ss and ff
       (bench ``divq``, 16 samples, CI run of ec67e42), so ``iq_phase`` is met.
   * - IR-11
     - The flow's power report gives the logic 10.15 mW, a third of the IP's power, with each net
       at 0.1 transitions a reference cycle. In integer lock the band search, the Kvco counters,
       the trim and the register block are idle, and the figure's error is unknown.
     - medium
     - The activity comes from a gate-level simulation of integer lock on the flow's netlist, and
       the blocks that are idle in lock are clock-gated.
     - Not built yet: the simulated activity and the clock gating come with the DDR4-2133 band.

Review of the changes
---------------------

The plan's changes for IR-1 to IR-11 and for the DDR4-2133 band were then worked through with small
decks of the landed cells at ss, ff and the crossings, and four more cases were found.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - IR-12
     - For ff's code 31 to reach 2.08 GHz, ss's code 31 lands near 1.85 GHz, where the start-up
       margin gm·Rp/2 with the bias cell live falls to 1.34 (1.06 with the coil at +0.35%/K). The
       band search visits such codes, code 24 in its second step at N = 10.4.
     - high
     - The tail current steps up with the bank's upper bits (about 1.5 times at the lowest codes),
       booked in the VCO's power line. The VCO starts with a margin of at least 2 at all 32 codes
       at tt, ss and ff, inside the required range or not.
     - Not built yet: the stepped tail and the margin row over 32 codes come with the DDR4-2133
       band.
   * - IR-13
     - At ss ``div2_cml`` with its four buffers needs 120 to 130 mV a side at 2.34 to 2.46 GHz
       against the VCO's 235 to 257 mV (5.1 to 5.8 dB), and near 1.85 GHz more than the 131 mV it
       gets. A divider that fails to divide toggles at 1.8 to 3 times fin/2, and the band search
       then counts a false frequency and can end in ``cal_err`` or a wrong band.
     - high
     - The divider gets more gain at the low end (a wider clock pair and more tail current) and the
       VCO the stepped tail of IR-12, for 6 dB of margin at each code at tt, ss and ff. The band
       search checks each count for plausibility.
     - The clock pairs were widened from 12 to 20 um and the clock coupling capacitors from 128 to
       288 fF, which took the least dividing swing at ss and 2.08 GHz from 100.2 to 67.7 mV on the
       extracted layout, and row ``divider_drive`` from 4.54 to 7.88 dB at ss
       (doc/failures/div2-drive-margin.rst). Not built yet: the stepped tail, the count check and
       the margin over 32 codes come with the DDR4-2133 band.
   * - IR-14
     - At ss the pump term is 1.937 ps, 73% of it between 1.5 and 8 MHz. A plain reset delay
       spreads 1.75 times over the corners and crossings, which holds ss at 262 ps or more with ff
       at the 150 ps floor, and the shorter on-time alone leaves 1.74 ps.
     - high
     - The reset delay tracks the bias, so that its spread fits 150 to 300 ps. The pump legs are
       degenerated with their servo and bias lines filtered below the loop bandwidth, or the pump
       runs twice the current into a filter of half the impedance (about 1 mW more). The pump line
       is 1.3 ps and the total 1.43 ps, under the 1.5 ps stretch row.
     - The reset delay is set by a ``res_high_po`` and MIM and fits 157.4 to 285.5 ps, although it
       spreads as much as gates do (IR-4). The bias lines are filtered rather than the current
       doubled, because the noise was in the lines and would have scaled with the current. The
       pump term is 0.367, 0.439 and 0.313 ps (IR-2), under its 1.3 ps line at every corner.
   * - IR-15
     - A bank bit that is off still adds 3.1 to 3.3 fF a unit. With a fifth bit and the fixed
       capacitor unchanged, the top of ss falls from 2.495 to 2.450 GHz once 20 fF of wiring is
       added.
     - medium
     - The fifth bit's off-state capacitance and wiring (about 60 fF) come off the fixed capacitor
       (1.59 to 1.53 pF), for about 1% of margin at each end. The 95 fF unit is kept, since a
       119 fF unit steps 0.74 V at ss and breaks the 0.56 to 1.15 V selection window.
     - Not built yet: the fifth bit and the smaller fixed capacitor come with the DDR4-2133 band,
       and ``range_low_2133`` stays on the pending list until then.

The same reading found no fault in the MASH swing at N = 10.4 to 10.933, the late window at ff, the
trim over a 32-band tank, the 50 us lock budget with a fifth search window, the varactor string's
pole at 0.45 to 0.55 MHz, or the register fields.

Review of the quiet pump and the quadrature divider
---------------------------------------------------

The design at a7ee158 was read cell by cell with a clean-clone CI run and two own decks, one for
the pump's noise at ss and one for the VCO's frequency on the drawn divider. Five more cases were
found.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-1
     - At ss and trim 6, a TRIM write to 22 in lock connects leg 4's gate to the filtered sink
       line with the bypass open. Every sink leg then loses about 31% for microseconds, a static
       offset of tens of picoseconds while the lock pin stays high.
     - high
     - Every change of the trim bits restarts the bypass, as a fall of force does.
     - Row ``trim_write_match`` (bench ``cp_trim``, schematic) holds the mismatch 1 us after the
       step at 2% or less. It read 20.5, 19.0 and 20.9% at tt, ss and ff on the old cell and
       0.57, 0.31 and 0.50% with the fix. The logic bench's case ``trim_write_lock`` writes TRIM
       in lock and checks the trim pins, the lock pin and the phase error
       (doc/failures/cp-trim-write.rst).
   * - R5-2
     - Bench ``model`` and bench ``vco`` loaded the VCO with the schematic div2_cml and capacitor
       estimates. Bench ``loop``'s whole-path point locked 0.12 to 0.14 V above the fitted curve
       at every corner, and range_high at ss had about 0.7% of margin on the real load.
     - high
     - Every tuning deck carries the drawn divq's input admittance, measured from the extracted
       netlist at the corner, and the divider delay deck holds the extracted divq itself. The
       fitted curve is held against the whole feedback path at the lock point within 10 mV.
     - Row ``fit_whole_path`` (bench ``loop``) read 5.25, 5.95 and -5.21 mV at tt, ss and ff in
       the CI run of 7d6e17a. Bench ``vco`` prints ``load_check_ppm``, its check point on the drawn
       divq against the admittance at the point's swing (8, 17 and -64 ppm in the same run). The load is measured at
       three swings, because at ff a load taken at 0.3 V left the whole path 12.8 mV from the fit
       (doc/failures/vco-fit-load.rst).
   * - R5-3
     - The CI detector data at ff gave 145 to 148 ps of reset pulse for up when the reference is
       the late edge, under the 150 ps floor, while bench ``pfd`` measured one edge order only.
     - low
     - Bench ``pfd`` measures both edge orders, and the resistor and MIM set a larger share of the
       delay.
     - Rows ``pfd_reset_min`` and ``pfd_reset_max`` (bench ``pfd``, schematic) read 163.2 to
       279.5 ps over tt, ss, ff and the crossings on 99ce39c (doc/failures/pfd-reset-order.rst).
   * - R5-4
     - A 1% change of the transient's largest step moved a VCO point at ss by 236 ppm, and a
       refit read 42.5% of fit shift from it.
     - medium
     - Every tuning transient runs at a fixed step, and one point runs again at half the step.
       Where the two differ by more than 50 ppm, every point is corrected in the step squared
       with the coefficient measured there.
     - Bench ``vco`` and the block set print ``step_repeat_ppm`` and ``step_correction_ppm``. At
       ss on 3235201 the half step moved the point by 853 ppm and the correction was 1135 ppm,
       and readings at 50 and 100 steps a cycle extrapolate to within 0.5 ppm of those at 100 and
       200 (doc/failures/vco-fit-load.rst). Row ``model_fit_shift`` compares the committed fit.
   * - R5-5
     - After the 0.5% fraction step bench ``loop`` read a final mean error of 7.3 ps on
       transistors against -14.0 ps in the model at ss. The model's detector table spanned
       ±50 ps while the modulator moves the phase over about ±0.8 ns.
     - low
     - The block set reads the detector to ±1 ns in one run, each wide phase right after one of
       the other sign as the modulator orders them, and the fit refuses a table short of one
       fbclk period either way. Bench ``loop`` prints both final means beside the agreement rows.
     - Bench ``loop`` prints ``step_final_mean_ps``, ``model_final_mean_ps`` and
       ``cmp_final_mean_ps``, which read 7.33, 2.39 and -4.95 ps at ss
       (doc/failures/model-fractional-mean.rst). Bench ``model`` prints the model's final mean of
       each fractional case. No row holds the difference, because the specification sets none.

The same reading found no fault in the pump's noise at ss, which an own deck put within 9% of the
fitted table from 10 kHz to 10 MHz (0.422 ps integrated against bench ``model``'s 0.439 ps), in the
MOS filter capacitors, which stay in inversion at every corner, or in the bypasses' timing.

Found after that review
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T-1
     - Trimmed cold, run hot: 1.14 to 1.50 MHz. The bias slope slid the C-V curve, so Kvco
       followed the tank's drift.
     - high
     - A Vbe-driven compensation varactor pair; flat group bias.
     - ``make model-temperatures``, ``make drift`` at tt, ss and ff.
