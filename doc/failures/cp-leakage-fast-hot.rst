Pump leakage at fast_hot
========================

What failed
-----------

The plan books the idle pump's leakage under 10 nA at 125 C. Bench ``cp`` (schematic, idle pump
and the filter's bypass switch, out swept from 0.3 to 1.4 V) read ``leakage_max_na`` 53.1 at the
fast_hot crossing (ff, 1.71 V, 125 C, resistors and capacitors high). The crossing run
(``make crossings``, ``doc/runs/crossings.rst``) found it, and ``bench/sim.sh cp fast_hot`` repeats
it. The sign-off corners passed, with 0.44 nA at tt, 1.81 at ss and 0.048 at ff.

Cause
-----

While force is low the force follower's output pfet (``xfop``, lvt) hangs from the header
``xfhp``, a standard-Vt pfet of 16/0.15 um whose gate is at VDD. The short channel lowers its
threshold, and at ff and 125 C the header leaked 48.7 nA with only 0.13 V across it. The output
pfet's gate (``fx``) floats at 1.67 V while the tails are off, so with its source at 1.58 V the lvt
device was barely off and passed the same current into vctrl. The steering switches, the footer and
the filter switch each leaked under 2 nA. The table gives the operating point of the idle pump in
bench ``cp`` at fast_hot with out at 0.85 V, from a copy of the deck that prints the device
currents.

.. list-table::
   :header-rows: 1

   * - Figure
     - Header 16/0.15 um
     - Header 24/0.25 um
   * - header current
     - 48.65 nA
     - 0.062 nA
   * - output pfet current
     - 48.67 nA
     - 0.085 nA
   * - header drain (``fsp``)
     - 1.579 V
     - 1.343 V
   * - footer current
     - 1.09 nA
     - 1.09 nA
   * - net current at out
     - 47.4 nA sourced
     - 1.17 nA sunk

What was tried
--------------

Each attempt changed one device in ``cells/cp.spice``. Leakage is ``leakage_max_na`` of
``bench/sim.sh cp fast_hot``, and the follower's figures are from
``signoff sim signoff/pll.toml force --corner ss``, all on the schematic. The error at 1 us is the
figure of row ``force_settle`` (at most 2 mV). The release step is the change of vctrl in the
0.3 us after force falls, which bench ``force`` prints without a limit.

.. list-table::
   :header-rows: 1

   * - Change
     - Leakage at fast_hot
     - Error at 1 us, ss
     - Time constant, ss
     - Release step, ss
     - Result
   * - none
     - 53.14 nA
     - 0.315 mV
     - 0.0586 us
     - 2.55 mV
     - before
   * - output pfet standard-Vt, 12/0.5 um
     - 1.90 nA
     - 3.20 mV
     - 0.121 us
     - 1.11 mV
     - dropped, no window settles within 2 mV
   * - header 48/0.5 um
     - 1.87 nA
     - 0.318 mV
     - 0.0586 us
     - 7.41 mV
     - dropped, release step three times larger
   * - header 32/0.35 um
     - 1.87 nA
     - 0.334 mV
     - 0.0586 us
     - 4.54 mV
     - dropped, release step larger
   * - header 16/0.25 um
     - 1.83 nA
     - 0.435 mV
     - 0.0590 us
     - 2.45 mV
     - dropped, offset 0.12 mV larger
   * - header 20/0.25 um
     - 1.82 nA
     - 0.371 mV
     - 0.0588 us
     - 2.87 mV
     - dropped, offset 0.06 mV larger
   * - header 24/0.25 um
     - 1.82 nA
     - 0.327 mV
     - 0.0586 us
     - 3.28 mV
     - kept

The standard-Vt output pfet is weaker, so ``fx`` has to sit lower for the same current, and the
first stage's finite gain leaves that as an offset. Every window ended 2.4 to 3.2 mV below its
tap. A longer header stops the leak at every size tried, and the choice
among them is between the follower's offset and the release step. When force falls, ``fx`` stays
near 0.9 V, so ``fsp`` discharges through the output pfet into vctrl, and a larger header puts
more drain and channel charge on ``fsp``. The kept size has about the on-resistance of the old
header, so the row's figures stay where they were, and the release step grows by 0.7 to 1.3 mV
over tt, ss and ff.

Fix
---

The header ``xfhp`` is now 24/0.25 um (standard Vt), and no other device changed. It carries no
current in lock, so bench ``loop`` was not run. The remaining leakage at fast_hot is the footer
``xffn`` (nfet, 0.15 um) below the output nfet, about 1.1 to 1.8 nA over out, and the up switch
at 1.4 V (0.48 nA). These figures are from bench ``cp`` (``bench/sim.sh cp CORNER``, schematic)
before and after the fix.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``leakage_max_na``, before
     - ``leakage_max_na``, after
     - ``mismatch_max_pct``, before
     - ``mismatch_max_pct``, after
     - ``icp_span_mid_pct``, both
   * - tt
     - 0.4404
     - 0.01190
     - 0.2046
     - 0.2046
     - 0.1264
   * - ss
     - 1.806
     - 0.4046
     - 0.3713
     - 0.3702
     - 0.3340
   * - ff
     - 0.04810
     - 0.01127
     - 0.1518
     - 0.1518
     - 0.1279
   * - slow_cold
     - 0.007071
     - 0.007067
     - 0.2332
     - 0.2332
     - 0.07627
   * - fast_hot
     - 53.14
     - 1.816
     - 0.7615
     - 0.7951
     - 0.3058

Note that the bench's up and down pumps carry an idle follower too. Its 47 nA at fast_hot had
added to the up current and taken from the down current, so the mismatch there now reads 0.034
points higher, which is the pump's own figure. The trim currents at trim 0, 16 and 31 and
``icp_span_pct`` are unchanged at every corner.

The follower, the trim, the pulsed pump and the spur were run before and after the fix on the
schematic.

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - Before
     - After
   * - ``force``, ss
     - settle, error at 1 us, offset
     - 0.285 us, 0.315 mV, 0.338 mV
     - 0.285 us, 0.327 mV, 0.348 mV
   * - ``force``, ss
     - time constant, overshoot, release step
     - 0.0586 us, 41.8 mV, 2.55 mV
     - 0.0586 us, 42.0 mV, 3.28 mV
   * - ``force``, tt
     - error at 1 us, time constant, release step
     - 0.479 mV, 0.0436 us, 2.60 mV
     - 0.491 mV, 0.0437 us, 3.58 mV
   * - ``force``, ff
     - error at 1 us, time constant, release step
     - 1.033 mV, 0.0295 us, 3.43 mV
     - 1.046 mV, 0.0296 us, 4.74 mV
   * - ``trim``, ss
     - bandwidth, phase margin
     - 1.722 to 2.046 MHz, 63.7 deg
     - 1.722 to 2.046 MHz, 63.7 deg
   * - ``cp_pulse``, tt
     - charge in lock, 1 ns late, 1 ns early
     - -15.60, 314.46, -345.51 fC
     - -15.60, 314.46, -345.51 fC
   * - ``spur``, ss
     - spur, net charge
     - -68.98 dBc, 3.327 fC
     - -68.97 dBc, 3.312 fC

The force runs use ``signoff sim signoff/pll.toml force --corner X``, the trim and spur runs the
same command with their bench, and the pulsed pump ``bench/sim.sh cp_pulse tt``. The crossing run
and bench ``loop`` were not run after the fix, and the committed model fits (``model/params/``)
still hold the old ``cp_leak`` of each corner.
