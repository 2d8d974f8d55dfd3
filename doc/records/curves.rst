Written by tools/curves.tcl (``make curves``) on 2026-12-24 16:27 UTC, commit 22262cb; edits are overwritten.

Datasheet curves
================

Each figure in ``doc/img/`` names its run, commit and source in its footer. The runs use
``build/curves/lasmira_curves.toml``, which includes ``signoff/lasmira.toml`` and adds the
curve benches: cg_rf and iip3_lo run the ``cg`` and ``iip3`` decks without the project's
rows, s11_sweep and noise_sweep the decks in ``benches/curves/``. No mismatch in these runs.

iip3_vs_lo.png
--------------

IIP3 referred to available power at the RF port, IF output.

- Run: ``signoff sim build/curves/lasmira_curves.toml iip3_lo --corner tt --at flo=0.8e9,1.12e9,1.44e9,1.76e9,2.08e9,2.4e9 --samples 0 -j 3 --out build/curves/iip3_lo``, 22262cb, 2026-12-24 16:15 UTC, 692 s
- Source: lasmira_bias, lasmira_gm, lasmira_lo_ac, lasmira_load, lasmira_mode and lasmira_quad extracted from their layouts (capacitance only), the other blocks schematic

========  ==========
LO (GHz)  IIP3 (dBm)
========  ==========
0.8       8.44
1.12      8.33
1.44      8.17
1.76      7.96
2.08      7.69
2.4       7.38
========  ==========

Not made
--------

None.
