# sneck-phase

sneck-phase is a 2.4 GHz fractional-N LC PLL on SKY130 (sky130A, 1.8 V) that clocks a DDR4-2400 PHY.
From a 100 MHz reference it makes CK at 1.2 GHz and its 90-degree partner CK90, both as CMOS rails
into a 100 fF clock-tree input. An NMOS cross-coupled LC VCO with AC-coupled MOS varactors and a
4-bit switched MIM bank runs at 2.4 GHz, a CML master-slave divide-by-two gives I and Q, and a
three-cell TSPC multi-modulus divider (N = 8 to 15) closes the loop at the reference rate. A MASH 1-1
modulator in SystemVerilog moves N for the fractional settings. Every analog block is a hand-written
SPICE subcircuit on the PDK's own devices; the coil is the only element that is not a kit device.

```
ref_in ─▶ refbuf ─▶ pfd ─up/dn─▶ cp ─▶ lpf ─vctrl─▶ vco + coil ─▶ div2_cml ─I─▶ cml2cmos ─▶ ck
(50 Ω, 100 ps)       ▲   late      ▲ trim, force    ▲ band[3:0]     │       ─Q─▶ cml2cmos ─▶ ck90
                     │ fb          │                │               ├─I─▶ cml2cmos ─▶ fbclk
                     │             │                │               └─Q─▶ cml2cmos (dummy)
                     └──── mmd (3 × div23_tspc) ◀──────── fbclk ─────▶ calcnt
                             ▲ p[2:0] from mash11 (rtl/)
            bias (constant-gm, V_ref ladder vtap0..vtap4, vbias_var) feeds every block
```

## Results

RESULTS_TABLE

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
