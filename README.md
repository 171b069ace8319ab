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

The analog top, `cells/pll_top.spice`, brings out the control pins that the logic will drive (band,
trim, force, tap, p, win, the bias enable and the counter's enable and clear) and the detector's
`late` flag. The calibration and lock logic, the register bus, the loop model and the layout are
not built yet, and each stands on the pending list.

## Results

The table holds every row of the specification as locked in `signoff/pll.limits.toml`. Each
figure names the run that made it and whether it comes from transistors (schematic) or the model.
"Pending" rows stand on the pending list (`signoff/pending`) with the reason. All transistor
figures are from schematics with estimated wire loads; no block is drawn yet.

| row | limit | figure | run | from | status |
|---|---|---|---|---|---|
| range_low | ≤ 2.34 GHz | 2.199 (tt), 2.088 (ss), 2.321 (ff) GHz | bench `vco` | transistors | met |
| range_high | ≥ 2.46 GHz | 2.614 (tt), 2.487 (ss), 2.749 (ff) GHz | bench `vco` | transistors | met |
| band_overlap | ≥ 25% | 39.4 (tt), 30.2 (ss), 42.2 (ff) % | bench `vco` | transistors | met |
| bw_low, bw_high | 1.6 to 2.4 MHz | none | bench `model` | model | pending: the loop model is not built yet |
| phase_margin | ≥ 55 deg | none | bench `model` | model | pending: the loop model is not built yet |
| lock_time | ≤ 50 us | none | bench `model` | model | pending: the model and the logic are not built yet |
| relock_time | ≤ 10 us | none | bench `model` | model | pending: the model and the logic are not built yet |
| jitter_int | ≤ 2 ps | none | bench `model` | model | pending: the noise estimate is not built yet |
| jitter_int_stretch | ≤ 1.5 ps (stretch) | none | bench `model` | model | not measured yet, gates nothing |
| jitter_frac_stretch | ≤ 8 ps (stretch) | none | bench `model` | model | not measured yet, gates nothing |
| ref_spur | ≤ -40 dBc at ss | none | bench `spur` | transistors | pending: the spur bench is not built yet |
| iq_phase | ≤ 3 deg, 16 samples | 0.075 deg (tt, no mismatch); 1.80 deg worst of 8 seeds at tt | `make sim BENCH=divq` | transistors | pending: judged on the extracted layout, which is not drawn yet |
| duty_low, duty_high | 48 to 52% | 49.75 to 49.82% (tt, no mismatch); 49.36 to 50.24% over 8 seeds at tt | `make sim BENCH=divq` | transistors | pending: as iq_phase |
| lock_tt | ≤ 20 ps at tt | 1.87 ps | bench `loop` at tt, 2.2 us | transistors | met |
| lock_tt_freq | ≤ 10 ppm at tt | 2.81 ppm | bench `loop` at tt, 2.2 us | transistors | met |
| lock_all | ≤ 20 ps | 1.87 (tt), 8.46 (ss), 9.68 (ff) ps | bench `loop`, 2.2 us | transistors | met |
| lock_all_freq | ≤ 10 ppm | 2.81 (tt), 8.67 (ss), 1.20 (ff) ppm | bench `loop`, 2.2 us | transistors | met |
| power | ≤ 50 mW at tt | 21.31 mW (19.31 mW of transistors in lock plus the plan's 2 mW budget for the logic, which is not built) | bench `loop` at tt | transistors and a budget | met |
| agree_peak, agree_settle | ≤ 20% | none | bench `loop` | model against transistors | pending: the comparison run is not built yet |
| logic_bench | 0 failures | none | logic bench | model | pending: the logic is not built yet |
| logic_reset | 0 unknown outputs | none (the modulator alone passes its reset check in `make rtl`) | logic reset test | logic | pending: the logic is not built yet |
| flow_violations, flow_setup, flow_hold | 0, ≥ 0 ns, ≥ 0 ns | none | stock flow | logic | pending: the logic does not go through the flow yet |

The modulator cosimulation (`make mash`, tt and ss, transistor MMD driven by `rtl/mash11.sv` in
Icarus) gives an average ratio of 11.700000 and 12.300000 over 200 reference cycles, an error of
3.05e-6 against the 1e-3 that the design needs.

![tuning curves](doc/tuning_tt.png)
![lock transient](doc/lock_tt.png)

Both plots are generated by `doc/plots.py` from the outputs of the VCO and loop benches at tt.
The whole transistor loop takes about 40 minutes of CPU a corner on one ngspice thread, which is
more than the 25 minutes that the plan aims at (see `doc/loop.rst`).

## Getting started

You need the tools that this machine has on its path: ngspice 45, Icarus Verilog, Python 3.11 with
NumPy, and the sign-off command `signoff`. The project's sign-off is `signoff run` on each
configuration in `signoff/`, and only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`.

| command | what it does |
|---|---|
| `make` | runs the whole transistor loop at tt (`signoff sim signoff/pll.toml loop --corner tt`) and prints its lock figures |
| `make test` | what CI runs: unit tests, the modulator testbench, the pending list and `signoff run signoff/pll.toml` |
| `make sim BENCH=div2 CORNER=ss` | runs one block testbench from `bench/` at one corner in `build/sim/` |
| `make mash` | cosimulates the modulator in Icarus with the transistor divider at 11.7 and 12.3 (about 13 minutes) |
| `make blocks CORNER=tt` | runs every block testbench at one corner |

`.ci/run` installs what the tests need (pytest and NumPy from PyPI, and Debian packages where a tool
is missing) and calls `make test`.

## Repository

| folder | contents |
|---|---|
| `cells/` | one subcircuit a block, with the reason for each size beside the device |
| `bench/` | block testbenches (plain ngspice decks), the VCO and loop command benches and their measurements |
| `rtl/`, `tb/` | the MASH 1-1 modulator and its testbenches |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | pytest tests of the measurement code |
| `doc/` | the design review table, design failure notes and run records |
