Model spectra against LO frequency
==================================

Written by model/spectra.tcl (make spectra) from one signoff sim run of commit 553a548 with uncommitted changes
(2026-12-24, 591 s). For each of the 12 mismatch seeds of
iip2_model (tt, 1.62 V, HL) the Verilog-A model is fitted to that seed's transistors
(lasmira_gm and lasmira_quad extracted, the rest schematic), then run at each LO: IIP2
with tones at LO + 10 and + 13 MHz, IIP3 with tones at LO + 20 and + 30 MHz, -20 dBm a
tone. The figures are the model's. Its transconductor is the DC polynomial, so its IIP3
leaves out what sets the transistors' IIP3 at 2.4 GHz (v2's pole, the junction
capacitance at v2 and op, the quad's commutation against the signal current) and reads
far higher than the transistors' iip3 bench; it is here for the model's own record, not
as the mixer's IIP3.

.. list-table::
   :header-rows: 1

   * - LO (GHz)
     - worst IIP2 (dBm)
     - its seed
     - median IIP2 (dBm)
     - worst IIP3 (dBm)
   * - 0.8
     - 57.873
     - 8
     - 68.948
     - 12.773
   * - 0.9
     - 57.346
     - 8
     - 71.623
     - 12.327
   * - 1.0
     - 58.296
     - 8
     - 68.553
     - 12.181
   * - 1.1
     - 58.819
     - 7
     - 64.370
     - 11.687
   * - 1.2
     - 54.617
     - 7
     - 63.590
     - 10.982
   * - 1.3
     - 57.121
     - 7
     - 63.844
     - 10.126
   * - 1.4
     - 55.300
     - 7
     - 63.461
     - 10.955
   * - 1.5
     - 53.772
     - 7
     - 62.470
     - 11.343
   * - 1.6
     - 52.601
     - 8
     - 60.442
     - 12.008
   * - 1.7
     - 51.079
     - 8
     - 59.206
     - 10.829
   * - 1.8
     - 52.249
     - 8
     - 57.230
     - 10.265
   * - 1.9
     - 50.261
     - 2
     - 56.443
     - 10.663
   * - 2.0
     - 46.812
     - 2
     - 56.478
     - 10.309
   * - 2.1
     - 46.094
     - 2
     - 55.088
     - 9.542
   * - 2.2
     - 45.265
     - 2
     - 55.294
     - 9.152
   * - 2.3
     - 44.935
     - 2
     - 53.824
     - 8.105
   * - 2.4
     - 45.039
     - 2
     - 53.575
     - 7.740
   * - 2.5
     - 42.274
     - 1
     - 51.487
     - 7.507

