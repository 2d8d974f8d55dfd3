IIP3 with M5 on, off and offset
===============================

Written by tools/records.tcl (make records) from signoff sim runs on the schematic.

IIP3 at tt, 2.4 GHz LO, tones at -20 dBm (``iip3`` bench), with M5 as the first column says.

.. list-table::
   :header-rows: 1

   * - M5
     - IIP3 (dBm)
   * - on
     - 3.9479
   * - off
     - 2.8702
   * - gate_down_20mv
     - 3.7912
   * - gate_up_20mv
     - 4.034
