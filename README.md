# sneck-phase

sneck-phase is a 2.4 GHz fractional-N LC PLL on SKY130 (sky130A, 1.8 V) that clocks a DDR4-2400 PHY.
From a 100 MHz reference it makes CK at 1.2 GHz and its 90-degree partner CK90, both as CMOS rails
into a 100 fF clock-tree input. An NMOS cross-coupled LC VCO with AC-coupled MOS varactors and a
4-bit switched MIM bank runs at 2.4 GHz, a CML master-slave divide-by-two gives I and Q, and a
three-cell TSPC multi-modulus divider (N = 8 to 15) closes the loop at the reference rate. A MASH 1-1
modulator in SystemVerilog moves N for the fractional settings. Every analog block is a hand-written
SPICE subcircuit on the PDK's own devices, and the coil is the only element that is not a kit device.

```
ref_in ─▶ refbuf ─▶ pfd ─up/dn─▶ cp ─▶ lpf ─vctrl─▶ vco + coil ─▶ div2_cml ─I─▶ cml2cmos ─▶ ck
(50 Ω, 100 ps)       ▲   late      ▲ trim, force    ▲ band[3:0]     │       ─Q─▶ cml2cmos ─▶ ck90
                     │ fb          │                │               ├─I─▶ cml2cmos ─▶ fbclk
                     │             │                │               └─Q─▶ cml2cmos (dummy)
                     └──── mmd (3 × div23_tspc) ◀──────── fbclk ─────▶ calcnt
                             ▲ p[2:0] from mash11 (rtl/)
            bias (constant-gm, V_ref ladder vtap0..vtap4, vbias_var) feeds every block
```

The analog top, `cells/pll_top.spice`, brings out the control pins that the logic drives (band,
trim, force, tap, p, win, the bias enable and the counter's enable and clear) and the detector's
`late` flag. The logic, `rtl/pll_ctrl.sv`, stands beside it: a register block, reset synchronizers,
the start-up sequencer, the counter-based band search, the Kvco measurement and pump trim, lock and
loss-of-lock detection, the reference watchdog and the MASH 1-1 modulator. The loop model,
`model/pll_model.sv`, runs that RTL around real-number blocks fitted to each corner's block
benches. The divide-by-two and its CK and CK90 buffers form the drawn block `divq`, whose layout
is built by a Magic script, and `pll_ctrl` goes through the PDK's stock OpenROAD flow by
`flow/run.sh`. The IP's top, `cells/sneck_phase.spice`, joins `pll_top` and the logic's gate
netlist, which `flow/gate_spice.py` writes from the flow's final netlist and checks against the top
pin for pin. The datasheet is `doc/datasheet.rst`.

## Calibration

After `rst_n` rises with `enable` set, the sequencer holds `vctrl` at vtap2 (0.85 V) through the
pump's force follower for 2 us, searches the band over four 128-cycle counts of CK, measures Kvco
over two 1024-cycle counts at the taps that straddle the predicted lock point, sets the pump trim
from the count difference, and releases the loop. The loop model locks from sequencer start in
33.5 to 34.3 us in integer and fractional mode (bench `model`, CI run of ec67e42).

| addr | register | bits | reset |
|---|---|---|---|
| 0 | CTRL | enable [0], start [1] (self-clearing), frac_en [2], band_ovr_en [3], trim_ovr_en [4], auto_recal [5] | 0x0001 |
| 1 | NINT | n_int [3:0] | 12 |
| 2 | FRAC | frac [15:0], fraction = frac/65536 | 0 |
| 3 | BAND | band_ovr [3:0] written, calibrated band read | 0 / 8 |
| 4 | TRIM | trim_ovr [4:0] written, calibrated trim read | 0 / 16 |
| 5 | STATUS | lock [0], cal_err [1], ref_lost [2] (write 1 to clear), state [7:4] | 0 |
| 6 | KVCO | last Kvco count difference | 0 |

The register bus is synchronous to the buffered reference, so it needs the reference to run. Wait
four reference cycles after `rst_n` rises before the first write. NINT, FRAC and CTRL written within
32 reference cycles of each other are committed as one word, 32 reference cycles after the last of
them, and every commit predicts the new lock point on a straight line through the last Kvco
measurement. A point outside the selection window (0.56 to 1.15 V) moves to the neighbouring band,
and one that the neighbour can't hold either starts a full calibration. The margin to 0.5 and 1.2 V
covers the bend of the tuning curve that the straight line misses.

## Results

The table holds every row of the specification as locked in `signoff/pll.limits.toml`, and the
project's own rows below it. Each figure names the run that made it and whether it comes from the
schematic (transistors with estimated wire loads), the extracted layout of `divq` or the model.
"Pending" rows stand on the pending list (`signoff/pending`) with the reason. Only `divq` is drawn,
so every other block is simulated from its schematic, and a bench that holds `divq` simulates its
extracted netlist. The figures of the benches in `signoff/pll.toml` and `signoff/divq.toml` are from
the CI run of commit 7d6e17a (`.ci/run` on a clean clone), unless the run column names another.
That run failed only its faults check, on the planted case that now stands on the pending list.

| row | limit | figure (tt, ss, ff) | run | from | status |
|---|---|---|---|---|---|
| range_low | ≤ 2.34 GHz | 2.194, 2.096, 2.299 GHz | bench `vco`, bias live, over vctrl 0.4 to 1.3 V | schematic | met |
| range_high | ≥ 2.46 GHz | 2.612, 2.508, 2.712 GHz | bench `vco`, bias live, over vctrl 0.4 to 1.3 V | schematic | met |
| band_overlap | ≥ 25% | 49.7, 40.6, 54.5% | bench `vco`, bias live, the span two adjacent bands share over vctrl 0.4 to 1.3 V, over the wider span | schematic | met |
| bw_low | ≥ 1.6 MHz | 1.834, 1.734, 1.824 MHz | bench `model` | model on the corner's block set | met |
| bw_high | ≤ 2.4 MHz | 2.011, 2.050, 1.972 MHz | bench `model` | model | met |
| phase_margin | ≥ 55 deg | 62.6, 63.4, 60.6 deg | bench `model` | model | met |
| lock_time | ≤ 50 us | 33.97, 35.82, 33.80 us | bench `model`, cold starts at 11.7, 12 and 12.3 | model with the real RTL | met |
| relock_time | ≤ 10 us | 5.63, 5.72, 5.66 us | bench `model`, 0.5% step | model with the real RTL | met |
| jitter_int | ≤ 2 ps | 0.45, 0.52, 0.39 ps (pump 0.37, 0.43, 0.32; VCO tank 0.19, 0.23, 0.16; varactor bias 0.14, 0.14, 0.12; filter resistor 0.07, 0.08, 0.06 ps; the compensation pair's own bias noise is a hand estimate outside it, about 0.05 ps above the loop bandwidth) | bench `model` | model, estimated from simulated sensitivities and device noise | met |
| jitter_int_stretch | ≤ 1.5 ps (stretch) | 0.52 ps at ss | bench `model` | model, estimate | met |
| jitter_frac_stretch | ≤ 8 ps (stretch) | 14.1, 13.9, 15.2 ps | bench `model` | model, estimate | unmet, gates nothing |
| ref_spur | ≤ -40 dBc at ss | -92.4, -90.6, -91.2 dBc (tt and ff as project rows) | bench `spur` with its lock search and closed loop (doc/spur.rst) | schematic, estimate from the ripple on vctrl | met |
| iq_phase | ≤ 3 deg, 16 samples | 1.69, 1.93, 1.45 deg | bench `divq` | extracted `divq` | met |
| iq_phase | (same) | 1.59, 1.86, 1.49 deg (on ec67e42's cells) | bench `divq` by `signoff sim --schematic` | schematic | for comparison |
| duty_low, duty_high | 48 to 52%, 16 samples | 49.75 to 50.52, 49.60 to 50.50, 49.56 to 50.17% | bench `divq` | extracted `divq` | met |
| duty_low, duty_high | (same) | 50.00 to 50.53, 49.93 to 50.58, 49.99 to 50.43% (on ec67e42's cells) | bench `divq` by `signoff sim --schematic` | schematic | for comparison |
| lock_tt, lock_all | ≤ 20 ps | 5.34, 8.14, 3.48 ps (feedback through the MMD's output stage) | bench `loop`, settling run | transistor detector, pump, filter, bias and receiver around the fitted oscillator and dividers | met |
| lock_tt_freq, lock_all_freq | ≤ 10 ppm | 1.65, 1.41, 1.55 ppm | bench `loop`, settling run | as above | met |
| power | ≤ 50 mW at tt | 32.95 mW (22.80 mW of transistors plus 10.15 mW for the logic) | bench `loop`, ten cycles of the whole IP, and the stock flow's power report at activity lock10 | schematic, extracted `divq`, and the routed logic | met |
| agree_peak | ≤ 20% | 7.5, 11.4, 4.9% | bench `loop`, comparison run | model against the settling run | met |
| agree_settle | ≤ 20% | 1.9, 1.9, 1.9% | bench `loop`, comparison run | model against the settling run | met |
| logic_bench | 0 failures | 0 (42 cases at each corner's fit, listed miss edge_step_up at ss, whose start lies 0.3 MHz of CK from the midpoint of bands 2 and 3, under one search count) | bench `logic` | RTL around the model | met |
| logic_reset | 0 unknown outputs | 0 | `tb/reset_tb.sv` in bench `logic` | RTL | met |
| flow_violations | 0 | 0 | bench `flow` | logic, routed layout | met |
| flow_setup | ≥ 0 ns at slow and fast | +0.314 ns | bench `flow` | logic, routed layout with extracted wires | met |
| flow_hold | ≥ 0 ns at slow and fast | +0.162 ns | bench `flow` | logic, routed layout with extracted wires | met |

| project row | limit | figure (tt, ss, ff) | run | from |
|---|---|---|---|---|
| divider_drive | ≥ 6 dB | 12.96, 9.55, 15.12 dB, worst at band 15 and 0.40 V | bench `vco`, the VCO's swing over the least swing at which `divq` divides, every band code | schematic VCO, extracted `divq` |
| startup_margin | ≥ 2 at every code and at 0.40 and 1.30 V | 3.29, 2.15, 4.66, worst at band 15 and 0.40 V (3.29, 1.70, 5.78 with the coil at +0.35%/K, for information) | bench `vco`, gm·Rp/2 from an operating point and AC run on the drawn divq's load | schematic VCO, extracted `divq` |
| pfd_reset_min, pfd_reset_max | 150 to 300 ps, both edge orders | 163.2 ps at ff to 279.5 ps at ss | bench `pfd` | schematic |
| trim_write_match | ≤ 2% 1 us after a trim step with force low | 0.31 to 0.57%, worst at tt | bench `cp_trim`, trim 6 to 22 and 22 to 6 | schematic |
| fit_whole_path | within ±10 mV | 5.25, 5.95, -5.21 mV | bench `loop`, fitted curve against the whole feedback path at the lock voltage | schematic VCO and MMD, extracted `divq` |
| bias_start | ≤ 2 us | 0.83 to 0.92 us, worst at tt | bench `bias` | schematic |
| vbias_var_settle | ≤ 2 us | 0.86 to 1.17 us, worst at tt | bench `bias` | schematic |
| force_settle | ≤ 2 mV 1 us after force or a 0.45 V tap step | 0.33 to 1.05 mV, worst at ff | bench `force` | schematic |
| trim_bw_low, trim_bw_high | 1.6 to 2.4 MHz | 1.834 to 2.011, 1.734 to 2.050, 1.824 to 1.972 MHz | bench `trim`, the committed fit with the corner's measured pump | model |
| model_fit_shift | ≤ 5% | 0.00% at tt, ss and ff | bench `model` against `model/params/` | model |
| static_offset | within ±10 ps | -5.01, -7.90, -3.15 ps | bench `loop`, mean error of the last 64 cycles of the settling run | as lock_all |
| tencycle_count, tencycle_lead, tencycle_lag | 0, 1, 1 | 0, 1, 1 at every corner | bench `loop`, ten cycles of the whole IP | schematic |
| iq_phase_drawn (`signoff/divq.toml`) | ≤ 3 deg, 16 samples at tt | 1.69 deg | bench `divq` of the block alone | extracted `divq` |

Outside CI, because they cost more CPU than it has:

| run | figure | record |
|---|---|---|
| MMD start from every dynamic node high, low and alternating, N = 8 to 15 | 0 failures of 40 at tt, ss and ff | `doc/failures/mmd-ff-start.rst` |
| frozen band drift, -40 to 125 C and 1.71 to 1.89 V, band 8, schematic | 0.073, 0.054, 0.046 V against 0.12 V (on 46c36b9) | `doc/runs/drift.rst` |
| divider drive margin at the crossings, bench `vco` with `divq` extracted | 11.87, 13.99 and 6.99 dB at tt, slow-cold and fast-hot against 6 dB (on ec67e42) | `doc/runs/crossings.rst` |
| I/Q error by device group, 16 samples at ss with one group's mismatch at a time | clock pairs 53%, buffer first-stage inverters 26% of the mean error's variance (on 57895aa) | `doc/runs/divq-shares.rst` |
| trim at one temperature extreme, run at the other, at tt, ss and ff, model | 1.672 to 2.075 MHz against 1.6 to 2.4, at least 60.7 deg (on 05fc7eb) | `doc/runs/model-temperatures.rst` |
| whole transistor loop at tt, ss and ff, with `divq` extracted | 2.28, 7.19, 4.50 ps and 3.60, 7.93, 0.61 ppm, met (commit 05024f3, before the cml2cmos first stages grew) | `doc/runs/loop-full.rst` |

The bandwidth rows (bw_low, bw_high, trim_bw_low and trim_bw_high) are the open-loop unity-gain
crossover, as loop design tools define it. Bench `model` prints the closed-loop -3 dB bandwidth of
the reference-to-CK response and its peaking beside them. Over the bands after trim these are
2.895 to 3.209, 2.727 to 3.326 and 2.921 to 3.118 MHz, with at most 1.25, 0.99 and 1.62 dB of
peaking at tt, ss and ff (bench `model`, model).

The lock and frequency rows on transistors come from the settling run, as the specification allows
where the whole loop would take over 30 minutes a corner. Its feedback edge reaches the detector
through a transistor copy of the MMD's output stage, and it runs until the means of two 64-cycle
windows of phase error agree within 2 ps (768 cycles at most). `make loop-full` runs the whole IP
until the same criterion holds (800 cycles at most). The ten-cycle run of the whole IP shows the
count and the sign of the correction, and prints its own phase and frequency error for information
(7.5, 6.1 and 8.5 ps, and 25, 23 and 7 ppm at tt, ss and ff, from a preset that is not exactly the lock point).

## Layout

`layout/divq.tcl` draws `divq` (the divide-by-two and its CK and CK90 buffers) in Magic from the
PDK's device generators, and `make layout` writes `build/layout/divq.gds`. The I and Q halves and
the two latches are mirrored, the clock, data and hold pairs are drawn as A B B A units, and each
device's guard ring ties its well or the substrate inside the block. The block is 149.9 um by 51.7 um (7752 um2), and Magic's extraction puts
789 fF of wiring capacitance on its nets (`signoff run signoff/divq.toml --only drawn` on ec67e42). The fbclk and
dummy buffers stay outside it in `pll_top`, so I and Q see equal loads, and their 3 fF wire
estimates stay in the schematic. `signoff/divq.toml` signs the block off alone, with DRC in KLayout
and Magic, LVS, extraction and its I/Q row. The design failures met while drawing it are in
`doc/failures/layout-*.rst`.

![divq layout](doc/divq_layout.png)

`doc/divq_layout.png` is generated by `layout/plot.py` from the built GDS.

The datasheet's plots (tuning curves, the model's cold start, the transistor settling run and phase
noise by source) are made by `doc/plots.py` from the bench outputs of a CI run.

## Getting started

You need the tools that this machine has on its path: ngspice 45, Icarus Verilog 13, Yosys with
read_slang, OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`) with the sky130hd platform, Magic,
Python 3.11 with NumPy (and Matplotlib for the plots), and the sign-off command `signoff`, which the
project needs and does not contain. The project's sign-off is `signoff run` on each configuration in `signoff/`, and
only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the pending list, `signoff/pending`.

| command | what it does |
|---|---|
| `make` | runs bench `model` at tt: the block set on transistors, the fit, cold starts and relock in the loop model with the real RTL, and the loop and jitter budget (about 8 minutes of CPU) |
| `make test` | what CI runs: unit tests, the logic testbenches and synthesis check, the pending list, the layout, and `signoff run` on `signoff/divq.toml` and `signoff/pll.toml` |
| `make layout` | draws `divq` in Magic into `build/layout/divq.gds` |
| `make loop CORNER=ss` | runs bench `loop` at one corner: the settling run, the fraction step with its model comparison, and ten cycles of the whole IP on transistors |
| `make loop-full` | runs the whole transistor loop at tt, ss and ff with `divq` extracted (100 to 111 minutes of CPU a corner) and writes `doc/runs/loop-full.rst` |
| `make logic` | runs the logic bench around the model at every corner's committed fit, and the reset test |
| `make model-temperatures` | at tt, ss and ff, trims at one temperature extreme and runs the loop model at the other, writes `doc/runs/model-temperatures.rst`, and fails where the bandwidth or the margin misses |
| `make model-params` | refits `model/params/` from the block summaries of bench `model` at tt, ss and ff in the last sign-off run, or in `MODEL_RUN/CORNER/blocks.json` |
| `make drift` | runs the frozen band drift bench at tt, ss and ff, writes `doc/runs/drift.rst`, and fails where a lock point moves 0.12 V or more |
| `make sim BENCH=div2 CORNER=ss` | runs one block testbench from `bench/` at one corner in `build/sim/` |
| `make mash` | cosimulates the modulator in Icarus with the transistor divider at 11.7 and 12.3 (about 15 minutes) |
| `make blocks CORNER=tt` | runs every block testbench at one corner |
| `make flow` | takes `pll_ctrl` through the stock OpenROAD flow into `build/flow`, prints its violations, slack and power, and keeps the power figure in `flow/logic_power.txt` |
| `make crossings` | runs each block's shortest bench at tt and at the slow-cold and fast-hot crossings, and writes `doc/runs/crossings.rst` |
| `make divq-shares` | runs the 16 mismatch samples of the extracted `divq` at ss (or `CORNER`) with one device group's mismatch at a time, and writes `doc/runs/divq-shares.rst` (about 150 minutes of CPU, `JOBS=5` runs five at a time) |
| `make model-crossings` | runs the block set, fit, budget and loop model at both crossings, and writes `doc/runs/model-crossings.rst` |
| `make plots RUN=DIR` | remakes the datasheet's plots from the `build/signoff/pll/spec` folder of a sign-off run |

`make` takes about 8 CPU minutes and ends with one line a row, such as `row lock_time, met on the
schematic: ...`. It exits with status 0 only when every row of bench `model` gives a figure and meets
its limit. While `lock_time_2133` stands on the pending list, bench `model` prints no
`lock_2133_us`, so `signoff sim` reports that row as not measured and `make` exits with a non-zero
status after printing every other figure. Read the printed rows, not the exit status, until the DDR4-2133 band
is built. The pending list (`make pending`) names every row that is expected to fail and why.

`.ci/run` installs what the tests need (pytest and NumPy from PyPI, and Debian packages where a tool
is missing) and calls `make test`.

## Repository

| folder | contents |
|---|---|
| `cells/` | one subcircuit a block, with the reason for each size beside the device |
| `bench/` | block testbenches (plain ngspice decks), the command benches and their measurements |
| `rtl/` | the calibration and control logic, one module a file, with `pll_ctrl` on top |
| `tb/` | unit testbenches, the reset test and the logic testbench around the model |
| `model/` | the real-number loop model, its fit, the loop and noise budget, and the committed fits of each corner (generated) |
| `signoff/` | the locked limits, the configuration and the pending list |
| `layout/` | the Magic script that draws `divq` and the script that plots it |
| `tests/` | pytest tests of the measurement code, hand-made test inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | the design review table, design failure notes, run records (`runs/`) and plots |
