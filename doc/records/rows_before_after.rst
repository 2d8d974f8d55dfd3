Rows before and after the bias and IF common-mode changes
=========================================================

Written by tools/rows_record.tcl. Old: the CI run of 31fd2b4 as the datasheet of cd59f71 gives it (six drawn cells, before the loop and the bias sized for matching); the cells' own rows from signoff run of their configurations on cd59f71. New: the CI run of 2174aff (seven drawn cells). Each figure is
the worst at that corner over the row's points and mismatch seeds; a dash marks a corner
where the row does not run, and lasmira_cmfb is new. Every drawn cell is extracted
(lasmira_lpk lumped), and the rows model_cg_error and iip2_model come from the model.

.. list-table:: Mixer rows
   :header-rows: 1

   * - row
     - limit
     - tt, old
     - tt, new
     - ss_cold, old
     - ss_cold, new
   * - function_tt
     - at least 5 dB
     - 12.1
     - 11.9
     - —
     - —
   * - cg_0g9_hl
     - at least 5 dB
     - 12.2
     - 12.0
     - 13.1
     - 13.1
   * - cg_2g4_hl
     - at least 5 dB
     - 12.1
     - 11.9
     - 13.0
     - 12.9
   * - cg_0g9_lp
     - at least 5 dB
     - 12.6
     - 12.4
     - 13.2
     - 13.1
   * - cg_2g4_lp
     - at least 5 dB
     - 12.4
     - 12.2
     - 12.9
     - 12.9
   * - iip3_hl
     - at least 0 dBm
     - 7.38
     - 6.31
     - 3.94
     - 4.56
   * - iip3_mismatch
     - at least 0 dBm
     - 5.80 (worst of 6 seeds)
     - 5.91 (worst of 6 seeds)
     - —
     - —
   * - iip3_tt_stretch
     - at least 6 dBm (stretch)
     - 7.38
     - 6.31
     - —
     - —
   * - iip2_model
     - at least 40 dBm
     - 68.6 (worst of 12 seeds)
     - 73.2 (worst of 12 seeds)
     - —
     - —
   * - s11_hl
     - at most -7 dB
     - -11.9
     - -12.2
     - -13.4
     - -13.5
   * - power_hl
     - at most 19 mW
     - 15.1
     - 15.9
     - —
     - —
   * - power_lp
     - at most 15 mW
     - 11.6
     - 12.5
     - —
     - —
   * - startup
     - at most 2 us
     - 0.922 (worst of 4 points)
     - 1.28 (worst of 4 points)
     - 1.14 (worst of 4 points)
     - 1.60 (worst of 4 points)
   * - startup_mismatch
     - at most 2 us
     - 0.991 (worst of 12 seeds)
     - 1.32 (worst of 12 seeds)
     - —
     - —
   * - bias_loop_gain
     - at most 0.8 V/V
     - 0.604
     - 0.460
     - 0.572
     - 0.431
   * - model_cg_error
     - at most 1 dB
     - 0.595
     - 0.450
     - —
     - —
   * - nf_dsb_estimate
     - at most 14 dB (stretch)
     - 8.92
     - 8.39
     - —
     - —
   * - headroom
     - at least 50 mV
     - 127 (worst of 2 points)
     - 105 (worst of 2 points)
     - 68.9 (worst of 2 points)
     - 82.2 (worst of 2 points)
   * - headroom_mismatch
     - at least 50 mV
     - 58.4 (worst of 2 points by 6 seeds)
     - 82.4 (worst of 2 points by 6 seeds)
     - —
     - 60.3 (worst of 2 points by 6 seeds)
   * - power_hl_mismatch
     - at most 19 mW
     - new row
     - 17.0 (worst of 12 seeds)
     - new row
     - —
   * - power_lp_mismatch
     - at most 15 mW
     - new row
     - 13.3 (worst of 12 seeds)
     - new row
     - —
   * - aux_cubic_null
     - at least 6 dB
     - 18.7
     - 17.9
     - 13.4
     - 9.75
   * - v2_pole
     - at least 10 GHz
     - 14.0 (worst of 2 points)
     - 13.9 (worst of 2 points)
     - 12.1 (worst of 2 points)
     - 12.2 (worst of 2 points)
   * - cg_2g4_hl_ff_hot_low_supply
     - at least 5 dB
     - —
     - —
     - —
     - —
   * - iip3_ff_hot_low_supply
     - at least 0 dBm
     - —
     - —
     - —
     - —
   * - headroom_ff_hot_low_supply
     - at least 50 mV
     - —
     - —
     - —
     - —
   * - pd_current
     - at most 1 uA
     - 0.00346 (worst of 2 points)
     - 0.00333 (worst of 2 points)
     - 0.00569 (worst of 2 points)
     - 0.00571 (worst of 2 points)
   * - wake
     - at most 2 us
     - 0.500
     - 0.719
     - 1.13
     - 1.65
   * - stress_excess
     - at most 20 mV
     - 0.670
     - 4.21
     - 0.970
     - 3.11
   * - cm_loop_gain
     - at least 26 dB
     - new row
     - 42.0 (worst of 2 points)
     - new row
     - 38.2 (worst of 2 points)
   * - cm_phase_margin
     - at least 60 deg
     - new row
     - 66.6 (worst of 2 points)
     - new row
     - 70.0 (worst of 2 points)
   * - mode_settle
     - at most 1 us
     - 0.111
     - 0.0637
     - 0.194
     - 0.172

.. list-table:: Cells' own rows
   :header-rows: 1

   * - cell
     - row
     - limit
     - tt, old
     - tt, new
     - ss_cold, old
     - ss_cold, new
   * - lasmira_bias
     - startup
     - at most 2 us
     - 0.339
     - 0.503
     - 0.943
     - 1.24
   * - lasmira_load
     - if_pole
     - at least 100 MHz
     - 174
     - 171
     - —
     - —
   * - lasmira_cmfb
     - cm_phase_margin
     - at least 60 deg
     - —
     - 66.3
     - —
     - 61.6
