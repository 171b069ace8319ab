Reference spur
==============

The spur bench (``bench/spur.py``, bench ``spur``) estimates the reference spur from the ripple that
the detector and pump leave on ``vctrl`` in lock. It runs the transistor receiver, detector, pump,
filter and bias as the loop's settling run places them, with the varactors as the capacitor of the
committed fit (``vctrl_cap``) and the wire estimates of ``pll_top``. No oscillator or divider is
simulated, so both edges are fixed:

* The reference is the loop's own, a 0 to VDD pulse with 100 ps edges behind 50 ohm into ``refbuf``.
* The feedback edge comes from a 50 ps pulse through a copy of the MMD's output buffer (the same two
  lvt inverters as ``mmd``), so the detector sees a real CMOS edge.
* The feedback edge is placed at the settled phase error of bench ``loop`` at the same corner, as
  given in the table below. A trial run of four cycles measures the receiver and driver delays and
  the main run corrects for them, so the edges meet the detector within 0.5 ps of that offset.
* ``vctrl`` starts at the lock point of the committed fit (``model/params/CORNER.txt``) with trim 16,
  tap 2 and force low, as in the loop.

.. list-table::
   :header-rows: 1

   * - Corner
     - Feedback less reference edge
     - Band
     - Lock point
   * - tt
     - -4.254 ps
     - 7
     - 0.9366 V
   * - ss
     - -13.27 ps
     - 2
     - 0.6513 V
   * - ff
     - -4.569 ps
     - 12
     - 0.8110 V

The offsets are the ``lock_err_ps`` figures of the settling run in the CI run of commit fbce949.
Their sign comes from the settle log of a later ``signoff sim`` of bench ``loop`` with the same
figures, in which the feedback edge led at every corner. The band and lock point are
found from the committed fit in the way that the loop's fit set finds them, and they equal the
loop's ``band`` and ``vctrl_lock_v``. If the loop's lock offset moves, you must update
``LOCK_OFFSET`` in the bench.

The run covers 96 reference cycles to settle and 64 that are analysed, with ngspice's KLU solver,
trapezoidal integration, ``trtol=1`` and one thread. It takes 2.1 to 2.3 minutes of CPU a corner.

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

With fixed edges the pump leaves a small net charge each cycle, which the loop would cancel by moving
its edge. That charge lands as a pulse on the pole capacitor each cycle, so it adds a ripple that
falls as 1/k. The bench prints the net charge (``net_charge_fc``, from the drift and the committed
filter) and the spur that this pulse train would give alone (``net_charge_spur_dbc``), so you can see
how much of the figure comes from it. It also prints ``spur_change_db``, the change from the 64
cycles before, as a check that the ripple has settled.

A run fails when ngspice fails, when an edge is missing, when the edges miss the offset by more than
0.5 ps, when the analysed ``vctrl`` lies more than 50 mV from the lock point, or when the committed
fit lacks a value that the bench needs.

Results
-------

These figures come from ``signoff sim signoff/pll.toml spur --corner CORNER`` on the schematic
(transistor receiver, detector, pump, filter and bias with estimated wire loads), on the working tree
at commit 67bcfd6, before this bench was committed.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``ref_spur_dbc`` (harmonic)
     - -75.42 dBc (1)
     - -68.98 dBc (1)
     - -88.08 dBc (1)
   * - ``ripple_uv``
     - 597.2 uV
     - 1236 uV
     - 131.1 uV
   * - ``kvco_mhz_per_v``
     - 56.76
     - 57.57
     - 60.21
   * - ``drift_mv_per_us``
     - 8.312
     - 14.26
     - 0.2276
   * - ``net_charge_fc``
     - 1.748
     - 3.327
     - 0.0429
   * - ``net_charge_spur_dbc``
     - -75.05
     - -68.37
     - -107.7
   * - ``offset_ps``
     - -4.096
     - -13.26
     - -4.600
   * - ``vctrl_v`` (analysed mean)
     - 0.9512
     - 0.6795
     - 0.8114

The ss figure meets the limit of -40 dBc by 29 dB, and also meets the budget of -60 dBc that the
architecture sets at ss. At tt and ss the net charge sets most of the figure, so the figure is
pessimistic. In this bench the detector and pump give zero net charge at ss with the feedback edge
about 26 ps early, not 13 ps. The difference comes from what the bench has in place of the
settling run's (a driven feedback edge in place of a 50 ps ramp, and no oscillator), and it was not
traced further. A run at -26 ps outside sign-off (``bench/spur.py --offset-ps -26`` at ss,
schematic) left -0.09 fC a cycle and gave -79.15 dBc, with 383 uV at harmonic 1 and nearly the
same at harmonics 2 to 5.

For comparison, the same analysis of ``vctrl`` over the last 64 cycles before the fraction step of
bench ``loop``'s settling run (closed loop, fitted oscillator, the run whose lock figures are those
of the CI run of fbce949) gives -83.4, -79.4 and -88.0 dBc at tt, ss and ff. That analysis was
made by hand and is not part of either bench.

Planted fault
-------------

``tests/faults/cp_replica_inputs_swapped.patch`` swaps the inputs of the pump's replica servo, so its
feedback turns positive and it holds the source gate line (``vbp``) at ground. Each up pulse then
carries far more charge than the down pulse, and a loop in lock would need a long down pulse every
cycle to balance it. The runs below are at ss on the schematic.

.. list-table::
   :header-rows: 1

   * - Run
     - Feedback edge
     - Result
   * - ``signoff sim signoff/pll.toml spur --corner ss`` on a patched copy
     - -13.27 ps (the loop's)
     - the bench fails, because ``vctrl`` runs up to 1.511 V, and the row is not measured
   * - ``bench/spur.py --offset-ps -1900``, outside sign-off
     - -1900 ps
     - drift -12.3 mV/us (net charge -2.9 fC a cycle), ``vctrl`` 0.55 V, ripple 400 mV peak to peak,
       95 mV at harmonic 1, -31.3 dBc

The second run shows that the fault raises the spur above the limit even when the edges nearly
cancel the net charge, as a loop would. Its figures were read by hand from the run's record, because
the bench itself stops on the 0.10 V distance from the lock point that the start of that run leaves.

In sign-off this is not a catch. ``signoff run`` counts a fault as caught only when an item of its
row goes from pass to fail, and a bench that prints no figure is an error, not a fail (CI run of
00a17c5). The fault therefore stands on the pending list as a listed miss. The bench needs a short
search for the feedback offset of zero net charge, as a loop in lock finds it, before it can print
the spur of such a pump.
