Block benches at the crossing corners
=====================================

The sign-off corners pair slow transistors with the hot end and fast ones with the cold end. The
specification's ranges also allow the crossings below, where the transistors and the passives
pull against each other. ``make crossings`` runs each block's shortest bench at both
crossings and at tt for reference, through ``bench/sim.sh``, three ngspice runs at a time with
one thread each. The crossings are kept in ``bench/crossings.toml``, where ``bench/corner.py``
finds them beside the corners of the locked limits file.

=========  =======  ==========  ===============  =========  ==========
Corner     Process  Supply (V)  Temperature (C)  Resistors  Capacitors
=========  =======  ==========  ===============  =========  ==========
tt         tt       1.8         27               typical    typical
slow_cold  ss       1.71        -40              low        low
fast_hot   ff       1.71        125              high       high
=========  =======  ==========  ===============  =========  ==========

Every figure comes from the schematic with estimated wire loads and nominal devices (no mismatch
sample). Bench ``divq`` runs its schematic here, not the extracted layout, so its rows read only
as a check that the block still works. The VCO runs bench ``vco_tran`` at band 8 and 0.85 V, and
again at the two ends of the tuning range (band 15 at 0.40 V and band 0 at 1.30 V), so the range
rows rest on the tuning being monotonic in band and control. The band overlap is not measured,
and the tank swing is judged only as proof that the oscillation sustains itself. Bench ``vco``,
the sign-off bench, runs here on the schematic cells and the extracted divq, for the divider's
drive margin over every band code and the range rows over all of them.

A figure passes when it meets its criterion. A figure judged against tt must lie within the
stated share of the tt run of the same command. Figures marked INFO are reported for comparison
and judge nothing. A run that fails, or a figure that a bench does not print, fails.

The filter has no bench of its own. Here it is covered only by the bypass switch's leakage in
bench ``cp``. Its settling is in benches ``force`` and ``loop``, which are longer and not run
here. Bench ``force`` is not the pump's shortest bench either, so row ``force_settle`` is not
judged at the crossings.

Run
---

The record below is from commit ``ec67e42``, made by ``make crossings``, which took
32.0 minutes and 94.2 minutes of CPU in all.

=============  ============  ====  =========  ========  ===============
Block          Bench         tt    slow_cold  fast_hot  CPU (s)
=============  ============  ====  =========  ========  ===============
bias           ``bias``      PASS  FAIL       FAIL      3 / 4 / 2
refbuf         ``refbuf``    PASS  PASS       PASS      1 / 1 / 1
pfd            ``pfd``       PASS  PASS       PASS      9 / 10 / 13
cp             ``cp``        PASS  PASS       PASS      424 / 229 / 387
pfd and cp     ``cp_pulse``  PASS  PASS       PASS      700 / 513 / 664
div2           ``div2``      PASS  PASS       PASS      35 / 34 / 34
divq           ``divq``      PASS  PASS       PASS      5 / 5 / 5
mmd            ``mmd``       PASS  PASS       PASS      390 / 396 / 349
calcnt         ``calcnt``    PASS  PASS       PASS      122 / 115 / 107
vco            ``vco_tran``  PASS  PASS       PASS      16 / 20 / 16
VCO into divq  ``vco``       PASS  PASS       PASS      286 / 316 / 275
=============  ============  ====  =========  ========  ===============

The CPU column gives tt, slow_cold and fast_hot in that order.

Failures
--------

=====  =========  ===================  ======  ======  ===============================================================
Block  Corner     Figure               Value   tt      Criterion
=====  =========  ===================  ======  ======  ===============================================================
bias   slow_cold  ``i_vco_ua``         60.43   49.32   within 15% of tt, the bias cell's corner budget
bias   slow_cold  ``i_cp_ua``          60.43   49.32   within 15% of tt, the bias cell's corner budget
bias   fast_hot   ``i_vco_ua``         39.9    49.32   within 15% of tt, the bias cell's corner budget
bias   fast_hot   ``i_cp_ua``          39.9    49.32   within 15% of tt, the bias cell's corner budget
bias   fast_hot   ``tap_span_low_v``   0.4341  0.4511  within 3% of tt, vtap3 - vtap0, which the logic takes as 0.45 V
bias   fast_hot   ``tap_span_high_v``  0.4341  0.4511  within 3% of tt, vtap4 - vtap1, which the logic takes as 0.45 V
=====  =========  ===================  ======  ======  ===============================================================

Figures
-------

bias, bench ``bias``
~~~~~~~~~~~~~~~~~~~~

=======================  ===============================================================  ===========  ============  ===========
Figure                   Criterion                                                        tt           slow_cold     fast_hot
=======================  ===============================================================  ===========  ============  ===========
``startup_us``           at most 2 (row ``bias_start``)                                   0.9196 PASS  1.032 PASS    0.8701 PASS
``vbias_var_settle_us``  at most 2 (row ``vbias_var_settle``)                             1.12 PASS    1.396 PASS    1.15 PASS
``vtap2_settle_us``      at most 2, the sequencer's 2 us force hold                       0.9656 PASS  1.034 PASS    0.9761 PASS
``i_vco_ua``             within 15% of tt, the bias cell's corner budget                  49.32 PASS   60.43 FAIL    39.9 FAIL
``i_div_ua``             within 15% of tt, the bias cell's corner budget                  51.85 PASS   53.52 PASS    51.36 PASS
``i_ck_ua``              within 15% of tt, the bias cell's corner budget                  51.85 PASS   53.52 PASS    51.36 PASS
``i_ck90_ua``            within 15% of tt, the bias cell's corner budget                  51.85 PASS   53.52 PASS    51.36 PASS
``i_fb_ua``              within 15% of tt, the bias cell's corner budget                  51.85 PASS   53.52 PASS    51.36 PASS
``i_dmy_ua``             within 15% of tt, the bias cell's corner budget                  51.85 PASS   53.52 PASS    51.36 PASS
``i_cp_ua``              within 15% of tt, the bias cell's corner budget                  49.32 PASS   60.43 FAIL    39.9 FAIL
``tap_span_low_v``       within 3% of tt, vtap3 - vtap0, which the logic takes as 0.45 V  0.4511 PASS  0.4631 PASS   0.4341 FAIL
``tap_span_high_v``      within 3% of tt, vtap4 - vtap1, which the logic takes as 0.45 V  0.4511 PASS  0.4631 PASS   0.4341 FAIL
``vtap0``                reported                                                         0.5514 INFO  0.5661 INFO   0.5306 INFO
``vtap1``                reported                                                         0.7017 INFO  0.7204 INFO   0.6753 INFO
``vtap2``                reported                                                         0.8521 INFO  0.8748 INFO   0.82 INFO
``vtap3``                reported                                                         1.002 INFO   1.029 INFO    0.9647 INFO
``vtap4``                reported                                                         1.153 INFO   1.184 INFO    1.109 INFO
``vbias_var``            reported, falls with temperature by design                       1.509 INFO   1.49 INFO     1.456 INFO
``vbias_var_peak``       reported                                                         1.668 INFO   1.49 INFO     1.59 INFO
``ioff_na``              reported                                                         1.22 INFO    0.07528 INFO  1394 INFO
``power_mw``             reported                                                         0.6793 INFO  0.7401 INFO   0.5567 INFO
=======================  ===============================================================  ===========  ============  ===========

ngspice printed these warnings and errors, which did not stop the run:

- ``Warning: Dynamic gmin stepping failed``
- ``Warning: True gmin stepping failed``
- ``Warning: singular matrix:  check node xvco.xv_n3.p2``

refbuf, bench ``refbuf``
~~~~~~~~~~~~~~~~~~~~~~~~

=================  ==========================================  ===========  ============  ============
Figure             Criterion                                   tt           slow_cold     fast_hot
=================  ==========================================  ===========  ============  ============
``period_ns``      9.9 to 10.1, toggles at the reference rate  10 PASS      10 PASS       10 PASS
``delay_rise_ps``  reported                                    128.3 INFO   144.6 INFO    118.9 INFO
``delay_fall_ps``  reported                                    135.3 INFO   168.3 INFO    133.2 INFO
``rise_ps``        reported                                    51.33 INFO   62.24 INFO    52.1 INFO
``fall_ps``        reported                                    46.12 INFO   50.07 INFO    49.46 INFO
``duty_pct``       reported                                    50.07 INFO   50.24 INFO    50.14 INFO
``power_mw``       reported                                    0.0259 INFO  0.02304 INFO  0.02511 INFO
=================  ==========================================  ===========  ============  ============

pfd, bench ``pfd``
~~~~~~~~~~~~~~~~~~

Bench ``pfd`` was run again on commit ``99ce39c``, with the reset pulse measured in both edge
orders, by the pfd job of ``bench/crossings.py`` alone. Its lines in this record are from that run.

===========================  ====================================================================  ==========  ==========  ==========
Figure                       Criterion                                                             tt          slow_cold   fast_hot
===========================  ====================================================================  ==========  ==========  ==========
``reset_min_ps``             at least 150 (row ``pfd_reset_min``), both edge orders, -50 to 50 ps  207.2 PASS  224.6 PASS  224.8 PASS
``reset_max_ps``             at most 300 (row ``pfd_reset_max``), both edge orders, -50 to 50 ps   214.3 PASS  233.9 PASS  229.9 PASS
``reset_ref_late_ps``        reported, reference 20 ps late                                        212.6 INFO  233.3 INFO  227.6 INFO
``reset_fb_late_ps``         reported, feedback 20 ps late                                         207.2 INFO  224.6 INFO  224.8 INFO
``width_ref_late_ps``        reported, up width, reference 20 ps late                              212.6 INFO  233.3 INFO  227.6 INFO
``width_fb_late_ps``         reported, dn width, feedback 20 ps late                               214.1 INFO  233.8 INFO  228.3 INFO
``reset_up_ps``              reported, up width in lock                                            215.5 INFO  236.2 INFO  231.6 INFO
``reset_dn_ps``              reported, dn width in lock                                            218.9 INFO  239.8 INFO  233.1 INFO
``deadzone_ok``              exactly 1, no dead zone from -50 to 50 ps                             1 PASS      1 PASS      1 PASS
``late_lock_winlo``          exactly 0                                                             0 PASS      0 PASS      0 PASS
``late_fb_late_1ns_winlo``   exactly 1                                                             1 PASS      1 PASS      1 PASS
``late_fb_early_1ns_winlo``  exactly 1                                                             1 PASS      1 PASS      1 PASS
``late_lock_winhi``          exactly 0                                                             0 PASS      0 PASS      0 PASS
``late_fb_late_1ns_winhi``   exactly 0                                                             0 PASS      0 PASS      0 PASS
``late_fb_early_1ns_winhi``  exactly 0                                                             0 PASS      0 PASS      0 PASS
``late_fb_late_2ns_winhi``   exactly 1                                                             1 PASS      1 PASS      1 PASS
``late_fb_early_2ns_winhi``  exactly 1                                                             1 PASS      1 PASS      1 PASS
``net_0_ps``                 reported                                                              -3.41 INFO  -3.61 INFO  -1.49 INFO
``window_winlo_ps``          reported                                                              504.3 INFO  485.9 INFO  613 INFO
``window_winhi_ps``          reported                                                              1508 INFO   1483 INFO   1765 INFO
``pfd_power_uw``             reported                                                              219.7 INFO  178.6 INFO  249.7 INFO
===========================  ====================================================================  ==========  ==========  ==========

cp, bench ``cp``
~~~~~~~~~~~~~~~~

=====================  ============================================  ============  =============  ============
Figure                 Criterion                                     tt            slow_cold      fast_hot
=====================  ============================================  ============  =============  ============
``icp_trim16_ua``      within 3% of tt                               329.6 PASS    330 PASS       329.4 PASS
``icp_trim0_ua``       within 3% of tt                               166.4 PASS    167.6 PASS     166.4 PASS
``icp_trim31_ua``      within 3% of tt                               479.8 PASS    476.7 PASS     479.6 PASS
``mismatch_max_pct``   at most 2, up against down over 0.3 to 1.4 V  0.2059 PASS   0.2332 PASS    0.5748 PASS
``icp_span_mid_pct``   at most 2, Icp over 0.5 to 1.2 V              0.1264 PASS   0.07627 PASS   0.289 PASS
``leakage_max_na``     at most 10, idle pump and filter switch       0.0119 PASS   0.007067 PASS  1.815 PASS
``icp_span_pct``       reported                                      1.356 INFO    0.6099 INFO    3.012 INFO
``replica_offset_mv``  reported                                      1.848 INFO    -0.2946 INFO   2.954 INFO
``dump_offset_mv``     reported                                      0.06571 INFO  0.4787 INFO    -0.8874 INFO
``cp_power_uw``        reported                                      1184 INFO     1015 INFO      1166 INFO
=====================  ============================================  ============  =============  ============

ngspice printed these warnings and errors, which did not stop the run:

- ``Warning: Dynamic gmin stepping failed``

pfd and cp, bench ``cp_pulse``
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==================  ===============================================  ===========  ===========  ===========
Figure              Criterion                                        tt           slow_cold    fast_hot
==================  ===============================================  ===========  ===========  ===========
``q_late_1ns_fc``   above 0, within 10% of tt                        330 PASS     330.9 PASS   332.4 PASS
``q_early_1ns_fc``  below 0, within 10% of tt                        -328.4 PASS  -329.8 PASS  -325.8 PASS
``q_lock_fc``       within 6.6 of tt, 20 ps of lock phase at 330 uA  1.619 PASS   0.7818 PASS  2.899 PASS
``icp_pulsed_ua``   within 3% of tt                                  329.2 PASS   330.4 PASS   329.1 PASS
==================  ===============================================  ===========  ===========  ===========

ngspice printed these warnings and errors, which did not stop the run:

- ``Warning: Dynamic gmin stepping failed``
- ``Warning: True gmin stepping failed``

div2, bench ``div2``
~~~~~~~~~~~~~~~~~~~~

========================  ======================================================  ============  ===========  ============
Figure                    Criterion                                               tt            slow_cold    fast_hot
========================  ======================================================  ============  ===========  ============
``division_errors``       exactly 0, 1.8 to 3.0 GHz input, weak and strong drive  0 PASS        0 PASS       0 PASS
``f_out_ghz``             1.194 to 1.206                                          1.2 PASS      1.2 PASS     1.2 PASS
``f_out_1p8_ghz``         0.8955 to 0.9045                                        0.9 PASS      0.9 PASS     0.9 PASS
``f_out_1p8_ghz_strong``  0.8955 to 0.9045                                        0.9 PASS      0.9 PASS     0.9 PASS
``f_out_3p0_ghz``         1.4925 to 1.5075                                        1.5 PASS      1.5 PASS     1.5 PASS
``f_out_3p0_ghz_strong``  1.4925 to 1.5075                                        1.5 PASS      1.5 PASS     1.5 PASS
``iq_err_deg``            reported                                                0.03983 INFO  0.0185 INFO  0.06143 INFO
``swing_mv_pp``           reported                                                630.4 INFO    541.3 INFO   696.7 INFO
``supply_ma``             reported                                                2.905 INFO    2.874 INFO   2.877 INFO
``cin_p_ff``              reported                                                42.11 INFO    40.54 INFO   45.39 INFO
========================  ======================================================  ============  ===========  ============

divq, bench ``divq``
~~~~~~~~~~~~~~~~~~~~

===================  ===============================================  ==============  ==============  ==============
Figure               Criterion                                        tt              slow_cold       fast_hot
===================  ===============================================  ==============  ==============  ==============
``f_out_ghz``        1.188 to 1.212                                   1.2 PASS        1.2 PASS        1.2 PASS
``iq_err_deg``       at most 3 (row ``iq_phase``), nominal devices    0.0432 PASS     0.00756 PASS    0.06156 PASS
``duty_min_pct``     at least 48 (row ``duty_low``), nominal devices  50.21 PASS      50.53 PASS      49.9 PASS
``duty_max_pct``     at most 52 (row ``duty_high``), nominal devices  50.24 PASS      50.54 PASS      49.93 PASS
``rise_ps``          at most 60, the buffer's edge budget             40.28 PASS      51.51 PASS      40.04 PASS
``fall_ps``          at most 60, the buffer's edge budget             29.65 PASS      31.41 PASS      31.97 PASS
``iq_mean_deg``      reported                                         -0.004724 INFO  -6.48e-09 INFO  -0.003105 INFO
``divq_mw``          reported                                         8.713 INFO      7.483 INFO      9.068 INFO
``load_buffers_mw``  reported                                         2.975 INFO      2.148 INFO      3.694 INFO
===================  ===============================================  ==============  ==============  ==============

ngspice printed these warnings and errors, which did not stop the run:

- ``Warning: redefinition of .subckt cml2cmos, ignored``
- ``Warning: redefinition of .subckt cml2cmos_core, ignored``

mmd, bench ``mmd``
~~~~~~~~~~~~~~~~~~

=======================  =================================  ===========  ===========  ===========
Figure                   Criterion                          tt           slow_cold    fast_hot
=======================  =================================  ===========  ===========  ===========
``ratio_errors_1g2``     exactly 0, N = 8 to 15 at 1.2 GHz  0 PASS       0 PASS       0 PASS
``ratio_errors_1g5``     exactly 0, N = 8 to 15 at 1.5 GHz  0 PASS       0 PASS       0 PASS
``fmax_1g5_ok``          exactly 1                          1 PASS       1 PASS       1 PASS
``mmd_start_cases``      exactly 40                         40 PASS      40 PASS      40 PASS
``mmd_start_failures``   exactly 0, every start state       0 PASS       0 PASS       0 PASS
``step_12_13_errors``    exactly 0                          0 PASS       0 PASS       0 PASS
``step_8_15_errors``     exactly 0                          0 PASS       0 PASS       0 PASS
``step_12_13_delay_ns``  reported                           0.8714 INFO  0.8757 INFO  0.867 INFO
``step_8_15_delay_ns``   reported                           3.064 INFO   3.075 INFO   3.068 INFO
``power_mw``             reported                           0.4905 INFO  0.3927 INFO  0.5283 INFO
=======================  =================================  ===========  ===========  ===========

calcnt, bench ``calcnt``
~~~~~~~~~~~~~~~~~~~~~~~~

===================  ====================================  ========  ==========  ==============
Figure               Criterion                             tt        slow_cold   fast_hot
===================  ====================================  ========  ==========  ==============
``count_errors``     exactly 0                             0 PASS    0 PASS      0 PASS
``count_1``          exactly 120                           120 PASS  120 PASS    120 PASS
``count_2``          exactly 120                           120 PASS  120 PASS    120 PASS
``count_3``          exactly 120                           120 PASS  120 PASS    120 PASS
``hold_drift``       exactly 0, state held after en falls  0 PASS    0 PASS      0 PASS
``idle_current_na``  reported                              199 INFO  48.38 INFO  1.998e+04 INFO
===================  ====================================  ========  ==========  ==============

vco, bench ``vco_tran``
~~~~~~~~~~~~~~~~~~~~~~~

=========================  ====================================================  ============  ============  ============
Figure                     Criterion                                             tt            slow_cold     fast_hot
=========================  ====================================================  ============  ============  ============
``band8_f_ghz``            reported, band 8 at 0.85 V                            2.361 INFO    2.511 INFO    2.23 INFO
``band15_low_f_ghz``       at most 2.34 (row ``range_low``), band 15 at 0.40 V   2.189 PASS    2.332 PASS    2.064 PASS
``band0_high_f_ghz``       at least 2.46 (row ``range_high``), band 0 at 1.30 V  2.609 PASS    2.761 PASS    2.469 PASS
``band8_vdiff_peak``       at least 0.1, oscillates                              0.5885 PASS   0.8447 PASS   0.3797 PASS
``band15_low_vdiff_peak``  at least 0.1, oscillates                              0.4928 PASS   0.721 PASS    0.294 PASS
``band0_high_vdiff_peak``  at least 0.1, oscillates                              0.7684 PASS   1.055 PASS    0.5292 PASS
``band8_power_mw``         reported                                              6.38 INFO     7.501 INFO    4.818 INFO
``band8_vds_pair_peak``    reported                                              0.9254 INFO   1.043 INFO    0.8008 INFO
``band8_varactor_min``     reported                                              -0.6159 INFO  -0.7409 INFO  -0.5511 INFO
``band8_bank_vdg_peak``    reported                                              1.291 INFO    1.414 INFO    1.132 INFO
=========================  ====================================================  ============  ============  ============

ngspice printed these warnings and errors, which did not stop the run:

- ``Warning: Dynamic gmin stepping failed``
- ``Warning: True gmin stepping failed``
- ``Warning: singular matrix:  check node xvco.xv_n4.p2``

VCO into divq, bench ``vco``
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

===================  ===================================================================  ==========  ==========  ==========
Figure               Criterion                                                            tt          slow_cold   fast_hot
===================  ===================================================================  ==========  ==========  ==========
``drive_margin_db``  at least 6 (row ``divider_drive``), every band code, 0.40 to 1.30 V  11.87 PASS  13.99 PASS  6.987 PASS
``drive_least_mv``   reported, largest least dividing swing a side                        62.95 INFO  72.33 INFO  66.85 INFO
``swing_min_mv``     reported, smallest VCO swing a side                                  246.8 INFO  362.1 INFO  149.4 INFO
``f_min_ghz``        at most 2.34 (row ``range_low``)                                     2.189 PASS  2.332 PASS  2.064 PASS
``f_max_ghz``        at least 2.46 (row ``range_high``)                                   2.609 PASS  2.763 PASS  2.469 PASS
===================  ===================================================================  ==========  ==========  ==========

ngspice printed these warnings and errors, which did not stop the run:

- ``Warning: Dynamic gmin stepping failed``
- ``Warning: True gmin stepping failed``
- ``Warning: singular matrix:  check node xvco.xv_p0.p2``

Runs
----

Each run's ngspice log is kept in ``build/crossings/``.

=======================  =========  =======  =======
Run                      Corner     CPU (s)  ngspice
=======================  =========  =======  =======
``vco-drive``            tt         285.8    done
``vco-drive``            slow_cold  316.2    done
``vco-drive``            fast_hot   275.1    done
``mmd``                  tt         390.1    done
``mmd``                  slow_cold  396.3    done
``mmd``                  fast_hot   349.4    done
``cp``                   tt         423.8    done
``cp``                   slow_cold  228.9    done
``cp``                   fast_hot   387.1    done
``calcnt``               tt         122.4    done
``calcnt``               slow_cold  115.2    done
``calcnt``               fast_hot   107.0    done
``pfd``                  tt         8.9      done
``pfd``                  slow_cold  10.4     done
``pfd``                  fast_hot   13.0     done
``div2``                 tt         34.7     done
``div2``                 slow_cold  34.0     done
``div2``                 fast_hot   33.6     done
``cp_pulse``             tt         700.1    done
``cp_pulse``             slow_cold  513.0    done
``cp_pulse``             fast_hot   664.2    done
``vco_tran-band8``       tt         5.3      done
``vco_tran-band15_low``  tt         5.3      done
``vco_tran-band0_high``  tt         5.1      done
``vco_tran-band8``       slow_cold  7.4      done
``vco_tran-band15_low``  slow_cold  7.2      done
``vco_tran-band0_high``  slow_cold  5.8      done
``vco_tran-band8``       fast_hot   6.2      done
``vco_tran-band15_low``  fast_hot   5.2      done
``vco_tran-band0_high``  fast_hot   5.0      done
``divq``                 tt         5.3      done
``divq``                 slow_cold  4.9      done
``divq``                 fast_hot   4.7      done
``bias``                 tt         2.5      done
``bias``                 slow_cold  3.7      done
``bias``                 fast_hot   2.5      done
``refbuf``               tt         0.7      done
``refbuf``               slow_cold  0.7      done
``refbuf``               fast_hot   0.7      done
=======================  =========  =======  =======
