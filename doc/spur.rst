Reference spur
==============

The spur bench (``bench/spur.py``, bench ``spur``) estimates the reference spur from the ripple that
the detector and pump leave on ``vctrl`` in lock. It runs the transistor receiver, detector, pump,
filter and bias, with the varactors as the capacitor of the committed fit (``vctrl_cap``) and the
wire estimates of ``pll_top``:

* The reference is the loop's own, a 0 to VDD pulse with 100 ps edges behind 50 ohm into ``refbuf``.
* The feedback edge reaches the detector through a copy of the MMD's output buffer (the same two
  lvt inverters as ``mmd``), so the detector sees a real CMOS edge.
* Trim 16, tap 2 and force low, as in the loop. ``vctrl`` starts at the lock point of the committed
  fit (``model/params/CORNER.txt``), at the band that the loop's fit set picks.

The bench finds the lock itself, in two runs, so the edges sit where the pump leaves no net charge,
as in a loop in lock.

1. Search, with ``vctrl`` held at the lock point by a voltage source and the feedback edge driven
   from a 50 ps source. After 24 cycles to settle, the edge sits for 8 cycles at each of three
   offsets 100 ps apart, and the charge that the source takes over each of the last 6 cycles of a
   group is averaged. The zero of the charge lies on the line through the middle point and its
   neighbour towards zero. If it lies more than 100 ps from the middle point, a new round is centred
   on it, up to three rounds; a search that does not end in three rounds fails the bench. Each
   round also measures the driver's lag behind the receiver.
2. Closed loop: the settling run's deck of bench ``loop`` (``bench/settle.py``), with the fitted
   oscillator of the lock band at N = 12, its feedback edge through the buffer copy, started at the
   offset of the search. The loop then sets the lock offset and the ripple itself, with the real
   ripple on the pump's output. The run covers 96 reference cycles to settle and 64 that are
   analysed.

The closed run counts as settled when the mean phase error of the analysed cycles lies within
100 ps (1% of a period) of the 64 cycles before, and the spur within 0.5 dB of theirs. A loop that
slips or rings moves further. The bench prints the phase error's move as ``lock_move_ps``, the
lock offset as ``offset_ps`` and the mean of ``vctrl`` as ``vctrl_v``.

Both runs use ngspice's KLU solver, trapezoidal integration, ``trtol=1`` and one thread.

Estimate
--------

A linear trend is fitted to ``vctrl`` over the 64 analysed cycles and removed, and its slope is
printed as ``drift_mv_per_us``. The amplitude A\ :sub:`k` of harmonic k = 1 to 5 of 100 MHz is taken
over those whole cycles, and each is turned into a narrowband FM sideband at the VCO output
(2.4 GHz) with the corner's Kvco from the committed fit at the lock band and voltage:

.. math::

   \beta_k = \frac{K_{VCO} A_k}{k f_{ref}}, \qquad \mathrm{spur}_k = 20 \log_{10}(\beta_k / 2)

The largest of the five is ``ref_spur_dbc``. At CK (1.2 GHz) the spur is 6 dB lower. The figure is an
estimate from the control-voltage ripple, not a phase-noise analysis.

The bench prints the net charge that the drift over the analysed cycles still shows
(``net_charge_fc``, from the drift and the committed filter) and the spur that it would give alone
as a pulse train on the pole capacitor (``net_charge_spur_dbc``). It also prints
``spur_change_db``, the change from the 64 cycles before.

A run fails when ngspice fails, when an edge is missing, when the search finds no zero, when the
net charge does not rise with the feedback lag, when the closed loop has not settled, or when the
committed fit lacks a value that the bench needs.

Results
-------

These figures come from ``signoff sim signoff/pll.toml spur --corner CORNER`` on the schematic
(transistor receiver, detector, pump, filter and bias with estimated wire loads), on commit 1658851
with this bench, before the pump's header and the VCO's bank step changed. The CI runs give the
figures of later commits in the README.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``ref_spur_dbc`` (harmonic)
     - -83.53 dBc (1)
     - -79.25 dBc (1)
     - -88.03 dBc (1)
   * - ``ripple_uv``
     - 234.6 uV
     - 378.9 uV
     - 131.7 uV
   * - ``kvco_mhz_per_v``
     - 56.76
     - 57.57
     - 60.21
   * - ``offset_ps`` (closed loop)
     - -9.01
     - -25.36
     - -5.34
   * - zero of the search
     - -8.16 ps
     - -24.02 ps
     - -3.39 ps
   * - ``charge_slope_ua``
     - 352.3
     - 306.5
     - 404.5
   * - ``lock_move_ps``
     - +0.03
     - +0.23
     - +0.03
   * - ``net_charge_fc``
     - 0.034
     - 0.052
     - -0.011
   * - ``spur_change_db``
     - -0.02
     - -0.10
     - -0.05
   * - ``cpu_min``
     - 2.90
     - 2.71
     - 2.77

The ss figure meets the limit of -40 dBc by 39 dB, and the budget of -60 dBc that the architecture
sets at ss. The lock offsets differ from the ``lock_err_ps`` of bench ``loop`` (-4.3, -13.3 and
-4.6 ps in the CI run of fbce949) because the spur bench's feedback edge passes through the buffer
copy and the loop's does not.

The bench before this one held the feedback edge at bench ``loop``'s lock offset with no loop
around it. Its fixed edges left up to 3.3 fC a cycle of net charge, which set most of its figures
(-75.4, -69.0 and -88.1 dBc), and it could not print a figure for a pump whose lock offset lies far
from the loop's.

Planted fault
-------------

``tests/faults/cp_replica_inputs_swapped.patch`` swaps the inputs of the pump's replica servo, so its
feedback turns positive and it holds the source gate line (``vbp``) at ground. Each up pulse then
carries far more charge than the down pulse, and the loop in lock needs a long down pulse every
cycle to balance it. The run below is ``signoff sim signoff/pll.toml spur --corner ss`` on a
patched copy of commit 1658851 with this bench (schematic).

=========================================  ==========================================
Step                                       Result
=========================================  ==========================================
search, round 1 (around 0 ps)              +360 fC a cycle, zero estimated at -1929 ps
search, round 2 (around -1929 ps)          -157 fC a cycle, zero estimated at -1372 ps
search, round 3 (around -1372 ps)          -0.016 fC a cycle, zero at -1371.9 ps
closed loop                                locked at -1709 ps, moved +23.9 ps between windows
ripple at harmonic 1                       85.9 mV
``ref_spur_dbc``                           -32.14 dBc, the row fails (at most -40)
=========================================  ==========================================

The run took 2.4 minutes of CPU for the search and 2.9 for the closed loop.

In the CI run of 7d6e17a, on the VCO with its temperature compensation pair, the faults check ran the
same patch at ss and read -41.17 dBc: two search rounds put the zero at -835 ps, the closed loop
locked at -909.7 ps, and the ripple at the reference rate was 32.6 mV with a Kvco of 53.7 MHz/V
at the lock point. That is inside the -40 dBc row, so the fault is not caught by ref_spur there.
The case stays in and stands on the pending list.
