CI CPU by bench
===============

This is the CPU that one CI run took, bench by bench, against the 150 minutes that CI's benches
may sum to. The last run is `.ci/run` on a clean clone of commit 9c047ee with an empty HOME, on the
8-core machine with nothing else running. It ended SIGNOFF PASS for `signoff/divq.toml` and
SIGNOFF OPEN for `signoff/pll.toml` after 30.1 minutes, with 130.9 minutes of user CPU and 0.7 of
system CPU in all. Benches `loop`, `model`, `vco`, `logic`, `spur` and `flow` print their own CPU.
The runs of bench `divq` (16 samples at tt in `signoff/divq.toml`, 16 at each corner in
`signoff/pll.toml`) print none, nor do the trim, force and bias benches, the fault runs and the
tests, so their share is given together as what is left of the total.

=================================  =======  =======  =======  ============
Bench                              tt       ss       ff       total (min)
=================================  =======  =======  =======  ============
loop                               16.82    16.39    17.82    51.03
model                              3.89     3.71     5.05     12.65
vco                                1.78     1.70     2.28     5.77
spur                               2.68     2.58     2.80     8.06
flow (one run, 8 cores)                                       14.1
logic (all corners, one run)                                  3.42
divq (64 runs) and the rest                                   35.9
total                                                         130.9
=================================  =======  =======  =======  ============

The varactor bias measurement that this commit added to bench `model` takes about 4 s of CPU a
corner. Bench loop takes 16.4 to 17.8 minutes a corner against the 13 that the plan's table books
for it, and the total stays under 150 minutes. On a 2-core machine this CPU would take about 70
minutes of wall time.

The run of commit feca38e (the quieter pump, the RC-set detector reset and the settling run's
feedback through the MMD's output stage) took 40.9 minutes and 197.2 minutes of user CPU, over both
the 30 and the 150 minutes: loop 23.95, 23.39 and 24.76 (fit 4.6 to 5.4, settling 3.9 to 4.7,
fraction step 6.2 to 7.1, ten cycles 7.1 to 7.4), model 6.91, 6.25 and 8.80, spur 4.62, 5.44 and
4.65, and the faults 314 s of wall time. The loop_cpu row on the pending list stands for it.

The run of commit ec67e42 (the divider's wider clock pairs, its drive margin runs in bench `vco`
and the buffer's single-finger devices) took 37.3 minutes and 172.9 minutes of user CPU, still
over both budgets. The benches printed their own CPU as follows.

=================================  =======  =======  =======  ============
Bench                              tt       ss       ff       total (min)
=================================  =======  =======  =======  ============
loop                               21.43    20.42    22.72    64.57
model                              5.64     5.51     7.34     18.49
vco                                5.10     4.88     5.98     15.96
spur                               3.42     3.52     3.37     10.31
flow (one run, 8 cores)                                       15.7
logic (all corners, one run)                                  4.13
divq (64 runs) and the rest                                   43.7
total                                                         172.9
=================================  =======  =======  =======  ============

The faults took 310 s of wall time. Bench loop split its time into the fit (2.8 to 3.8 minutes a
corner), the settling run (3.6 to 4.4), the fraction step (6.0 to 6.6), the model comparison (1.0
to 1.1) and ten cycles of the whole IP (6.3 to 7.7). Bench vco's drive runs on the extracted
divider took 131 to 137 s of each corner's figure.

A second run, `.ci/run` on a clean clone of commit 1c45f4a (a shared noise-deck builder, two
stricter budget checks and one listed test check after 9c047ee), printed the same figures in every
row and took 34.6 minutes and 160.3 minutes of user CPU with nothing else of the project running:
loop 18.87, 18.90 and 19.93, model 6.13, 5.93 and 7.50, vco 2.80, 2.67 and 3.45, spur 3.62, 4.68
and 3.70, flow 14.8, logic 3.71, and 43.6 for divq and the rest. Every bench took 20 to 60% more
CPU for the same decks, so the machine, not the change, set the difference. That run is over the
150 minutes that the plan books, and the loop_cpu row on the pending list stands for it.

The run of commit 64d182e took 27.2 minutes and 131.4 minutes of CPU: loop 48.31, model 15.69,
vco 7.45, spur 6.73, flow 14.3, logic 3.65, and 35.3 for divq and the rest.

The run of commit fbce949, before the spur and flow benches, took 30.3 minutes and 132.0 minutes
of CPU, with bench loop at 18.7 to 19.1 minutes a corner.

A run of commit 61d3b60 on the same machine, with one long simulation beside it, took 33.1 minutes
and 125.9 minutes of CPU. The earlier record below is the run of commit e5372d7, before the
settling run used KLU and before `divq` was drawn.

The earlier run was `.ci/run` on a clean clone of commit e5372d7 with an empty HOME, on the
8-core machine while other simulations kept it at a load of 9 to 13. It ended SIGNOFF OPEN after
73.8 minutes, with 218.7 minutes of user CPU and 1.0 of system CPU in all. The figures are what
each bench printed of its own CPU (schematic netlists, no layout extracted). The two deck benches
print none, so their wall time is given, which bounds their CPU.

=============================  =======  =======  =======  ============
Bench                          tt       ss       ff       total (min)
=============================  =======  =======  =======  ============
loop                           49.50    49.53    47.62    146.65
model                          12.07    11.58    14.72    38.37
vco                            5.58     5.58     6.77     17.93
logic (all corners, one run)                              7.19
trim                           0.34     0.36     0.39     1.09
force (wall)                   0.65     0.60     1.00     2.25
bias (wall)                    0.08     0.13     0.18     0.40
fault runs (wall, 271 s)                                  4.52
unit tests and RTL tests                                  about 1
total                                                     about 219
=============================  =======  =======  =======  ============

Bench loop books 75 minutes a corner in the configuration and the plan's table books it at 13. Of
its 47 to 50 minutes, the ten whole-IP cycles took 11.8 to 13.1. The rest is the fit set, the
settling run with its fraction step in the same deck, and the model comparison. The loaded
machine inflates every figure somewhat against an idle one: the same bench took 30 to 44 minutes
a corner on a less loaded machine (doc/failures/loop-ci-cpu.rst). Bench model spends 7.6 to 10.2
minutes of its 11.6 to 14.7 in the 16-band tuning sweep.

The excess over 150 minutes stands in the pending list as loop_cpu.

The run of commit 9b2e50c (the VCO fitted on the drawn divider's load at three swings, the
converged frequency reading, the start-up margin at every code with the wider pair and tail, the
trim-write bypass restart and its bench, and the detector table to 1 ns) ended SIGNOFF PASS for
`signoff/divq.toml` and SIGNOFF OPEN for `signoff/pll.toml` after 59.8 minutes, with 270.4 minutes
of user CPU and 1.5 of system CPU. The machine ran CI alone until 18:45, and then three runs of
bench `model` and one of bench `logic` for the next change ran beside it for 22 minutes, with up to
six more ngspice processes. The 1-minute load average, read every minute, was 4.9 on average and
10.8 at most. Part of the CPU below therefore carries that load, because the cores share their
execution units when more than eight processes run.

=================================  =======  =======  =======  ============
Bench                              tt       ss       ff       total (min)
=================================  =======  =======  =======  ============
loop                               35.10    34.79    36.51    106.40
model                              6.93     6.54     9.08     22.55
vco                                7.03     6.78     8.82     22.63
spur                               5.30     4.70     6.07     16.06
flow (one run, 8 cores)                                       19.0
logic (all corners, one run)                                  6.07
divq (64 runs) and the rest                                   77.7
total                                                         270.4
=================================  =======  =======  =======  ============

Bench loop split its time into the fit (5.7 to 7.1 minutes a corner), the settling run (5.4 to
6.7), the fraction step (9.7 to 10.7), the model comparison (1.2 to 1.3) and ten cycles of the whole
IP (11.5 to 12.1). The faults took 514 s of wall time. An earlier run of commit b2417b9 failed after
93.9 minutes, because three runs of bench `loop` and three other simulation sessions shared the
machine with it (load up to 19), and bench `vco` and bench `spur` passed their booked 20 and 15
minutes. Bench `vco` is now booked for 30 minutes. The loop_cpu row on the pending list stands for
the total.

The run of commit 7d6e17a (the VCO's temperature compensation pair with the flat string foot, the
refit on it, and bench bias's operating point by source stepping) ran on the 8-core machine with
nothing else running. It ended SIGNOFF PASS for `signoff/divq.toml` and SIGNOFF FAIL for
`signoff/pll.toml` after 37.9 minutes, with 174.1 minutes of user CPU and 1.5 of system CPU. Every
row of the specification was met but the two pending DDR4-2133 rows, and the faults check failed
on `cp_replica_inputs_swapped`, which now stands on the pending list (`doc/spur.rst`).

=================================  =======  =======  =======  ============
Bench                              tt       ss       ff       total (min)
=================================  =======  =======  =======  ============
loop                               22.40    20.96    23.57    66.93
model                              5.68     5.54     7.82     19.04
vco                                5.58     5.33     6.55     17.47
spur                               3.37     3.09     3.44     9.90
flow (one run, 8 cores)                                       14.8
logic (all corners, one run)                                  3.81
trim                               0.66     0.60     0.67     1.93
divq (64 runs) and the rest                                   40.2
total                                                         174.1
=================================  =======  =======  =======  ============

Bench loop split its time into the fit (2.9 to 4.4 minutes a corner), the settling run (4.3 to
4.9), the fraction step (6.5 to 7.5), the model comparison (0.5 to 0.7) and ten cycles of the whole
IP (6.1 to 7.1). The faults took 314 s of wall time. The loop_cpu row on the pending list stands
for the total, which is over the 150 minutes and the 30 minutes of wall time.
