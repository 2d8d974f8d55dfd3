Bias and IF levels over mismatch
================================

Written by tools/spread_record.tcl from two signoff sim runs of the ``spread`` bench over
twelve fixed mismatch seeds at each corner, HL, LO at rest (the switches at the LO
crossing), every drawn cell extracted. Before: commit cd59f71 (six drawn cells, no common-mode loop; the bench's probes moved up a level to that commit's top). After: commit b594a46 (seven drawn cells).
The reference is v(degen), the quad current the sum of both sides, and sigma is the
sample standard deviation, relative to the mean in parentheses.

.. list-table:: tt
   :header-rows: 1

   * - quantity
     - before, range
     - before, sigma
     - after, range
     - after, sigma
   * - reference, v(degen) (mV)
     - 88.2 to 107.3
     - 6.6 (6.8%)
     - 146.4 to 154.2
     - 2.2 (1.5%)
   * - quad current (mA)
     - 4.729 to 6.822
     - 0.622 (11.2%)
     - 5.177 to 5.922
     - 0.256 (4.7%)
   * - supply current (mA)
     - 7.184 to 10.038
     - 0.852 (10.3%)
     - 8.338 to 9.364
     - 0.348 (4.0%)
   * - IF common mode (mV)
     - 1158.6 to 1395.4
     - 65.2
     - 1141.8 to 1205.5
     - 17.3
   * - IF offset (mV)
     - -6.7 to 19.1
     - 8.0
     - -9.2 to 17.7
     - 7.7

.. list-table:: ss_cold
   :header-rows: 1

   * - quantity
     - before, range
     - before, sigma
     - after, range
     - after, sigma
   * - reference, v(degen) (mV)
     - 64.6 to 81.2
     - 5.8 (8.0%)
     - 112.1 to 119.4
     - 2.0 (1.8%)
   * - quad current (mA)
     - 3.097 to 4.915
     - 0.532 (14.0%)
     - 3.629 to 4.331
     - 0.230 (5.9%)
   * - supply current (mA)
     - 4.720 to 7.153
     - 0.716 (12.6%)
     - 5.824 to 6.776
     - 0.309 (5.0%)
   * - IF common mode (mV)
     - 1079.8 to 1317.7
     - 65.4
     - 1053.1 to 1117.4
     - 17.3
   * - IF offset (mV)
     - -6.7 to 20.7
     - 8.5
     - -8.6 to 21.2
     - 8.9

.. list-table:: ff_hot
   :header-rows: 1

   * - quantity
     - before, range
     - before, sigma
     - after, range
     - after, sigma
   * - reference, v(degen) (mV)
     - 114.3 to 136.7
     - 7.6 (6.2%)
     - 185.8 to 194.6
     - 2.5 (1.3%)
   * - quad current (mA)
     - 6.579 to 8.745
     - 0.653 (8.8%)
     - 6.576 to 7.255
     - 0.245 (3.6%)
   * - supply current (mA)
     - 10.425 to 13.655
     - 0.984 (8.4%)
     - 11.213 to 12.242
     - 0.363 (3.1%)
   * - IF common mode (mV)
     - 1318.9 to 1510.4
     - 52.2
     - 1217.5 to 1282.7
     - 17.8
   * - IF offset (mV)
     - -5.9 to 13.8
     - 6.1
     - -8.5 to 11.5
     - 5.6
