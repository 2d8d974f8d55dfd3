CI wall time
============

The project's goal is ``.ci/run`` in 15 minutes or less on 8 cores; the specification's CI aims
at 30 minutes. Runs on a clean clone with an empty HOME, with all six blocks extracted:

.. list-table::
   :header-rows: 1

   * - commit
     - whole CI (s)
     - rows of lasmira (s)
     - faults (s)
   * - 29cd083
     - 2062
     - 1017 (two benches failed early)
     - 475
   * - 82db8c3
     - 2341
     - 1588
     - 642
   * - 31fd2b4
     - 2234
     - 1498
     - 638

Where the time goes, from the run folders of 82db8c3 (first to last file of each run, one
thread a run): iip3 3,934 s over 12 runs (two 250 ns transients at a 6.1 ps step each), stress
1,724 s over 5, cg 1,510 s over 21, wake 1,181 s over 5, modestep 1,161 s over 5, model_iip2
781 s over 12, pdcurrent 673 s over 10, startup 392 s over 32, the rest under 250 s each; about
11,950 s in all, so the rows are bound by the 8 cores, not by one long run. The extracted bias
alone is 188 of the 384 devices, since each finger is its own device.

Attempts
--------

1. KLU in place of Sparse 1.3 (``.options klu``): the first 210 ns transient of the iip3 run
   at tt, on the CI's own netlist, took 199 s against 237 s, both run side by side on a loaded
   machine (16% shorter). Not taken up: it is short of the goal by itself, and a change of
   solver would need every bench's operating point checked again at every corner, since the
   extracted bias's op already depends on round-off (design notes, section Power-down, stress
   and the whole core drawn).

The row stays in the pending list as ``ci_wall_time``.
