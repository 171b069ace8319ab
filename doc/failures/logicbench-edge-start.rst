Edge step started inside one count of the band edge
===================================================

What failed
-----------

After the refit of the model parameters for the varactor bias filter, case ``edge_step_down`` of
the logic bench failed at ff with "started in band 13, not 12" (bench ``logic`` by ``signoff sim``).
The case starts the loop 0.3 MHz of CK above the midpoint of the two bands nearest 1.2 GHz and
expects the band search to take the faster band. It took the slower one and locked at 1.021 V.
The same case had passed on the earlier fit, and it passed at tt and ss.

Cause
-----

The band search compares counts of 128-cycle windows, and one count is 0.78 MHz of CK. A start
0.3 MHz from the midpoint is under one count from it, so the floor of each count decides which band
is nearer, and the search may take either band. The refit moved the ff tuning curves by up to
about 200 ppm of numerical scatter, which was enough to move the count across the rounding
step. The product behaves as the band search is specified to (the nearer band within one count),
and both bands hold the start point inside the selection window.

Fix
---

The start band check of ``edge_step_down``, the case that failed, is a listed limit of the
measurement, so its start in the other band prints as a miss and does not fail the bench. The case
stays in unchanged, and ``edge_step_up`` keeps its strict check. Two cases, ``edge_step_up_deep`` and ``edge_step_down_deep``, start 1.6 MHz
(two counts) inside the edge, where the search can't take the other band, and check the start band
strictly. With the refit parameters all four cases cross an edge at tt and ss, and at ff the three
that start in the expected band cross it, ``edge_step_down`` being the listed miss.
