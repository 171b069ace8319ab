MMD fails at 1.5 GHz at ss
==========================

What failed
-----------

The first divider worked at every ratio from 8 to 15 at 1.2 GHz at tt and ss, but at ss with a
1.5 GHz input fout never rose (``ratio_errors_1g5 = 40`` of 40 cycles in the MMD testbench,
schematic). The first cell kept dividing by two, and the second cell produced its modulus pulse.

Cause
-----

The modulus pulse from the second cell reached the first cell 626 ps after the fin edge that
started it. The path ran through two flip-flop delays and five inverters (two state buffers, two
modulus output buffers and a local modin inverter). The first stage of the modulus flip-flop
was a NOR of the inverted inputs, which can only rise while fin is low through three pfets in
series. It had no time left before the next fin edge in the 667 ps cycle.

Fix
---

The swallow and modulus flip-flops now evaluate a NAND of the true inputs, so a late modin
pulls the first node down through nfets in either clock phase. The divide-by-two flip-flop stores
the inverted state, which leaves one inverter between the state node and fo and one between the
modulus node and modout. The modin inverter and the enable gate are removed.
