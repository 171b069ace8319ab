Fitted feedback edge missed by the time step
============================================

What failed
-----------

The first settling run drew the feedback edge as a behavioural voltage of the fitted oscillator's
phase (a tanh of a sine, 54 ps wide). With a 50 ps largest step, 200 ns of loop cost 36 s of CPU at
tt, about 0.18 s a nanosecond. With a 1 ns largest step the same 200 ns ran twice as fast, but the
phase error of the first reference cycles differed from the 50 ps run by up to 330 ps (loop bench,
settling run, tt, schematic).

Cause
-----

A behavioural voltage sets no breakpoint, so ngspice can step over most of the edge and the
detector sees it late by a fraction of a step. The largest step therefore had to stay near the
edge width, which made the time step follow a 20 GHz grid instead of the pump's edges.

Fix
---

The fitted dividers are now an XSPICE controlled oscillator (``d_osc``) at the reference rate,
driven by the fitted tuning curve divided by 2N, followed by a transport delay for the measured
divider delay and a 50 ps DAC bridge. The oscillator schedules its own edges as events, so ngspice
lands on every feedback edge and takes long steps between them. The phase of the fitted oscillator
is still integrated on a node of its own, and CK's frequency is read from it.
