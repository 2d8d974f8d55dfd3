Model spectra against LO frequency
==================================

Written by model/spectra.tcl (make spectra) from one signoff sim run of commit a8aaf65
(2026-12-24, 925 s). For each of the 12 mismatch seeds of iip2_model (tt, 1.62 V, HL) the Verilog-A
model is fitted to that seed's transistors (lasmira_gm and lasmira_quad extracted, the rest
schematic), then run at each LO with tones at LO + 10 and + 13 MHz, -20 dBm a tone. The
figures are the model's. The line under the table gives the model's IIP3 at a 2.4 GHz LO
(tones at LO + 20 and + 30 MHz). Its transconductor is the DC polynomial, so that IIP3 leaves out what sets
the transistors' IIP3 at 2.4 GHz (v2's pole, the junction capacitance at v2 and op, the quad's
commutation against the signal current) and reads far higher than the iip3 bench; it is here
for the model's own record, not as the mixer's IIP3.

.. list-table::
   :header-rows: 1

   * - LO (GHz)
     - worst IIP2 (dBm)
     - its seed
     - median IIP2 (dBm)
   * - 0.8
     - 58.681
     - 6
     - 74.841
   * - 0.9
     - 58.681
     - 6
     - 74.845
   * - 1.0
     - 58.685
     - 6
     - 74.839
   * - 1.1
     - 58.690
     - 6
     - 74.850
   * - 1.2
     - 58.687
     - 6
     - 74.831
   * - 1.3
     - 58.694
     - 6
     - 74.508
   * - 1.4
     - 58.711
     - 6
     - 74.890
   * - 1.5
     - 58.710
     - 6
     - 75.028
   * - 1.6
     - 58.715
     - 6
     - 74.764
   * - 1.7
     - 58.697
     - 6
     - 74.778
   * - 1.8
     - 58.710
     - 6
     - 74.965
   * - 1.9
     - 58.693
     - 6
     - 75.045
   * - 2.0
     - 58.728
     - 6
     - 74.886
   * - 2.1
     - 58.716
     - 6
     - 74.800
   * - 2.2
     - 58.720
     - 6
     - 75.011
   * - 2.3
     - 58.698
     - 6
     - 74.867
   * - 2.4
     - 58.766
     - 6
     - 75.320
   * - 2.5
     - 58.738
     - 6
     - 75.029

The model's IIP3 at 2.4 GHz: 13.0583 to 31.1959 dBm over the seeds.

