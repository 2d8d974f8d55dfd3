Written by tools/curves.tcl (``make curves``) on 2026-12-24 16:37 UTC, commit 1bb68fa; edits are overwritten.

Datasheet curves
================

Each figure in ``doc/img/`` names its run, commit and source in its footer. The runs use
``build/curves/lasmira_curves.toml``, which includes ``signoff/lasmira.toml`` and adds the
curve benches: cg_rf and iip3_lo run the ``cg`` and ``iip3`` decks without the project's
rows, s11_sweep and noise_sweep the decks in ``benches/curves/``. No mismatch in these runs.

cg_vs_rf.png
------------

Conversion gain, differential baseband at 20 MHz over differential RF at the matched port.

- Run: ``signoff sim build/curves/lasmira_curves.toml cg_rf --corner tt --at frf=0.8e9,0.9e9,1.2e9,1.5e9,1.8e9,2.1e9,2.4e9,2.5e9 --at hl=1,0 --samples 0 -j 3 --out build/curves/cg_rf``, c7b016d, 2026-12-24 15:51 UTC, 380 s
- Run: ``signoff sim build/curves/lasmira_curves.toml cg_rf --corner ss_cold,ff_hot --at frf=0.8e9,0.9e9,1.2e9,1.5e9,1.8e9,2.1e9,2.4e9,2.5e9 --at hl=1 --samples 0 -j 3 --out build/curves/cg_rf_corners``, c7b016d, 2026-12-24 15:58 UTC, 452 s
- Source: lasmira_bias, lasmira_gm, lasmira_lo_ac, lasmira_load, lasmira_mode and lasmira_quad extracted from their layouts (capacitance only), the other blocks schematic

========  ==========  ==========  ===============  ==============
RF (GHz)  tt HL (dB)  tt LP (dB)  ss_cold HL (dB)  ff_hot HL (dB)
========  ==========  ==========  ===============  ==============
0.8       12.22       12.56       13.11            8.60
0.9       12.22       12.55       13.11            8.60
1.2       12.20       12.53       13.09            8.57
1.5       12.18       12.50       13.06            8.55
1.8       12.16       12.46       13.03            8.53
2.1       12.13       12.42       13.00            8.50
2.4       12.10       12.37       12.95            8.47
2.5       12.09       12.35       12.94            8.46
========  ==========  ==========  ===============  ==============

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

s11_vs_f.png
------------

S11 of the 100 ohm differential port, small signal, LO held (one switch of each pair on); 18
points, every other one below.

- Run: ``signoff sim build/curves/lasmira_curves.toml s11_sweep --corner tt --at hl=1,0 --samples 0 -j 3 --out build/curves/s11_sweep``, c7b016d, 2026-12-24 16:13 UTC, 10 s
- Source: lasmira_bias, lasmira_gm, lasmira_lo_ac, lasmira_load, lasmira_mode and lasmira_quad extracted from their layouts (capacitance only), the other blocks schematic

=======  =======  =======
f (GHz)  HL (dB)  LP (dB)
=======  =======  =======
0.80     -12.01   -18.68
1.00     -12.07   -19.05
1.20     -12.09   -19.19
1.40     -12.09   -19.20
1.60     -12.08   -19.12
1.80     -12.06   -18.99
2.00     -12.03   -18.82
2.20     -12.00   -18.62
2.40     -11.96   -18.41
2.50     -11.94   -18.29
=======  =======  =======

noise_estimate.png
------------------

Estimate only: DSB noise figure from .noise with the switches held (one of each pair on), not a
periodic noise analysis. The RF side is referred at 2.4 GHz through the held gain; the load's
noise (RL, M10) at each baseband frequency through 8/pi^2 of the held power gain, as
benches/noise.sp does at 10 and 1 MHz. Flicker noise of the switches and the transconductor is
left out, as the RF side is taken at 2.4 GHz. 24 points from 0.1 to 20 MHz, 10 a decade; some
below.

- Run: ``signoff sim build/curves/lasmira_curves.toml noise_sweep --corner tt --at hl=1,0 --samples 0 -j 3 --out build/curves/noise_sweep``, c7b016d, 2026-12-24 16:13 UTC, 12 s
- Source: lasmira_bias, lasmira_gm, lasmira_lo_ac, lasmira_load, lasmira_mode and lasmira_quad extracted from their layouts (capacitance only), the other blocks schematic

=======  =======  =======
f (MHz)  HL (dB)  LP (dB)
=======  =======  =======
0.1      14.67    11.62
0.1995   12.67    9.73
0.5012   10.76    8.00
1        9.89     7.24
1.995    9.38     6.80
5.012    9.04     6.51
10       8.92     6.41
19.95    8.86     6.36
=======  =======  =======

spread.png
----------

Spread of IIP3 (five corners and the mismatch seeds at tt) and of conversion gain (five corners,
both modes) from a CI run's ``spec/values.csv``.

- Run: ``signoff run lasmira (verdict OPEN)``, 82db8c3, 2026-12-24 15:22 UTC
- Source: lasmira_bias, lasmira_gm, lasmira_lo_ac, lasmira_load, lasmira_mode and lasmira_quad extracted from their layouts (capacitance only), the other blocks schematic

=============  =============================  =====  ====
row            where                          value  unit
=============  =============================  =====  ====
iip3_hl        tt                             7.38   dBm
iip3_hl        ss_cold                        3.94   dBm
iip3_hl        ss_hot                         4.26   dBm
iip3_hl        ff_cold                        7.35   dBm
iip3_hl        ff_hot                         10.97  dBm
iip3_mismatch  tt sample 1                    5.94   dBm
iip3_mismatch  tt sample 2                    6.92   dBm
iip3_mismatch  tt sample 3                    7.30   dBm
iip3_mismatch  tt sample 4                    5.80   dBm
iip3_mismatch  tt sample 5                    7.40   dBm
iip3_mismatch  tt sample 6                    7.35   dBm
cg_0g9_hl      tt frf=900000000.0 hl=1        12.22  dB
cg_0g9_hl      ss_cold frf=900000000.0 hl=1   13.11  dB
cg_0g9_hl      ss_hot frf=900000000.0 hl=1    12.38  dB
cg_0g9_hl      ff_cold frf=900000000.0 hl=1   11.43  dB
cg_0g9_hl      ff_hot frf=900000000.0 hl=1    8.60   dB
cg_2g4_hl      tt frf=2400000000.0 hl=1       12.10  dB
cg_2g4_hl      ss_cold frf=2400000000.0 hl=1  12.95  dB
cg_2g4_hl      ss_hot frf=2400000000.0 hl=1   12.17  dB
cg_2g4_hl      ff_cold frf=2400000000.0 hl=1  11.34  dB
cg_2g4_hl      ff_hot frf=2400000000.0 hl=1   8.47   dB
cg_0g9_lp      tt frf=900000000.0 hl=0        12.55  dB
cg_0g9_lp      ss_cold frf=900000000.0 hl=0   13.16  dB
cg_0g9_lp      ss_hot frf=900000000.0 hl=0    12.60  dB
cg_0g9_lp      ff_cold frf=900000000.0 hl=0   11.93  dB
cg_0g9_lp      ff_hot frf=900000000.0 hl=0    9.35   dB
cg_2g4_lp      tt frf=2400000000.0 hl=0       12.37  dB
cg_2g4_lp      ss_cold frf=2400000000.0 hl=0  12.94  dB
cg_2g4_lp      ss_hot frf=2400000000.0 hl=0   12.22  dB
cg_2g4_lp      ff_cold frf=2400000000.0 hl=0  11.81  dB
cg_2g4_lp      ff_hot frf=2400000000.0 hl=0   9.07   dB
=============  =============================  =====  ====

iip2_seeds.png
--------------

IIP2 without trim, tones at 10 and 13 MHz baseband, twelve mismatch seeds at 1.62 V, from the
model.

- Run: ``signoff run lasmira (verdict OPEN)``, 82db8c3, 2026-12-24 15:22 UTC
- Source: the behavioural model

====  =====================  ==========
seed  where                  IIP2 (dBm)
====  =====================  ==========
1     tt vdd=1.62 sample 1   81.49
2     tt vdd=1.62 sample 2   105.49
3     tt vdd=1.62 sample 3   87.97
4     tt vdd=1.62 sample 4   88.23
5     tt vdd=1.62 sample 5   103.47
6     tt vdd=1.62 sample 6   70.87
7     tt vdd=1.62 sample 7   91.98
8     tt vdd=1.62 sample 8   68.63
9     tt vdd=1.62 sample 9   70.57
10    tt vdd=1.62 sample 10  74.00
11    tt vdd=1.62 sample 11  70.43
12    tt vdd=1.62 sample 12  83.00
====  =====================  ==========

Not made
--------

None.
