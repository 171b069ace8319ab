Design review
=============

The plan was reviewed before design work by reading the requirements and the plan and working
concrete cases through it. Each finding below has its failing case, its severity, the fix that the
plan carries, and the test or run that covers it. "Not built yet" means that the part that the test
needs does not exist yet, and the finding is on the pending list (``signoff/pending``).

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
       and the capacitance on ``vctrl`` from an AC run (0.49 pF at tt, taken into C2). The ratio
       is 0.98 to 1.02 at tt but reaches 1.07 at ss and 1.06 at ff, so the linearity budget is
       still open (pending: ``vco_linearity``).
   * - DR-02
     - In fractional mode the modulator moves each feedback edge by up to 833 ps, so a 0.5 ns late
       window never sees 64 clean cycles and lock never asserts.
     - high
     - The late window is 1.25 ns and counts may differ by one while ``frac_en`` is set.
     - PFD window: PFD bench (``bench/pfd.sp``), where a 1 ns offset reads not late and 2 ns reads
       late with ``win`` high at tt, ss and ff. Lock detector: not built yet.
   * - DR-03
     - Modulator quantization leaves 15 to 18 ps rms on CK, so a per-cycle 20 ps test can never pass
       in fractional mode.
     - high
     - Fractional lock is judged on the phase error averaged over 64 reference cycles.
     - Not built yet (model and noise budget).
   * - DR-04
     - A four-step binary search can end a whole band step from the target and set ``cal_err``.
     - high
     - Every trial count is kept and the nearer of the two bracketing codes is chosen.
     - Not built yet (band search and logic bench).
   * - DR-05
     - With the reference stopped, lock stays high and a Kvco window can end on a garbage count.
     - high
     - ``ref_lost`` from a watchdog in the feedback domain clears the lock pin and aborts the
       sequencer.
     - Not built yet (logic bench).
   * - DR-06
     - A reset synchronizer in the gated count domain swallows 32 counts.
     - high
     - The count domain has no synchronizer and is cleared from the reference while ``en`` is low.
     - Counter clear and gating: calibration counter bench (``bench/calcnt.sp``), which counts
       every clock edge of three windows exactly at tt, ss and ff with the clear released 20 ns
       before ``en``. Logic: not built yet.
   * - DR-07
     - The bandwidth budget missed count quantization, the RC corner shift and the varactor share
       of C2, and reached 27.5%.
     - high
     - Each Kvco point is counted over 1024 reference cycles across the predicted lock point.
     - Not built yet (Kvco calibration and model bandwidth rows).
   * - DR-08
     - At ss the phase margin fell to 52.5 degrees.
     - medium
     - The pole is placed five times above crossover and the zero six times below (Icp 330 uA,
       Rz 23 kOhm, C1 20 pF, C2 0.7 pF).
     - Filter values: ``cells/lpf.spice``. Phase margin rows: not built yet (model).
   * - DR-09
     - A 0.5% fraction step near a band edge drives ``vctrl`` out of range.
     - medium
     - A FRAC or NINT write predicts the new lock point and moves to the neighbouring band.
     - Not built yet (logic and model relock runs).
   * - DR-10
     - Fractional ripple sends ``vctrl`` to 1.5 V at ss, where the up source collapses.
     - medium
     - The pump keeps its matching over 0.3 to 1.4 V.
     - Pump bench (``bench/cp.sp``): up/down mismatch of 0.21% at tt, 0.33% at ss and 0.17% at ff
       over 0.3 to 1.4 V at trim 16. The comparison run is not built yet.

Second review
-------------

A second reading of the plan found four more cases. The rule for each part that is not built yet
is given here, and the case stands on the pending list until the part and its test exist.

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
       stays low in lock, at tt, ss and ff.
   * - R2-2
     - A FRAC write from N = 12.0 to 12.3 needs +60 MHz, about three band steps, but the logic moves
       only to the neighbouring band, so ``vctrl`` would need 1.8 V and the loop never locks.
     - high
     - When the predicted lock point lies outside 0.5 to 1.2 V in the neighbouring band too, the
       logic starts a full calibration. The logic bench steps 12.0 to 12.3 and 12.3 to 11.7.
     - Not built yet (logic).
   * - R2-3
     - After calibration at -40 C with the lock point at 0.5 V, heating to 125 C leaves 0.1 V of
       control range, about 4 MHz, which oscillator drift alone can exceed.
     - high
     - The drift of a frozen band over -40 to 125 C and over ``vbias_var`` is budgeted, and the
       accepted lock window is narrowed or the band overlap raised to hold it. A VCO bench case
       holds band and ``vbias_var`` from -40 to 125 C.
     - VCO drift bench (``bench/vco_drift.sp``, tt process, band 8, 0.5 V): the oscillator falls
       by 12.2 MHz from -40 to 125 C with the bias held, about 0.27 V of control. The case holds,
       and the window or overlap change is still open (pending: ``vco_drift_budget``).
   * - R2-4
     - NINT and FRAC are two writes, so a step from 12.0 to 11.94 passes through N = 12.94 or 11.0
       and each write starts its own band decision.
     - medium
     - NINT is held in a shadow register and applied with FRAC on the FRAC write, as one word to
       the modulator and the band prediction.
     - Not built yet (register block).
