sneck-phase datasheet
=====================

sneck-phase is a 2.4 GHz fractional-N LC PLL on SKY130 (sky130A, 1.8 V) for a DDR4-2400 PHY. From
a 100 MHz reference it makes CK at 1.2 GHz and its 90-degree partner CK90 as CMOS rails, each into
a 100 fF clock-tree input. An NMOS cross-coupled LC VCO on nfet_01v8_lvt with AC-coupled MOS
varactors, a temperature compensation varactor pair and a 4-bit switched MIM bank runs at 2.4 GHz. A CML master-slave divide-by-two gives I
and Q, and a three-cell TSPC multi-modulus divider (N = 8 to 15) closes the loop at the reference
rate. The calibration logic searches the band, measures Kvco and trims the pump current at start,
detects lock and loss of lock, and runs a MASH 1-1 modulator for fractional settings.

Block diagram
-------------

::

   ref_in ─▶ refbuf ─▶ pfd ─up/dn─▶ cp ─▶ lpf ─vctrl─▶ vco + coil ─▶ div2_cml ─I─▶ cml2cmos ─▶ ck
                        ▲   late      ▲ trim, force    ▲ band[3:0]     │       ─Q─▶ cml2cmos ─▶ ck90
                        │ fb          │ tap            │               ├─I─▶ cml2cmos ─▶ fbclk
                        │             │                │               └─Q─▶ cml2cmos (dummy)
                        └──── mmd (3 × div23_tspc) ◀──────── fbclk ─────▶ calcnt ─▶ calq[3:0]
                                ▲ p[2:0]                                   
                     pll_ctrl (registers, sequencer, band search, Kvco and trim,
                               lock detector, reference watchdog, mash11)
               bias (constant-gm currents, ladder taps vtap0 to vtap4, vbias_var) feeds every block

The analog blocks sit in ``pll_top`` (``cells/pll_top.spice``), and the logic in ``pll_ctrl``
(``rtl/pll_ctrl.sv``). The divide-by-two and its CK and CK90 buffers form the drawn block ``divq``.
Every other block is a schematic on the PDK's devices, and the coil is a pi model (2 nH, Q of 10).

Pins
----

The IP's top is ``sneck_phase`` (``cells/sneck_phase.spice``), which joins ``pll_top`` and the gate
netlist of ``pll_ctrl`` that the stock flow routes. Its pins are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Block
     - Description
   * - ``ref_in``
     - input
     - pll_top
     - 100 MHz reference, from a 50 Ω source with 100 ps edges
   * - ``ck``, ``ck90``
     - output
     - pll_top
     - 1.2 GHz clock and its 90-degree partner, CMOS rails into 100 fF each
   * - ``rst_n``
     - input
     - pll_ctrl
     - asynchronous reset, active low, released synchronously inside
   * - ``reg_addr[3:0]``, ``reg_wdata[15:0]``, ``reg_we``
     - input
     - pll_ctrl
     - register write bus, sampled on the rising edge of ``refclk``
   * - ``reg_rdata[15:0]``
     - output
     - pll_ctrl
     - register read data, combinational from ``reg_addr``
   * - ``lock``
     - output
     - pll_ctrl
     - asserted after 64 clean reference cycles and equal counts over 256
   * - ``cal_err``
     - output
     - pll_ctrl
     - asserted when calibration cannot reach the target
   * - ``refclk``
     - output
     - pll_top
     - buffered reference, which also clocks the register bus
   * - ``vctrl``, ``fbclk``
     - output
     - pll_top
     - control voltage and the divided clock, for test only
   * - ``vdd``, ``vss``
     - supply
     - both
     - 1.8 V ±5%

``pll_ctrl`` drives ``band[3:0]``, ``trim[4:0]``, ``force``, ``tap[2:0]``, ``p[2:0]``, ``win``,
``bias_en``, ``cal_en`` and ``cal_clr`` of ``pll_top``, and reads its ``fb``, ``late`` and
``calq[3:0]``. Buses are written as one SPICE pin a bit (``reg_addr0`` to ``reg_addr3``).

Register map
------------

Every register is 16 bits wide. Bits not listed read as 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Reset value
   * - 0
     - CTRL
     - enable [0], start [1] (self-clearing, reads 0), frac_en [2], band_ovr_en [3], trim_ovr_en
       [4], auto_recal [5]
     - 0x0001
   * - 1
     - NINT
     - n_int [3:0], 8 to 15
     - 12
   * - 2
     - FRAC
     - frac [15:0], fraction = frac/65536
     - 0
   * - 3
     - BAND
     - band_ovr [3:0] written, calibrated band read (the search's band while it runs), never the override
     - 0 written, 8 read
   * - 4
     - TRIM
     - trim_ovr [4:0] written, calibrated trim read, never the override
     - 0 written, 16 read
   * - 5
     - STATUS
     - lock [0], cal_err [1], ref_lost [2] (write 1 to clear), sequencer state [7:4] (read only)
     - 0
   * - 6
     - KVCO
     - count difference of the last Kvco measurement (read only)
     - 0

The sequencer states are 0 off, 1 start-up, 2 band search, 3 Kvco, 4 trim, 5 acquire, 6 locked,
7 error and 8 waiting for the reference.

The register bus runs on ``refclk``, so you need the reference running to write. Wait four
reference cycles after ``rst_n`` rises before the first write. NINT, FRAC and CTRL written within 32
reference cycles of each other are committed as one word 32 reference cycles after the last of
them.

Modes
-----

Integer mode
   Write NINT and clear frac_en. DDR4-2400 runs at N = 12 with the modulator off.

Fractional mode
   Write FRAC and NINT and set frac_en. The MASH 1-1 modulator moves N by -1 to +2 each feedback
   cycle, and the lock detector widens its late window to between 1 and 2 ns and allows counts to
   differ by one: bench ``pfd`` finds a feedback edge 1 ns late not flagged and one 2 ns late
   flagged with ``win`` high, at tt, ss and ff. The window is an RC of the poly resistor and MIM
   in the detector, so its length follows their corner; no bench here measures where in that span
   it lies. To margin the data rate by 2.5% either way, N runs from 11.7 to 12.3.

Band and trim override
   Set band_ovr_en or trim_ovr_en in CTRL and write BAND or TRIM. The override reaches the pins at
   once, and calibration still runs and reports its own choice.

   You can write TRIM in lock. A change of the trim bits with force low switches pump legs in or
   out, and the pump then bypasses its bias-line filters for 0.7 to 1.3 µs, as it does after force
   falls, so that the new legs' gates charge from the bias diode and the servo. The up and down
   currents come back within 1% of each other in 0.29 to 0.42 µs and differ by at most 0.57% at
   1 µs. Averaged over the first microsecond they differ by at most 0.96%, which with pulses of
   about 280 ps is an extra static phase offset of about 2.7 ps for that microsecond. In the
   loop model the lock pin stays asserted through a write from trim 6 to 22 and its release, and
   the phase error stays within the 20 ps lock criterion. The model's pump takes the new current
   at once, so its figures show the loop's response to the new bandwidth and not the pump's own
   settling, which bench ``cp_trim`` gives.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt, ss, ff
        - Run
        - From
      * - up/down mismatch 1 µs after a trim step from 6 to 22 or 22 to 6, worse step
        - 0.57, 0.31, 0.50%
        - bench ``cp_trim`` on a799e84
        - schematic
      * - mean up/down mismatch over the first microsecond, worse step
        - 0.59, 0.96, 0.32%
        - bench ``cp_trim`` on a799e84
        - schematic
      * - time until the mismatch stays within 1%
        - 0.35, 0.42, 0.29 µs
        - bench ``cp_trim`` on a799e84
        - schematic
      * - largest phase error over 2 µs in lock before the write
        - 11.5, 7.9, 12.6 ps
        - bench ``logic``, case ``trim_write_lock`` on cf6b90a
        - model with the real RTL
      * - largest phase error over 20 µs after the write from the calibrated trim (6) to 22
        - 10.1, 7.4, 11.0 ps
        - bench ``logic``, case ``trim_write_lock`` on cf6b90a
        - model with the real RTL
      * - largest phase error over 20 µs after the override is released
        - 12.0, 8.1, 13.4 ps
        - bench ``logic``, case ``trim_write_lock`` on cf6b90a
        - model with the real RTL

Automatic recalibration
   With auto_recal set, a loss of lock that lasts 20 µs starts a new calibration. After a
   calibration error nothing recalibrates until you write start.

Frequency change without recalibration
   A write to NINT or FRAC predicts the new lock point from the kept counts. A point outside the
   selection window (0.56 to 1.15 V) moves to the neighbouring band, and one that the neighbour
   can't hold either starts a full calibration. A 0.5% fraction step relocks in the loop alone.

Calibration sequence
--------------------

After ``rst_n`` rises with enable set (its reset value), the sequencer runs the steps below. The
times are those of the model's cold start at N = 12 at tt in the CI run of 00a17c5 (bench
``model``, model with the real RTL), measured from sequencer start.

.. list-table::
   :header-rows: 1

   * - Step
     - Action
     - Time
   * - start-up
     - bias and VCO amplitude settle with ``vctrl`` forced to vtap2 (0.85 V)
     - 0 to 2.0 µs
   * - band search
     - binary search over 4 bits, 128 reference cycles of CK counted for each code
     - 2.0 to 7.5 µs
   * - Kvco
     - CK counted over 1024 reference cycles at the two taps 0.45 V apart that straddle the
       predicted lock point, 1 µs of settling before each
     - 7.5 to 30.1 µs
   * - trim
     - pump current code from N·ΔV/Δcount
     - 30.1 µs
   * - acquire
     - force released, loop locks to 10 ppm and 20 ps
     - 32.7 µs
   * - lock pin
     - 64 clean cycles and equal counts over 256
     - 35.4 µs

.. image:: cold_start_tt.png

The transistor settling run of bench ``loop`` starts from the preset band, trim and ``vctrl`` with
a 1 ns phase error, settles, and then takes a 0.5% fraction step.

.. image:: settling_tt.png

Electrical characteristics
--------------------------

The corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, high resistance and capacitance) and ff
(1.89 V, -40 C, low resistance and capacitance). Figures are from the CI run of ec67e42 (``.ci/run``
on a clean clone) unless the run column names another. "Schematic" is transistors with estimated
wire loads, "extracted" is the drawn ``divq`` from its layout, and "model" is the loop model
fitted to that corner's block benches. The VCO rows take each band's span over vctrl 0.4 to 1.3 V,
the range that bench ``vco`` sweeps, and the overlap of two adjacent bands is the span they share
over the wider of the two spans. Over the selection window alone (0.56 to 1.15 V) the spans are
narrower, and that overlap is not the row.

.. list-table::
   :header-rows: 1
   :widths: 24 14 22 20 20

   * - Parameter
     - Limit
     - tt, ss, ff
     - Run
     - Source
   * - VCO lowest frequency, over vctrl 0.4 to 1.3 V
     - ≤ 2.34 GHz
     - 2.189, 2.082, 2.308 GHz
     - bench ``vco``
     - schematic
   * - VCO highest frequency, over vctrl 0.4 to 1.3 V
     - ≥ 2.46 GHz
     - 2.609, 2.484, 2.739 GHz
     - bench ``vco``
     - schematic
   * - adjacent band overlap, over vctrl 0.4 to 1.3 V
     - ≥ 25%
     - 49.8, 40.0, 54.4%
     - bench ``vco``
     - schematic
   * - loop bandwidth (open-loop unity-gain crossover) over bands after trim
     - 1.6 to 2.4 MHz
     - 1.826 to 1.989, 1.743 to 2.049, 1.828 to 1.933 MHz
     - bench ``model``
     - model
   * - closed-loop -3 dB bandwidth over bands after trim
     - none
     - 2.895 to 3.209, 2.727 to 3.326, 2.921 to 3.118 MHz
     - bench ``model``
     - model
   * - closed-loop peaking, worst band
     - none
     - 1.25, 0.99, 1.62 dB
     - bench ``model``
     - model
   * - phase margin
     - ≥ 55 deg
     - 62.7, 63.7, 60.6 deg
     - bench ``model``
     - model
   * - lock time from sequencer start
     - ≤ 50 µs
     - 33.6, 34.3, 33.5 µs
     - bench ``model``
     - model with the real RTL
   * - relock after a 0.5% fraction step
     - ≤ 10 µs
     - 5.62, 5.74, 5.66 µs
     - bench ``model``
     - model with the real RTL
   * - integer-mode random jitter, 10 kHz to 50 MHz
     - ≤ 2 ps rms
     - 0.44, 0.52, 0.37 ps
     - bench ``model``
     - model, estimate
   * - jitter terms: VCO tank, varactor bias, pump, filter resistor
     - none
     - 0.17, 0.17, 0.37, 0.07 ps at tt; 0.22, 0.14, 0.44, 0.08 ps at ss; 0.13, 0.14, 0.31, 0.06 ps at ff
     - bench ``model``
     - model, estimate
   * - fractional-mode jitter with MASH 1-1 quantization
     - 8 ps (stretch)
     - 14.0, 14.0, 14.7 ps
     - bench ``model``
     - model, estimate
   * - reference spur at the VCO output
     - ≤ -40 dBc at ss
     - -95.4, -82.6, -97.7 dBc
     - bench ``spur``
     - schematic, estimate
   * - CK to CK90 phase error, 16 mismatch samples
     - ≤ 3 deg
     - 1.70, 1.94, 1.45 deg
     - bench ``divq``
     - extracted
   * - CK and CK90 duty cycle, 16 mismatch samples
     - 48 to 52%
     - 49.75 to 50.52, 49.60 to 50.50, 49.56 to 50.18%
     - bench ``divq``
     - extracted
   * - divider drive margin, the VCO's swing over the least swing at which ``divq`` divides, worst band
     - ≥ 6 dB (project)
     - 11.87, 7.88, 14.40 dB, worst at band 15 and 0.40 V
     - bench ``vco``
     - schematic VCO, extracted ``divq``
   * - phase error in lock
     - ≤ 20 ps
     - 5.48, 6.84, 4.13 ps (static offset -5.24, -6.35, -3.97 ps)
     - bench ``loop``, settling run
     - schematic detector, pump, filter, bias and receiver, fitted VCO and dividers
   * - CK frequency error in lock
     - ≤ 10 ppm
     - 1.30, 3.73, 0.75 ppm
     - bench ``loop``, settling run
     - as above
   * - model against transistors, peak phase error after a 0.5% fraction step
     - ≤ 20%
     - 2.8, 5.4, 4.4%
     - bench ``loop``, comparison run
     - model against the settling run
   * - model against transistors, settling time after the step
     - ≤ 20%
     - 2.3, 0.0, 2.3%
     - bench ``loop``, comparison run
     - model against the settling run
   * - supply power in lock at tt
     - ≤ 50 mW
     - 32.37 mW (22.21 mW analog, 10.15 mW logic)
     - bench ``loop``, ten cycles of the whole IP
     - schematic with extracted ``divq``, and the logic from the stock flow

Power by block
--------------

The supply power of each instance of ``pll_top`` over the last ten reference cycles of the
ten-cycle run at tt in the CI run of f736c07, split by ``bench/power_blocks.py`` (schematic with
extracted ``divq``). The CI run of 00a17c5 gives the same analog total of 22.22 mW. The VCO core's
current enters through the coil's centre tap. The logic's figure
comes from the stock flow's power report at its named activity.

.. list-table::
   :header-rows: 1

   * - Block
     - Power (mW)
   * - VCO core (through the coil)
     - 6.32
   * - ``divq`` (divide-by-two, CK and CK90 buffers)
     - 9.85
   * - fbclk buffer
     - 1.63
   * - dummy buffer on Q
     - 1.43
   * - bias
     - 1.33
   * - charge pump
     - 0.99
   * - MMD
     - 0.49
   * - detector
     - 0.16
   * - reference receiver
     - 0.01
   * - counter (disabled in lock)
     - 0.00
   * - analog total
     - 22.22
   * - logic
     - 10.15

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area (µm²)
     - Source
   * - ``divq``
     - 7752 (149.9 µm by 51.7 µm)
     - drawn layout (``make layout``)
   * - ``pll_ctrl``
     - 66 951 (6431 cells)
     - the stock flow's placed cells, without tap and fill cells
   * - bias
     - 40 200
     - estimate, with the 10 pF MIM of the varactor mirror's gate filter
   * - charge pump
     - 19 700
     - estimate
   * - filter
     - 20 500
     - estimate
   * - VCO without coil
     - 11 000
     - estimate
   * - fbclk and dummy buffers
     - 2 000
     - estimate
   * - detector, receiver, MMD, counter
     - 1 000
     - estimate
   * - coil
     - 40 000
     - estimate for a 2 nH differential spiral about 200 µm square

The estimates come from ``doc/area.py``, which takes twice the summed device area (MOS width by
length plus 0.6 µm, MIM and resistor bodies) of each undrawn block.

.. image:: divq_layout.png

Noise estimates
---------------

ngspice has no periodic steady-state or periodic noise analysis, so random jitter and phase noise
are estimates. ``model/budget.py`` takes the VCO's impulse sensitivity from simulated charge kicks
and the tank's device noise from ``.noise`` at the operating point (Hajimiri and Lee), the pump's
output noise from ``.noise`` with its on-time per reference cycle, and the filter resistor's
thermal noise, and shapes each through the loop at the nominal lock point after trim. The
varactor bias string biases both varactors of a group alike, so its noise cancels in the tank's
differential noise and moves the frequency instead, as ``vctrl`` does. Its term is the ``.noise``
at ``vbias_var`` times the VCO's sensitivity to that node, read from a run that pushes 2 µA more
and less into the string. That run moves the temperature compensation pair's bias with the
string, but the pair's own bias node noise is not in the estimate; a hand estimate puts it at
about 25 nV/√Hz and 0.05 ps above the loop bandwidth (``doc/failures/vco-temperature-offset.rst``).
Every noise sweep is integrated over all its simulated points, 5 a
decade from 1 kHz to 1 GHz. The pump dominates inside the loop bandwidth. The reference's own noise is not included, because the
specification gives none. The reference spur is estimated from the ripple of ``vctrl`` at the
reference rate and its harmonics with the corner's Kvco, not from a spectrum of the output.

.. image:: phase_noise_tt.png

.. image:: tuning_tt.png

Open items
----------

These items are not met yet, and each stands on the pending list (``signoff/pending``) with its
figures and reason.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - State
   * - cold start at N = 11.7 at the slow-cold crossing
     - the lowest band reaches 2.34 GHz only below the bottom ladder tap, so calibration reports
       ``cal_err``. N = 12 and 12.3 lock there, and every sign-off corner locks at 11.7. A wider
       bank step fixed it but broke the varactor's operating point at ff, and was reverted.
   * - DDR4-2133 band
     - the lowest band reaches 2.189, 2.082 and 2.308 GHz at tt, ss and ff against the 2.08 GHz
       that the DDR4-2133 band needs with its margin, and no cold start at N = 10.4 to 10.933 is
       run. Both rows wait for the wider bank.
   * - plan budgets
     - Kvco spans 28.7 to 66.4 MHz/V against 40 MHz/V ±25% (bench ``vco``, schematic),
       the pump's unit current moves 6.3% over temperature against 3% (bench ``bias_temp``), the VCO
       and pump bias currents move +22.5 and -19.1% at the crossings against 15% (bench ``bias``,
       schematic), and bench ``loop`` takes 20.4 to 22.7 minutes of CPU a corner against 13 (CI run
       of ec67e42). Each has its attempts recorded in ``doc/failures``.
       The specification's rows that these budgets feed hold at the sign-off corners.
   * - stretch goals
     - fractional-mode jitter 14.0 to 14.7 ps against the 8 ps stretch goal. Integer-mode jitter
       meets its 1.5 ps stretch goal (0.52 ps at ss). Stretch goals gate nothing.

The plots are made by ``doc/plots.py`` (``make plots``) from the bench outputs of the CI run of
ec67e42, and the layout picture by ``layout/plot.py`` from the built GDS.
