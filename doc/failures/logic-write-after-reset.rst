Register writes lost after reset
================================

What failed
-----------

In the logic bench around the loop model (tt parameters fitted from the hand-made block
summary, model), the cold starts at N = 11.7 and 11.8 locked with CK at 12.7 and
12.8 times the reference. Both cases write NINT on the first reference cycle after rst_n
rises, then FRAC, then CTRL with start and frac_en.

Cause
-----

The register block runs on the refclk reset synchronizer, which releases on the second
refclk rising edge after rst_n rises. The NINT write fell inside that release and was
lost, so NINT kept its reset value of 12 and the start command committed 12 plus the
fraction. The cold start at N = 12.3 passed only because its NINT is 12 anyway.

Fix
---

The synchronizer stays, because releasing the register flip-flops straight from the pin
would break their recovery timing. You must wait at least four refclk cycles after rst_n
rises before the first register write. The reset test and the sequence testbench in tb/
follow this rule, and the logic bench needs the same wait in its cold reset.
