Stock flow of the logic
=======================

The calibration logic (``rtl/``, top ``pll_ctrl``) is taken from SystemVerilog to a routed layout
by the kit's OpenROAD-flow-scripts on sky130hd. ``flow/config.mk`` holds the settings,
``flow/pll_ctrl.sdc`` the constraints, and ``flow/run.sh WORKDIR`` runs the flow into ``WORKDIR``
and then ``flow/power.tcl`` on the final layout. Bench ``flow`` (``bench/flow.py``) runs the script
and reads the flow's own reports and metrics.

Running the flow
----------------

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``make flow``
     - runs bench ``flow`` into ``build/flow/`` and copies the fresh power figure into
       ``flow/logic_power.txt``
   * - ``signoff sim signoff/pll.toml flow``
     - runs the same bench for sign-off, into ``build/signoff/pll.sim.flow/``
   * - ``flow/run.sh WORKDIR``
     - runs the flow and the power script alone

The script uses ``NUM_CORES`` from the environment, or every core that ``nproc`` reports. The bench
empties its run folder first, so every report it reads comes from the same run. It fails when a
report, a metric or a line it needs is missing, or when two reports of the same figure disagree.

Settings
--------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``SYNTH_HDL_FRONTEND``
     - ``slang``
     - reads the SystemVerilog directly
   * - ``SYNTH_ARGS``
     - ``-noabc``
     - leaves mapping to the flow's own abc pass, since synthesis alone maps adders as slow ripple
       chains
   * - ``CORNERS``
     - ``slow fast``: ``ss_100C_1v60`` and ``ff_n40C_1v95``
     - repairs and times both ends. The kit has no 125 C view, and these views bracket the
       specification's ss (1.71 V, 125 C) and ff (1.89 V, -40 C) corners by supply.
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 35%, 0.50
     -
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - repairs hold with margin at the fast corner
   * - ``GPL_TIMING_DRIVEN``, ``GPL_ROUTABILITY_DRIVEN``
     - 0, 0
     - saves CPU (see below)
   * - ``TNS_END_PERCENT``
     - 5
     - the repair after the clock tree and after global route works on the worst 5% of failing
       endpoints only, to save CPU
   * - ``OR_SEED``
     - 7
     - the flow's only seed
   * - ``TMPDIR``
     - ``/tmp``, set by ``run.sh``
     - abc hangs where it is long

Clocks and ports
----------------

Every delay is derated by 5% (``set_timing_derate -early 0.95 -late 1.05``).

.. list-table::
   :header-rows: 1

   * - Clock
     - Port
     - Period
     - Origin
   * - ``refclk``
     - ``refclk``
     - 10 ns
     - 100 MHz reference
   * - ``fb``
     - ``fb``
     - 5.8 ns
     - MMD output at N = 8 from the top of the VCO's range at ff (2.745 GHz, bench ``vco``,
       schematic), so CK at 1.3725 GHz divided by 8
   * - ``calcnt_msb``
     - ``calq[3]``
     - 11.6 ns
     - MSB of the 4-bit count of CK, 1.3725 GHz divided by 16. ``count_ext`` counts its falling edge.

The register bus (``reg_addr``, ``reg_wdata``, ``reg_we``, ``reg_rdata``), ``late``, ``calq`` and
the control outputs have 2 ns (20% of the period) of input or output delay on ``refclk``. ``p``
has an output delay of 2.8 ns on ``fb``, which leaves it 3 ns from the ``fb`` edge, because the MMD
cells read it in their control window. Every output drives 10 fF.

Crossings
---------

Each crossing of the plan's Logic section is a written exception between the registers that it
joins. A bounded crossing has a ``set_max_delay -ignore_clock_latency`` (OpenSTA's form of a
data-path-only limit) of one period of the capturing clock, and its hold check is cut, because
the two clocks have no fixed phase. No ``set_clock_groups`` is used, so a crossing that is not
listed here is still timed and shows up as a failing path.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Exception
     - Reason
   * - ``rst_n`` into the three reset synchronizers
     - false path
     - asynchronous assertion, release timed by each synchronizer
   * - ``word_sync`` request, ``refclk`` to ``fb``
     - 5.8 ns to the first synchronizer flop
     - toggle through two synchronizer flops
   * - ``word_sync`` word, ``refclk`` to ``fb``
     - 5.8 ns to ``target_word``
     - the word is held still until the acknowledge returns
   * - ``word_sync`` acknowledge, ``fb`` to ``refclk``
     - 10 ns to the first synchronizer flop
     - toggle through two synchronizer flops
   * - watchdog reference count, ``refclk`` to ``fb``
     - 5.8 ns from ``refclk`` to ``gray_sync``
     - Gray count into a synchronizer. Synthesis merges its top bit with the binary count, so the
       exception starts from the clock.
   * - ``ref_lost_q``, ``fb`` to ``refclk``
     - false path to ``ref_hold`` and to the ``lock`` and ``reg_rdata`` pins
     - asserts the hold asynchronously and clears ``lock``, and ``ref_hold`` times the release
   * - lock detector's ``fb`` count, ``fb`` to ``refclk``
     - 5.8 ns to ``gray_capture``
     - Gray count, sampled on the falling ``refclk`` edge
   * - extension and ``calq`` into ``window.count``, ``calcnt_msb`` to ``refclk``
     - 10 ns
     - read two ``refclk`` cycles after ``cal_en`` falls, while the count is stopped
   * - ``cal_clr`` into the extension's clear, ``refclk`` to ``calcnt_msb``
     - 10 ns
     - released one ``refclk`` cycle before ``cal_en`` rises, while the count is stopped

On the routed layout every path between two clocks (24 from ``refclk`` to ``fb``, 11 back, 12 into
the count domain and 13 out of it) ends under one of these limits.

Figures
-------

The figures below come from ``bench/flow.py`` with ``NUM_CORES=3`` on commit 00a17c5, whose RTL is
pipelined for setup (see the design failure note on the logic's setup slack). They come from the
extracted layout, since the flow's final timing and the power script read the SPEF that OpenRCX
extracted from the routed layout. The slack is the worst of the slow and fast corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - ``violations``
     - 0 (routing DRC 0, antenna 0, max slew, capacitance and fanout 0 at both corners)
     - ``5_route_drc.rpt``, ``5_2_route.json``, ``6_finish.rpt``
   * - ``setup_slack_ns``
     - +0.314 (slow: refclk +0.370, fb +0.314, calcnt_msb +8.50)
     - ``6_report.json``
   * - ``hold_slack_ns``
     - +0.162 (fast)
     - ``6_report.json``
   * - ``cells``
     - 6431 without fill and tap cells
     - ``6_report.json``
   * - ``area_um2``
     - 66 951
     - ``6_report.json``
   * - ``power_mw``
     - 10.15 at activity ``lock10``, 8.39 at activity ``lock0``
     - ``power.log``, typical Liberty ``tt_025C_1v80``, by ``flow/power.tcl`` on the same layout

The power script runs the clocks as they run in integer lock: ``refclk`` and ``fb`` at 100 MHz
(N = 12) and the counter's clock stopped. Activity ``lock10`` then sets every net to 0.1
transitions a ``refclk`` cycle, and gives the figure that bench ``loop`` adds to the analog power.
Activity ``lock0`` holds the data inputs still and is printed for comparison. A first version of the
script ran every clock at its fastest rate and propagated 0.1 transitions a cycle from the data
inputs through the adders, which gave 43.0 mW, a figure that the mostly static operands never
reach. ``power_shift_pct`` is the shift of the fresh ``lock10`` figure from
``flow/logic_power.txt``.

Open items
----------

The first run, before the RTL was pipelined, left -14.11 ns of setup slack on the band decision's
arithmetic and on the modulator's chained accumulators. The fix and its three attempts are in the
design failure note on the logic's setup slack.

One run of the first RTL took 8.7 to 9.2 minutes of wall time and 25 to 25.6 minutes of CPU on
4 cores. Routing takes most of it: pin access runs three times (in global route, in detailed route,
and again when detailed route reroutes after its antenna repair), and the detailed router starts
with about 2,000 violations that take several iterations to clear. Timing-driven placement cost
another 17 minutes of CPU on 8 cores in the first run and is off.

The flow names the clock tree of ``calq[3]`` after the port (``clkbuf_0_calq\[3\]_regs``), and the
SPEF reader does not find these nets, so the flow's final timing and the power script use no
extracted wires on that small tree.

Not run: DRC and LVS of the GDS in KLayout or Magic, gate-level simulation of the routed netlist,
and an equivalence check.
