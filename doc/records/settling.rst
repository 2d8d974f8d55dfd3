Settling of the transient benches
=================================

Written by tools/records.tcl (make records) from signoff sim runs on the schematic.

The cg and iip3 figures at tt from their own window and from a window that starts 100 ns
later; the plan asks for agreement within 0.3 dB.

.. list-table::
   :header-rows: 1

   * - figure
     - nominal window
     - 100 ns later
     - difference (dB)
   * - cg_db, RF 2.4 GHz (dB)
     - 12.486
     - 12.486
     - 0.000
   * - iip3_dbm (dBm)
     - 3.9479
     - 3.9436
     - -0.004
