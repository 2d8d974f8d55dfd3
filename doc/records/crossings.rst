Benches at the crossings
========================

Written by tools/crossings.tcl (make crossings) on commit c7b016d from one run of
``signoff sim build/crossings/lasmira_crossings.toml headroom gmdc v2pole startup loopgain modestep cg s11 iip3 --samples 0 -j 5``,
with lasmira_gm, lasmira_quad, lasmira_lo_ac, lasmira_load, lasmira_bias, lasmira_mode extracted from their layouts and the other blocks schematic, no
mismatch. Every row of these benches is judged at each crossing below, including rows
that the specification states at other corners only.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - vdd (V)
     - temperature (C)
     - res and cap
   * - ss_cold_fast_passives
     - ss
     - 1.62
     - -40
     - low
   * - ss_hot_fast_passives
     - ss
     - 1.62
     - 85
     - low
   * - ff_hot_low_supply
     - ff
     - 1.62
     - 85
     - low
   * - ff_cold_slow_passives
     - ff
     - 1.98
     - -40
     - high
   * - ff_hot_slow_passives
     - ff
     - 1.98
     - 85
     - high
   * - tt_cold_low_supply
     - tt
     - 1.62
     - -40
     - typical
   * - tt_cold_high_supply
     - tt
     - 1.98
     - -40
     - typical
   * - tt_hot_low_supply
     - tt
     - 1.62
     - 85
     - typical
   * - tt_hot_high_supply
     - tt
     - 1.98
     - 85
     - typical

Rows
----

::

   row cg_0g9_hl, met on the schematic: 8.07603 dB (at least 5) at ff_hot_low_supply frf=900000000.0 hl=1; 9 values from 8.076 to 12.984
   row cg_2g4_hl, met on the schematic: 7.9399 dB (at least 5) at ff_hot_low_supply frf=2400000000.0 hl=1; 9 values from 7.9399 to 12.882
   row cg_0g9_lp, met on the schematic: 8.77989 dB (at least 5) at ff_hot_low_supply frf=900000000.0 hl=0; 9 values from 8.7799 to 13.14
   row cg_2g4_lp, met on the schematic: 8.45087 dB (at least 5) at ff_hot_low_supply frf=2400000000.0 hl=0; 9 values from 8.4509 to 12.992
   row iip3_hl, met on the schematic: 2.8676 dBm (at least 0) at ff_cold_slow_passives; 9 values from 2.8676 to 9.9805
   row iip3_tt_stretch, missed on the schematic: 2.8676 dBm (at least 6) at ff_cold_slow_passives; 9 values from 2.8676 to 9.9805, 5 outside
   row s11_hl, met on the schematic: -10.9232 dB (at most -7) at ss_cold_fast_passives; 9 values from -16.209 to -10.923
   row startup, met on the schematic: 1.073 us (at most 2) at ss_cold_fast_passives temp=-40 vdd=1.62; 36 values from 0.30889 to 1.073
   row bias_loop_gain, met: 0.666183 V/V (at most 0.8) at ss_hot_fast_passives; 9 values from 0.56065 to 0.66618
   row headroom, missed on the schematic: -15.9299 mV (at least 50) at ss_hot_fast_passives hl=0; 18 values from -15.93 to 159.71, 2 outside
   row aux_cubic_null, met on the schematic: 6.01962 dB (at least 6) at ff_cold_slow_passives hl=1; 9 values from 6.0196 to 27.702
   row v2_pole, met on the schematic: 11.9871 GHz (at least 10) at ss_hot_fast_passives hl=0; 18 values from 11.987 to 21.74
   row cg_2g4_hl_ff_hot_low_supply, met on the schematic: 7.9399 dB (at least 5) at ff_hot_low_supply frf=2400000000.0 hl=1 vdd=1.62; 9 values from 7.9399 to 12.582
   row iip3_ff_hot_low_supply, met on the schematic: 2.6555 dBm (at least 0) at ff_cold_slow_passives vdd=1.62; 9 values from 2.6555 to 9.9805
   row headroom_ff_hot_low_supply, missed on the schematic: -15.9299 mV (at least 50) at ss_hot_fast_passives hl=0 vdd=1.62; 18 values from -15.93 to 107.09, 2 outside
   row mode_settle, met on the schematic: 0.138021 us (at most 1) at ff_cold_slow_passives; 9 values from 0.073838 to 0.13802

Runs that failed
----------------

None.

Figures
-------

::

   cg ss_cold_fast_passives frf=900000000.0 hl=1: cg_db=11.747
   cg ss_hot_fast_passives frf=900000000.0 hl=1: cg_db=9.1652
   cg ff_hot_low_supply frf=900000000.0 hl=1: cg_db=8.076
   cg ff_cold_slow_passives frf=900000000.0 hl=1: cg_db=12.894
   cg ff_hot_slow_passives frf=900000000.0 hl=1: cg_db=10.747
   cg tt_cold_low_supply frf=900000000.0 hl=1: cg_db=12.694
   cg tt_cold_high_supply frf=900000000.0 hl=1: cg_db=12.984
   cg tt_hot_low_supply frf=900000000.0 hl=1: cg_db=11.393
   cg tt_hot_high_supply frf=900000000.0 hl=1: cg_db=11.93
   cg ss_cold_fast_passives frf=2400000000.0 hl=1: cg_db=11.649
   cg ss_hot_fast_passives frf=2400000000.0 hl=1: cg_db=8.9533
   cg ff_hot_low_supply frf=2400000000.0 hl=1: cg_db=7.9399
   cg ff_cold_slow_passives frf=2400000000.0 hl=1: cg_db=12.777
   cg ff_hot_slow_passives frf=2400000000.0 hl=1: cg_db=10.584
   cg tt_cold_low_supply frf=2400000000.0 hl=1: cg_db=12.582
   cg tt_cold_high_supply frf=2400000000.0 hl=1: cg_db=12.882
   cg tt_hot_low_supply frf=2400000000.0 hl=1: cg_db=11.22
   cg tt_hot_high_supply frf=2400000000.0 hl=1: cg_db=11.789
   cg ss_cold_fast_passives frf=900000000.0 hl=0: cg_db=12.151
   cg ss_hot_fast_passives frf=900000000.0 hl=0: cg_db=9.0563
   cg ff_hot_low_supply frf=900000000.0 hl=0: cg_db=8.7799
   cg ff_cold_slow_passives frf=900000000.0 hl=0: cg_db=12.852
   cg ff_hot_slow_passives frf=900000000.0 hl=0: cg_db=11.168
   cg tt_cold_low_supply frf=900000000.0 hl=0: cg_db=12.926
   cg tt_cold_high_supply frf=900000000.0 hl=0: cg_db=13.14
   cg tt_hot_low_supply frf=900000000.0 hl=0: cg_db=11.736
   cg tt_hot_high_supply frf=900000000.0 hl=0: cg_db=12.226
   cg ss_cold_fast_passives frf=2400000000.0 hl=0: cg_db=12.003
   cg ss_hot_fast_passives frf=2400000000.0 hl=0: cg_db=8.5485
   cg ff_hot_low_supply frf=2400000000.0 hl=0: cg_db=8.4509
   cg ff_cold_slow_passives frf=2400000000.0 hl=0: cg_db=12.692
   cg ff_hot_slow_passives frf=2400000000.0 hl=0: cg_db=10.896
   cg tt_cold_low_supply frf=2400000000.0 hl=0: cg_db=12.764
   cg tt_cold_high_supply frf=2400000000.0 hl=0: cg_db=12.992
   cg tt_hot_low_supply frf=2400000000.0 hl=0: cg_db=11.389
   cg tt_hot_high_supply frf=2400000000.0 hl=0: cg_db=11.971
   iip3 ss_cold_fast_passives: p1_dbv=-21.359, p2_dbv=-21.402, p_im_dbv=-79.782, iip3_dbm=9.2117, quad_p1_dbv=-64.602, quad_p2_dbv=-64.609, quad_p_im_dbv=-131.38, quad_iip3_dbm=13.391
   iip3 ss_hot_fast_passives: p1_dbv=-23.422, p2_dbv=-23.458, p_im_dbv=-78.074, iip3_dbm=7.3259, quad_p1_dbv=-65.687, quad_p2_dbv=-65.697, quad_p_im_dbv=-143.9, quad_iip3_dbm=19.105
   iip3 ff_hot_low_supply: p1_dbv=-24.164, p2_dbv=-24.197, p_im_dbv=-84.125, iip3_dbm=9.9805, quad_p1_dbv=-66.204, quad_p2_dbv=-66.212, quad_p_im_dbv=-139.49, quad_iip3_dbm=16.644
   iip3 ff_cold_slow_passives: p1_dbv=-19.451, p2_dbv=-19.535, p_im_dbv=-65.186, iip3_dbm=2.8676, quad_p1_dbv=-64.847, quad_p2_dbv=-64.856, quad_p_im_dbv=-116.42, quad_iip3_dbm=5.7859
   iip3 ff_hot_slow_passives: p1_dbv=-20.909, p2_dbv=-20.989, p_im_dbv=-71.728, iip3_dbm=5.4094, quad_p1_dbv=-65.824, quad_p2_dbv=-65.839, quad_p_im_dbv=-125.75, quad_iip3_dbm=9.963
   iip3 tt_cold_low_supply: p1_dbv=-20.162, p2_dbv=-20.225, p_im_dbv=-71.451, iip3_dbm=5.6446, quad_p1_dbv=-64.67, quad_p2_dbv=-64.678, quad_p_im_dbv=-122.99, quad_iip3_dbm=9.1625
   iip3 tt_cold_high_supply: p1_dbv=-20.002, p2_dbv=-20.064, p_im_dbv=-71.671, iip3_dbm=5.8347, quad_p1_dbv=-64.469, quad_p2_dbv=-64.475, quad_p_im_dbv=-122.77, quad_iip3_dbm=9.1521
   iip3 tt_hot_low_supply: p1_dbv=-21.117, p2_dbv=-21.177, p_im_dbv=-72.09, iip3_dbm=5.4867, quad_p1_dbv=-65.178, quad_p2_dbv=-65.194, quad_p_im_dbv=-133.88, quad_iip3_dbm=14.353
   iip3 tt_hot_high_supply: p1_dbv=-20.731, p2_dbv=-20.793, p_im_dbv=-73.492, iip3_dbm=6.3801, quad_p1_dbv=-64.835, quad_p2_dbv=-64.85, quad_p_im_dbv=-134.58, quad_iip3_dbm=14.872
   s11 ss_cold_fast_passives: s11_max_db=-10.923, v2_phase_deg=-7.6299, quad_gm_ms=24.748
   s11 ss_hot_fast_passives: s11_max_db=-13.736, v2_phase_deg=-9.0594, quad_gm_ms=17.89
   s11 ff_hot_low_supply: s11_max_db=-13.663, v2_phase_deg=-7.3773, quad_gm_ms=18.434
   s11 ff_cold_slow_passives: s11_max_db=-13.474, v2_phase_deg=-6.4108, quad_gm_ms=21.568
   s11 ff_hot_slow_passives: s11_max_db=-16.209, v2_phase_deg=-7.9112, quad_gm_ms=18.429
   s11 tt_cold_low_supply: s11_max_db=-11.598, v2_phase_deg=-7.3243, quad_gm_ms=24.188
   s11 tt_cold_high_supply: s11_max_db=-11.174, v2_phase_deg=-7.0304, quad_gm_ms=25.333
   s11 tt_hot_low_supply: s11_max_db=-13.016, v2_phase_deg=-8.8148, quad_gm_ms=21.203
   s11 tt_hot_high_supply: s11_max_db=-12.145, v2_phase_deg=-7.8889, quad_gm_ms=23.745
   startup ss_cold_fast_passives temp=-40 vdd=1.62: degen_op_mv=86.606, settle_us=1.073
   startup ss_cold_fast_passives temp=-40 vdd=1.98: degen_op_mv=86.599, settle_us=0.45434
   startup ss_cold_fast_passives temp=85 vdd=1.62: degen_op_mv=137.23, settle_us=0.62248
   startup ss_cold_fast_passives temp=85 vdd=1.98: degen_op_mv=135.47, settle_us=0.38034
   startup ss_hot_fast_passives temp=-40 vdd=1.62: degen_op_mv=86.606, settle_us=1.073
   startup ss_hot_fast_passives temp=-40 vdd=1.98: degen_op_mv=86.599, settle_us=0.45434
   startup ss_hot_fast_passives temp=85 vdd=1.62: degen_op_mv=137.23, settle_us=0.62248
   startup ss_hot_fast_passives temp=85 vdd=1.98: degen_op_mv=135.47, settle_us=0.38034
   startup ff_hot_low_supply temp=-40 vdd=1.62: degen_op_mv=81.858, settle_us=0.74391
   startup ff_hot_low_supply temp=-40 vdd=1.98: degen_op_mv=81.982, settle_us=0.36382
   startup ff_hot_low_supply temp=85 vdd=1.62: degen_op_mv=126.41, settle_us=0.49024
   startup ff_hot_low_supply temp=85 vdd=1.98: degen_op_mv=125.61, settle_us=0.30889
   startup ff_cold_slow_passives temp=-40 vdd=1.62: degen_op_mv=70.054, settle_us=0.8102
   startup ff_cold_slow_passives temp=-40 vdd=1.98: degen_op_mv=70.316, settle_us=0.42072
   startup ff_cold_slow_passives temp=85 vdd=1.62: degen_op_mv=102.3, settle_us=0.53841
   startup ff_cold_slow_passives temp=85 vdd=1.98: degen_op_mv=102.31, settle_us=0.35352
   startup ff_hot_slow_passives temp=-40 vdd=1.62: degen_op_mv=70.054, settle_us=0.8102
   startup ff_hot_slow_passives temp=-40 vdd=1.98: degen_op_mv=70.316, settle_us=0.42072
   startup ff_hot_slow_passives temp=85 vdd=1.62: degen_op_mv=102.3, settle_us=0.53841
   startup ff_hot_slow_passives temp=85 vdd=1.98: degen_op_mv=102.31, settle_us=0.35352
   startup tt_cold_low_supply temp=-40 vdd=1.62: degen_op_mv=76.54, settle_us=0.92159
   startup tt_cold_low_supply temp=-40 vdd=1.98: degen_op_mv=76.718, settle_us=0.43609
   startup tt_cold_low_supply temp=85 vdd=1.62: degen_op_mv=115.17, settle_us=0.58216
   startup tt_cold_low_supply temp=85 vdd=1.98: degen_op_mv=114.84, settle_us=0.36555
   startup tt_cold_high_supply temp=-40 vdd=1.62: degen_op_mv=76.54, settle_us=0.92159
   startup tt_cold_high_supply temp=-40 vdd=1.98: degen_op_mv=76.718, settle_us=0.43609
   startup tt_cold_high_supply temp=85 vdd=1.62: degen_op_mv=115.17, settle_us=0.58216
   startup tt_cold_high_supply temp=85 vdd=1.98: degen_op_mv=114.84, settle_us=0.36555
   startup tt_hot_low_supply temp=-40 vdd=1.62: degen_op_mv=76.54, settle_us=0.92159
   startup tt_hot_low_supply temp=-40 vdd=1.98: degen_op_mv=76.718, settle_us=0.43609
   startup tt_hot_low_supply temp=85 vdd=1.62: degen_op_mv=115.17, settle_us=0.58216
   startup tt_hot_low_supply temp=85 vdd=1.98: degen_op_mv=114.84, settle_us=0.36555
   startup tt_hot_high_supply temp=-40 vdd=1.62: degen_op_mv=76.54, settle_us=0.92159
   startup tt_hot_high_supply temp=-40 vdd=1.98: degen_op_mv=76.718, settle_us=0.43609
   startup tt_hot_high_supply temp=85 vdd=1.62: degen_op_mv=115.17, settle_us=0.58216
   startup tt_hot_high_supply temp=85 vdd=1.98: degen_op_mv=114.84, settle_us=0.36555
   loopgain ss_cold_fast_passives: dc_error_mv=1.8496e-10, degen_mv=86.606, t_dc=0.61089, f_peak_hz=10, t_peak=0.61089
   loopgain ss_hot_fast_passives: dc_error_mv=5.278e-10, degen_mv=137.23, t_dc=0.66618, f_peak_hz=10, t_peak=0.66618
   loopgain ff_hot_low_supply: dc_error_mv=9.1194e-10, degen_mv=126.4, t_dc=0.648, f_peak_hz=10, t_peak=0.648
   loopgain ff_cold_slow_passives: dc_error_mv=2.0052e-09, degen_mv=70.316, t_dc=0.56065, f_peak_hz=10, t_peak=0.56065
   loopgain ff_hot_slow_passives: dc_error_mv=5.3846e-11, degen_mv=102.31, t_dc=0.59505, f_peak_hz=10, t_peak=0.59505
   loopgain tt_cold_low_supply: dc_error_mv=3.8935e-10, degen_mv=76.541, t_dc=0.58154, f_peak_hz=10, t_peak=0.58154
   loopgain tt_cold_high_supply: dc_error_mv=1.0502e-09, degen_mv=76.718, t_dc=0.57939, f_peak_hz=10, t_peak=0.57939
   loopgain tt_hot_low_supply: dc_error_mv=4.2533e-10, degen_mv=115.17, t_dc=0.62666, f_peak_hz=10, t_peak=0.62666
   loopgain tt_hot_high_supply: dc_error_mv=1.7253e-10, degen_mv=114.84, t_dc=0.61901, f_peak_hz=10, t_peak=0.61901
   headroom ss_cold_fast_passives hl=0: bias_headroom_mv=-28.539, headroom_mv=107.09
   headroom ss_cold_fast_passives hl=1: bias_headroom_mv=-28.539, headroom_mv=101.41
   headroom ss_hot_fast_passives hl=0: bias_headroom_mv=-98.581, headroom_mv=-15.93
   headroom ss_hot_fast_passives hl=1: bias_headroom_mv=-98.581, headroom_mv=-5.7422
   headroom ff_hot_low_supply hl=0: bias_headroom_mv=-31.323, headroom_mv=58.707
   headroom ff_hot_low_supply hl=1: bias_headroom_mv=-31.323, headroom_mv=63.948
   headroom ff_cold_slow_passives hl=0: bias_headroom_mv=60.77, headroom_mv=83.296
   headroom ff_cold_slow_passives hl=1: bias_headroom_mv=60.77, headroom_mv=89.279
   headroom ff_hot_slow_passives hl=0: bias_headroom_mv=94.574, headroom_mv=144.27
   headroom ff_hot_slow_passives hl=1: bias_headroom_mv=94.574, headroom_mv=129.98
   headroom tt_cold_low_supply hl=0: bias_headroom_mv=49.508, headroom_mv=99.73
   headroom tt_cold_low_supply hl=1: bias_headroom_mv=49.508, headroom_mv=87.476
   headroom tt_cold_high_supply hl=0: bias_headroom_mv=71.851, headroom_mv=90.668
   headroom tt_cold_high_supply hl=1: bias_headroom_mv=71.851, headroom_mv=79.129
   headroom tt_hot_low_supply hl=0: bias_headroom_mv=15.76, headroom_mv=90.702
   headroom tt_hot_low_supply hl=1: bias_headroom_mv=15.76, headroom_mv=97.007
   headroom tt_hot_high_supply hl=0: bias_headroom_mv=116.78, headroom_mv=159.71
   headroom tt_hot_high_supply hl=1: bias_headroom_mv=116.78, headroom_mv=148.24
   gmdc ss_cold_fast_passives hl=1: i1q_ma=4.1841, i3q_ma=2.9178, iip3_dc_dbm=23.636, cubic_null_db=27.65
   gmdc ss_hot_fast_passives hl=1: i1q_ma=6.0307, i3q_ma=4.164, iip3_dc_dbm=18.162, cubic_null_db=20.954
   gmdc ff_hot_low_supply hl=1: i1q_ma=5.368, i3q_ma=3.4918, iip3_dc_dbm=21.392, cubic_null_db=27.702
   gmdc ff_cold_slow_passives hl=1: i1q_ma=2.5802, i3q_ma=1.802, iip3_dc_dbm=9.3895, cubic_null_db=6.0196
   gmdc ff_hot_slow_passives hl=1: i1q_ma=3.4443, i3q_ma=2.3766, iip3_dc_dbm=13.508, cubic_null_db=10.66
   gmdc tt_cold_low_supply hl=1: i1q_ma=3.1387, i3q_ma=2.164, iip3_dc_dbm=13.077, cubic_null_db=10.803
   gmdc tt_cold_high_supply hl=1: i1q_ma=3.2121, i3q_ma=2.232, iip3_dc_dbm=13.998, cubic_null_db=11.403
   gmdc tt_hot_low_supply hl=1: i1q_ma=4.3996, i3q_ma=3.1095, iip3_dc_dbm=19.691, cubic_null_db=26.808
   gmdc tt_hot_high_supply hl=1: i1q_ma=4.4885, i3q_ma=3.2115, iip3_dc_dbm=20.201, cubic_null_db=20.717
   v2pole ss_cold_fast_passives hl=0: c_v2_ff=249.45, v2_pole_ghz=14.021
   v2pole ss_cold_fast_passives hl=1: c_v2_ff=259.77, v2_pole_ghz=18.764
   v2pole ss_hot_fast_passives hl=0: c_v2_ff=255.74, v2_pole_ghz=11.987
   v2pole ss_hot_fast_passives hl=1: c_v2_ff=268.13, v2_pole_ghz=16.614
   v2pole ff_hot_low_supply hl=0: c_v2_ff=232.68, v2_pole_ghz=13.651
   v2pole ff_hot_low_supply hl=1: c_v2_ff=242.53, v2_pole_ghz=19.453
   v2pole ff_cold_slow_passives hl=0: c_v2_ff=220.9, v2_pole_ghz=15.956
   v2pole ff_cold_slow_passives hl=1: c_v2_ff=228.07, v2_pole_ghz=21.74
   v2pole ff_hot_slow_passives hl=0: c_v2_ff=226.64, v2_pole_ghz=12.929
   v2pole ff_hot_slow_passives hl=1: c_v2_ff=234.4, v2_pole_ghz=17.642
   v2pole tt_cold_low_supply hl=0: c_v2_ff=238.15, v2_pole_ghz=14.412
   v2pole tt_cold_low_supply hl=1: c_v2_ff=247.03, v2_pole_ghz=19.21
   v2pole tt_cold_high_supply hl=0: c_v2_ff=232.79, v2_pole_ghz=15.15
   v2pole tt_cold_high_supply hl=1: c_v2_ff=240.56, v2_pole_ghz=20.208
   v2pole tt_hot_low_supply hl=0: c_v2_ff=241.18, v2_pole_ghz=12.611
   v2pole tt_hot_low_supply hl=1: c_v2_ff=250.6, v2_pole_ghz=16.915
   v2pole tt_hot_high_supply hl=0: c_v2_ff=234.78, v2_pole_ghz=13.692
   v2pole tt_hot_high_supply hl=1: c_v2_ff=242.95, v2_pole_ghz=18.067
   cg ss_cold_fast_passives frf=2400000000.0 hl=1 vdd=1.62: cg_db=11.649
   cg ss_hot_fast_passives frf=2400000000.0 hl=1 vdd=1.62: cg_db=8.9533
   cg ff_hot_low_supply frf=2400000000.0 hl=1 vdd=1.62: cg_db=7.9399
   cg ff_cold_slow_passives frf=2400000000.0 hl=1 vdd=1.62: cg_db=12.024
   cg ff_hot_slow_passives frf=2400000000.0 hl=1 vdd=1.62: cg_db=9.9539
   cg tt_cold_low_supply frf=2400000000.0 hl=1 vdd=1.62: cg_db=12.582
   cg tt_cold_high_supply frf=2400000000.0 hl=1 vdd=1.62: cg_db=12.582
   cg tt_hot_low_supply frf=2400000000.0 hl=1 vdd=1.62: cg_db=11.22
   cg tt_hot_high_supply frf=2400000000.0 hl=1 vdd=1.62: cg_db=11.22
   iip3 ss_cold_fast_passives vdd=1.62: p1_dbv=-21.359, p2_dbv=-21.402, p_im_dbv=-79.782, iip3_dbm=9.2117, quad_p1_dbv=-64.602, quad_p2_dbv=-64.609, quad_p_im_dbv=-131.38, quad_iip3_dbm=13.391
   iip3 ss_hot_fast_passives vdd=1.62: p1_dbv=-23.422, p2_dbv=-23.458, p_im_dbv=-78.074, iip3_dbm=7.3259, quad_p1_dbv=-65.687, quad_p2_dbv=-65.697, quad_p_im_dbv=-143.9, quad_iip3_dbm=19.105
   iip3 ff_hot_low_supply vdd=1.62: p1_dbv=-24.164, p2_dbv=-24.197, p_im_dbv=-84.125, iip3_dbm=9.9805, quad_p1_dbv=-66.204, quad_p2_dbv=-66.212, quad_p_im_dbv=-139.49, quad_iip3_dbm=16.644
   iip3 ff_cold_slow_passives vdd=1.62: p1_dbv=-20.001, p2_dbv=-20.085, p_im_dbv=-65.312, iip3_dbm=2.6555, quad_p1_dbv=-65.443, quad_p2_dbv=-65.452, quad_p_im_dbv=-117.64, quad_iip3_dbm=6.0982
   iip3 ff_hot_slow_passives vdd=1.62: p1_dbv=-21.349, p2_dbv=-21.428, p_im_dbv=-72.21, iip3_dbm=5.4304, quad_p1_dbv=-66.303, quad_p2_dbv=-66.317, quad_p_im_dbv=-127.1, quad_iip3_dbm=10.401
   iip3 tt_cold_low_supply vdd=1.62: p1_dbv=-20.162, p2_dbv=-20.225, p_im_dbv=-71.451, iip3_dbm=5.6446, quad_p1_dbv=-64.67, quad_p2_dbv=-64.678, quad_p_im_dbv=-122.99, quad_iip3_dbm=9.1625
   iip3 tt_cold_high_supply vdd=1.62: p1_dbv=-20.162, p2_dbv=-20.225, p_im_dbv=-71.451, iip3_dbm=5.6446, quad_p1_dbv=-64.67, quad_p2_dbv=-64.678, quad_p_im_dbv=-122.99, quad_iip3_dbm=9.1625
   iip3 tt_hot_low_supply vdd=1.62: p1_dbv=-21.117, p2_dbv=-21.177, p_im_dbv=-72.09, iip3_dbm=5.4867, quad_p1_dbv=-65.178, quad_p2_dbv=-65.194, quad_p_im_dbv=-133.88, quad_iip3_dbm=14.353
   iip3 tt_hot_high_supply vdd=1.62: p1_dbv=-21.117, p2_dbv=-21.177, p_im_dbv=-72.09, iip3_dbm=5.4867, quad_p1_dbv=-65.178, quad_p2_dbv=-65.194, quad_p_im_dbv=-133.88, quad_iip3_dbm=14.353
   headroom ss_cold_fast_passives hl=0 vdd=1.62: bias_headroom_mv=-28.539, headroom_mv=107.09
   headroom ss_cold_fast_passives hl=1 vdd=1.62: bias_headroom_mv=-28.539, headroom_mv=101.41
   headroom ss_hot_fast_passives hl=0 vdd=1.62: bias_headroom_mv=-98.581, headroom_mv=-15.93
   headroom ss_hot_fast_passives hl=1 vdd=1.62: bias_headroom_mv=-98.581, headroom_mv=-5.7422
   headroom ff_hot_low_supply hl=0 vdd=1.62: bias_headroom_mv=-31.323, headroom_mv=58.707
   headroom ff_hot_low_supply hl=1 vdd=1.62: bias_headroom_mv=-31.323, headroom_mv=63.948
   headroom ff_cold_slow_passives hl=0 vdd=1.62: bias_headroom_mv=46.486, headroom_mv=82.066
   headroom ff_cold_slow_passives hl=1 vdd=1.62: bias_headroom_mv=46.486, headroom_mv=82.992
   headroom ff_hot_slow_passives hl=0 vdd=1.62: bias_headroom_mv=73.111, headroom_mv=87.386
   headroom ff_hot_slow_passives hl=1 vdd=1.62: bias_headroom_mv=73.111, headroom_mv=87.445
   headroom tt_cold_low_supply hl=0 vdd=1.62: bias_headroom_mv=49.508, headroom_mv=99.73
   headroom tt_cold_low_supply hl=1 vdd=1.62: bias_headroom_mv=49.508, headroom_mv=87.476
   headroom tt_cold_high_supply hl=0 vdd=1.62: bias_headroom_mv=49.508, headroom_mv=99.73
   headroom tt_cold_high_supply hl=1 vdd=1.62: bias_headroom_mv=49.508, headroom_mv=87.476
   headroom tt_hot_low_supply hl=0 vdd=1.62: bias_headroom_mv=15.76, headroom_mv=90.702
   headroom tt_hot_low_supply hl=1 vdd=1.62: bias_headroom_mv=15.76, headroom_mv=97.007
   headroom tt_hot_high_supply hl=0 vdd=1.62: bias_headroom_mv=15.76, headroom_mv=90.702
   headroom tt_hot_high_supply hl=1 vdd=1.62: bias_headroom_mv=15.76, headroom_mv=97.007
   modestep ss_cold_fast_passives: mode_settle_us=0.10613
   modestep ss_hot_fast_passives: mode_settle_us=0.073838
   modestep ff_hot_low_supply: mode_settle_us=0.089463
   modestep ff_cold_slow_passives: mode_settle_us=0.13802
   modestep ff_hot_slow_passives: mode_settle_us=0.12248
   modestep tt_cold_low_supply: mode_settle_us=0.12688
   modestep tt_cold_high_supply: mode_settle_us=0.12392
   modestep tt_hot_low_supply: mode_settle_us=0.10781
   modestep tt_hot_high_supply: mode_settle_us=0.11106
