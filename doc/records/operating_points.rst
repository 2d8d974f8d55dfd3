Operating points found directly
===============================

In the CI run of cd59f71, 17 runs at -40 C took their operating point from ngspice's transient
fallback, which is not quite a DC solution: it left the bias's hold node 8 mV above the supply,
and the start-up bench's op dead. Two changes take every op directly.

.. list-table::
   :header-rows: 1

   * - change
     - commit
   * - ``rshunt=1e11 klu gmin=1e-13`` in the ``[spice]`` options of every configuration
       (10 pA/V from every node to ground, KLU's pivoting, a tenth of the default gmin)
     - 9e18f97
   * - the nodeset on gate_n (0.8 V) and start out of the startup, wake, modestep and stress
       benches
     - b594a46

With the options alone and the common-mode loop in, one seed still fell back. Runs of
``signoff sim signoff/lasmira.toml startup --corner tt --samples 12 --at vdd=1.62 --at
temp=-40`` (loop schematic, every other cell extracted), seed 3:

.. list-table::
   :header-rows: 1

   * - bench
     - op found by
     - v(degen) at the op
     - settle_us
   * - with the nodeset (734eb37)
     - transient fallback
     - -0.014 mV (dead)
     - 4 (the run's length)
   * - without it (b594a46)
     - source stepping, after gmin stepping failed
     - 121.9 mV
     - 1.34

Other nodeset values on gate_n (0.70, 0.82, 0.90 V) fell back on the same seed, and 0.75, 0.78
and 0.85 V did not. With the nodeset at 0.8 V, gmin stepping and source stepping failed even
with itl1 at 1000, gminsteps 50 and srcsteps 50. Without any nodeset every op converged without
the fallback, and running, in every run of startup (20 corner points and twelve seeds), wake,
modestep and stress at every corner, and in every run of the rows and the cells' own
configurations in the CI run of 2174aff, whose logs hold no "Transient op" line and whose report
has no transient-fallback note. Six runs of two planted faults did fall back there (five of
startup under ``fault_startup_injector_gate``, one of wake under ``fault_wake_start_held``).
Those faults break the start-up on purpose, and both are caught.

The dead state is still proven to start by the dead runs of the startup and wake benches,
which begin from it by .ic, and an op that ends dead still fails its row (10 mV or more on
R_T).
