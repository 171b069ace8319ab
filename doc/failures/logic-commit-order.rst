N committed between register writes
===================================

What failed
-----------

In the logic bench around the loop model (tt parameters fitted from the hand-made block
summary, model), the move from 12.0 to 11.94 in fractional mode with FRAC written ahead of
NINT committed 12 + 61604/65536 (12.94) and recalibrated there. The later NINT write waited
for the next commit. From integer mode, the same move written as NINT = 11, then FRAC, then
frac_en committed 11.0 on the way.

Cause
-----

The register block committed the word on the write that triggered the commit. Only NINT
followed by FRAC reached the new N without an intermediate word, and every intermediate
word ran its own band prediction.

Fix
---

Each trigger now arms a commit, which is taken once the bus has been quiet for 32 refclk
cycles (0.32 us). Every write to CTRL, NINT or FRAC restarts the count, and a start
command still commits at once. Writes in one burst therefore land as one word in any
order, and a single write still commits on its own.

The register unit testbench writes both orders of 12.0 to 11.94 in fractional mode, all
six orders of the same move from integer mode, every order of leaving 11.7 and 12.3 for
12, two writes 32 and 33 cycles apart, and a start command after an armed write. The
first register block fails 27 of its 85 checks. A bench that waits for lock after a
burst of writes must first wait out the quiet count, because lock is still high from the
old word until the commit is taken.
