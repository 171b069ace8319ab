Wide detector table in one sweep
================================

What failed
-----------

The model comparison first measured the detector and pump charge at 17 phases from -1.25 to
1.25 ns in one run. The model's fit refused the table, because it holds at most 16 points, so the
comparison gave no figure at tt or ff (loop bench, default mode, schematic). The tt table also
did not rise steadily near zero. It read 9.9 fC at -15 ps, 7.4 fC at zero and 4.3 fC at 15 ps,
where the earlier five-point table from -50 to 50 ps had read about -1.7 fC at zero.

Cause
-----

The detector run steps the feedback phase once a cycle in rising order, with the pump loaded by
the filter and the varactors. The eight negative phases before zero put about -0.97 pC on the
filter, which moved vctrl about 50 mV from its start. The up and down legs differ with vctrl, so
the points near zero were read on a shifted pump and carried part of the wide steps' recovery.

Fix
---

The table is now read in four runs of three or four adjacent phases from -1 to 1 ns. Each run
starts from the lock voltage with one warm-up cycle at its first phase, so no point follows a
step of more than 250 ps and vctrl moves by at most four cycles' charge. Read this way at tt, the
charge rose to 285.5 fC at 1 ns late and fell to 264.0 fC at 1.25 ns. The model's fit takes only
a rising table, so the table ends at 1 ns each way and the model holds its end values beyond.
