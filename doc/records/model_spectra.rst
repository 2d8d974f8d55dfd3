Model spectra against LO frequency
==================================

Written by model/spectra.tcl (make spectra) from one signoff sim run of commit 553a548 with uncommitted changes
(2026-12-24, 159 s). At each corner the Verilog-A model is
fitted to the transistors there (lasmira_gm and lasmira_quad extracted, the rest
schematic, no mismatch), then run: IIP2 with tones at LO + 10 and + 13 MHz, IIP3 with
tones at LO + 20 and + 30 MHz, -20 dBm a tone, HL. The figures are the model's. The
model has no RF frequency dependence of its own, so the curves show the commutation
against the LO alone; the transistors' IIP3 against LO frequency is in the datasheet.

tt
--

.. list-table::
   :header-rows: 1

   * - LO (GHz)
     - IIP2 (dBm)
     - IIP3 (dBm)
     - tone at 20 MHz (dBV)
   * - 0.8
     - 252.983
     - 21.037
     - -19.825
   * - 0.9
     - 257.372
     - 21.037
     - -19.826
   * - 1.0
     - 255.271
     - 21.039
     - -19.827
   * - 1.1
     - 258.168
     - 21.041
     - -19.829
   * - 1.2
     - 263.436
     - 21.043
     - -19.831
   * - 1.3
     - 252.395
     - 21.045
     - -19.834
   * - 1.4
     - 247.981
     - 21.047
     - -19.836
   * - 1.5
     - 252.045
     - 21.050
     - -19.839
   * - 1.6
     - 255.726
     - 21.053
     - -19.842
   * - 1.7
     - 277.736
     - 21.057
     - -19.845
   * - 1.8
     - 255.454
     - 21.060
     - -19.849
   * - 1.9
     - 258.417
     - 21.064
     - -19.853
   * - 2.0
     - 252.164
     - 21.068
     - -19.857
   * - 2.1
     - 251.504
     - 21.072
     - -19.861
   * - 2.2
     - 251.902
     - 21.076
     - -19.865
   * - 2.3
     - 254.817
     - 21.081
     - -19.870
   * - 2.4
     - 248.591
     - 21.086
     - -19.875
   * - 2.5
     - 247.355
     - 21.091
     - -19.880

ss_cold
-------

.. list-table::
   :header-rows: 1

   * - LO (GHz)
     - IIP2 (dBm)
     - IIP3 (dBm)
     - tone at 20 MHz (dBV)
   * - 0.8
     - 261.716
     - 12.104
     - -19.032
   * - 0.9
     - 257.157
     - 12.105
     - -19.033
   * - 1.0
     - 262.342
     - 12.107
     - -19.035
   * - 1.1
     - 256.143
     - 12.108
     - -19.037
   * - 1.2
     - 265.939
     - 12.110
     - -19.038
   * - 1.3
     - 247.336
     - 12.113
     - -19.041
   * - 1.4
     - 253.166
     - 12.115
     - -19.043
   * - 1.5
     - 251.423
     - 12.118
     - -19.046
   * - 1.6
     - 252.246
     - 12.121
     - -19.049
   * - 1.7
     - 252.964
     - 12.124
     - -19.052
   * - 1.8
     - 255.634
     - 12.128
     - -19.056
   * - 1.9
     - 258.661
     - 12.132
     - -19.060
   * - 2.0
     - 247.603
     - 12.136
     - -19.064
   * - 2.1
     - 251.480
     - 12.140
     - -19.068
   * - 2.2
     - 253.078
     - 12.144
     - -19.072
   * - 2.3
     - 251.196
     - 12.149
     - -19.077
   * - 2.4
     - 249.520
     - 12.153
     - -19.081
   * - 2.5
     - 255.262
     - 12.159
     - -19.086

ff_hot
------

.. list-table::
   :header-rows: 1

   * - LO (GHz)
     - IIP2 (dBm)
     - IIP3 (dBm)
     - tone at 20 MHz (dBV)
   * - 0.8
     - 263.371
     - 14.278
     - -22.123
   * - 0.9
     - 252.225
     - 14.279
     - -22.124
   * - 1.0
     - 256.514
     - 14.280
     - -22.125
   * - 1.1
     - 253.684
     - 14.282
     - -22.127
   * - 1.2
     - 261.167
     - 14.284
     - -22.129
   * - 1.3
     - 246.310
     - 14.286
     - -22.132
   * - 1.4
     - 256.359
     - 14.289
     - -22.134
   * - 1.5
     - 248.357
     - 14.292
     - -22.137
   * - 1.6
     - 253.777
     - 14.295
     - -22.140
   * - 1.7
     - 249.542
     - 14.298
     - -22.144
   * - 1.8
     - 259.754
     - 14.302
     - -22.148
   * - 1.9
     - 253.936
     - 14.305
     - -22.151
   * - 2.0
     - 255.457
     - 14.309
     - -22.155
   * - 2.1
     - 268.396
     - 14.313
     - -22.160
   * - 2.2
     - 250.871
     - 14.318
     - -22.164
   * - 2.3
     - 260.084
     - 14.322
     - -22.169
   * - 2.4
     - 253.527
     - 14.327
     - -22.174
   * - 2.5
     - 248.981
     - 14.332
     - -22.179

