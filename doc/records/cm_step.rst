IF common-mode step
===================

Written by tools/cmstep_record.tcl from signoff sim runs at tt of the ``cmloop`` bench
and the ``cmstep`` bench, every drawn cell extracted, LO at rest. ``cmstep`` puts a 5 mV
step where ``cmloop`` breaks the loop, in common mode between the IF nodes and the sense
resistors, and reads the IF common mode. The step margin is the phase margin of a
two-pole loop with the same overshoot. Tracking is the IF level's final move over the
step, 1 less the loop's 1/(1 + T).

.. list-table::
   :header-rows: 1

   * - mode
     - cmloop margin (deg)
     - crossing (MHz)
     - step overshoot (%)
     - step margin (deg)
     - 1% settling (ns)
     - tracking
   * - HL
     - 66.7
     - 20.6
     - 3.67
     - 66.4
     - 34.3
     - 0.9920
   * - LP
     - 66.6
     - 20.8
     - 3.69
     - 66.4
     - 33.9
     - 0.9921
