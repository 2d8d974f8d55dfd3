Made with ``make all`` and ``signoff sim build/crossing_trials/crossing.toml BENCH --corner ... --samples 0 -j 2`` (or ``-j 3``) on copies of the project under build/variants/crossing_* (crossing.toml includes signoff/lasmira.toml and adds the crossing as a corner, as tools/crossings.tcl does), with a probe deck of the headroom bench's netlist for the operating points; every figure has lasmira_gm and lasmira_quad extracted and the other blocks schematic, no mismatch.

Crossing ss_hot_fast_passives
=============================

Slow transistors, 1.62 V, 85 C, res and cap low: a crossing of ``make crossings``, not a locked
corner. Headroom limit 50 mV. A run is named COPY/RUN, for
build/variants/COPY/build/crossing_trials/RUN.

Where it binds
--------------

crossing_base/headroom_crossing, the project unchanged. Margins in mV at the LO crossing; M3
also at the LO peak; M10 less the IF peak:

======  =====  =====  =====  =====  ========  ==========  =====
mode    M1     M3     M5     M9     switches  M3 at peak  M10
======  =====  =====  =====  =====  ========  ==========  =====
LP      59.4   -16.4  off    967    100.4     101.9       302.3
HL      55.1   -6.2   1139   972    254.6     179.4       230.2
======  =====  =====  =====  =====  ========  ==========  =====

bias_headroom_mv is -97.7 (xmn4); xmp3 keeps -87.7 mV and xmp6 -5.8 mV, so the vg3 line is
clipped under the supply.

Currents, HL (crossing_base/probe_hl):

===================  =====  ======  ========  =============
..                   tt     ss_hot  crossing  crossing / tt
===================  =====  ======  ========  =============
iref (uA)            22.4   21.2    35.8      1.60
I1, a side (mA)      3.93   3.78    6.12      1.56
I3 (mA)              2.77   2.71    4.20      1.52
I5 (mA)              0.62   0.55    1.08      1.74
I9 (mA)              0.54   0.50    0.81      1.52
switch, at LO cross  1.39   1.37    2.12      1.53
I10 (mA)             1.25   1.20    1.99      1.59
===================  =====  ======  ========  =============

The stack, LP, in V (crossing_base/probe_base):

=======================  =====  ======  ========
..                       tt     ss_hot  crossing
=======================  =====  ======  ========
vdd                      1.80   1.62    1.62
vlo                      1.757  1.587   1.590
switch Vgs               0.982  0.991   1.060
switch Vth               0.823  0.781   0.772
quad sources             0.775  0.597   0.530
M3 Vds                   0.477  0.297   0.244
M3 Vdsat                 0.167  0.204   0.250
vg3                      1.285  1.328   1.445
v2, M1 Vds               0.297  0.299   0.285
M1 Vdsat                 0.158  0.182   0.217
=======================  =====  ======  ========

- The constant-gm core holds I R_T to the K side's Vgs difference, so every line current goes
  as 1/(mu R_T^2). res_high_po is 277 ohm/sq at its low corner against 370 at its high one:
  iref is 35.8 uA at the crossing against 21.2 uA at ss_hot, same transistors and temperature.
- vlo is pinned 30 mV under vdd (xmp9 in triode), so the quad sources are vlo less the switch
  Vgs, which grows by 69 mV with 1.6 times the current. M3's drain is the quad source through
  the peaking inductor, 2 mV lower, and M3's Vdsat grows by 46 mV.
- v2 does not come down with them. vg3 is M3's replica Vgs plus two units through Ry, which
  rises as I R; xmp6 clips it at 1.445 V, M3 runs at 81 uA/um against its replica's 64, and v2
  sits at 0.285 V, where M1 keeps 59 mV.
- The budget in LP: 0.530 V of quad source against 0.250 + 0.217 V of Vdsat, 2 x 50 mV and about
  20 mV in the inductor and inside the devices' series resistance (the bench reads Vds inside
  it: M3 0.233 V), 57 mV short. Moving v2 only shares that between M1 and M3.

R_T lengthened at the crossing alone (crossing_scan/rtk_scan, analysis only), headroom in mV:

=========  ======  =====  =====  ======  =====
R_T x      1.0     1.1    1.2    1.3     1.4
=========  ======  =====  =====  ======  =====
LP         -16.4   27.4   68.2   56.9    45.1
HL         -6.2    33.7   61.6   42.1    4.4
binds      M3      M3     M1     M1/M10  M10
=========  ======  =====  =====  ======  =====

So the crossing's currents must fall by about a quarter, and not much more: M10's margin grows
with RL's current and binds in HL below that. At ss_hot the same stack keeps 86 mV on 0.6 times
the crossing's current, and the v2 pole there (10.92 GHz) and M1 at fast, 85 C, 1.62 V (58.5 mV)
leave little room to move those corners' currents.

Attempts
--------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 36 12

   * - attempt
     - change
     - crossing, LP / HL (mV)
     - locked rows
     - verdict
   * - 1
     - Switches 40 to 50 um, layout redrawn (design notes)
     - M3 5.5
     - not recorded
     - failed
   * - 2
     - R_T split: 10.68 um of poly (2.7 kohm at tt) over a triode nfet, w 2.5 l 1, gate at vdd (1.6
       kohm at tt)
     - 60.6 / 54.5
     - headroom_ff_hot_low_supply 37.9 mV (M1, LP); aux_cubic_null 3.0 dB at ff_cold
     - failed
   * - 3
     - 2, and Ry 25.8 to 28.38 um, so v2 sits higher
     - 79.3 / 59.7
     - aux_cubic_null 1.85 dB at ff_cold; R5 0.8 to 1.1 times its length moves it only between 1.6
       and 3.0 dB
     - failed
   * - 4
     - 3, with Ry and the vg5 offset as scaled copies of the split R_T; vg5 from its own M3 replica
       (xm5r)
     - 45.4 / 50.0
     - headroom_ff_hot_low_supply 40.1 mV (M10, HL); the crossing missed
     - failed
   * - 5
     - 3, with vg5 from its own M3 replica over 8.98 um of poly and a triode nfet w 4.09; Ry 29.8 um
     - 81.6 / 72.6
     - all met; IIP3 1.3 dB lower at tt and 2.9 dB at ff_hot 1.62 V; null, v2 pole and S11 lower
       (table below)
     - weakens; not taken

The triode nfet's resistance does not follow the poly, so low poly raises the current about as
1/R rather than 1/R^2 (attempt 2: 4.07 mA in M1 at the crossing, against 6.04; ``gmdc``). The
nfet reads 1.5 times its tt value at slow, 85 C and 1.62 V, so ss_hot loses 13% of its current,
and 0.64 times at ff_cold, which gains 17%. The vg5 offset, one unit through poly R5, then no
longer follows M5's operating point, and the cubic null at ff_cold is lost (attempts 2, 3).
Splitting Ry as well (4) lifts v2 where the nfet reads high, which takes M3's margin at the
crossing away again.

Short benches at the locked corners and the crossing (runs crossing_base/short_base and
crossing_attemptN/short; iip3 and power from crossing_base/long_base and crossing_attempt5/long).
Worst over both modes and the row's sweeps; cg is the worst of the four cg rows:

========================================  ========  ========  ========  ========  ========
row, corner                               base      2         3         4         5
========================================  ========  ========  ========  ========  ========
headroom (mV), tt                         126.6     129       139.1     94.34     150.4
headroom (mV), ss_cold                    66.55     122.4     125.6     79.19     131.9
headroom (mV), ss_hot                     86.31     85.3      91.08     67.98     106.8
headroom (mV), ff_cold                    135       195.4     194.8     131.3     205.7
headroom (mV), ff_hot                     127.7     110.1     126       88.61     134.2
headroom (mV), crossing                   -16.36    54.55     59.68     45.36     72.58
headroom_ff_hot_low_supply (mV), ff_hot   58.5      37.89     57.66     40.1      68.12
aux_cubic_null (dB), tt                   18.75     20.59     21.21     14.23     16.06
aux_cubic_null (dB), ss_cold              9.201     14.3      14.45     10.18     9.14
aux_cubic_null (dB), ss_hot               18.52     10.57     11.01     11.24     8.94
aux_cubic_null (dB), ff_cold              13.44     3.045     1.854     13.5      8.813
aux_cubic_null (dB), ff_hot               10.53     21.29     14.44     18.01     13.08
aux_cubic_null (dB), crossing             20.8      21.74     23.39     26.89     30.75
v2_pole (GHz), tt                         13.95     14.03     14.02     14.03     14.02
v2_pole (GHz), ss_cold                    12.1      12.76     12.73     12.78     12.72
v2_pole (GHz), ss_hot                     10.92     10.66     10.58     10.55     10.54
v2_pole (GHz), ff_cold                    18.83     19.73     19.64     19.83     19.64
v2_pole (GHz), ff_hot                     14.97     14.48     14.46     14.46     14.45
v2_pole (GHz), crossing                   11.99     11.43     11.33     11.03     11.27
startup (us), tt                          0.4192    0.4077    0.4098    0.404     0.404
startup (us), ss_cold                     0.5019    0.4848    0.4868    0.4868    0.4944
startup (us), ss_hot                      0.5019    0.4848    0.4868    0.4868    0.4944
startup (us), ff_cold                     0.3477    0.342     0.344     0.3365    0.3361
startup (us), ff_hot                      0.3477    0.342     0.344     0.3365    0.3361
startup (us), crossing                    0.435     0.4352    0.4353    0.4258    0.4258
bias_loop_gain, tt                        0.6039    0.6021    0.6021    0.6021    0.6021
bias_loop_gain, ss_cold                   0.5725    0.5824    0.5824    0.5824    0.5824
bias_loop_gain, ss_hot                    0.6128    0.5943    0.5943    0.5943    0.5943
bias_loop_gain, ff_cold                   0.5914    0.6012    0.6012    0.6012    0.6012
bias_loop_gain, ff_hot                    0.6347    0.619     0.619     0.619     0.619
bias_loop_gain, crossing                  0.6662    0.6168    0.6168    0.6168    0.6168
cg, worst of four (dB), tt                12.1      12.12     12.2      11.85     12.5
cg, worst of four (dB), ss_cold           12.95     13.44     13.52     12.97     13.59
cg, worst of four (dB), ss_hot            12.18     12.02     12.14     11.98     12.22
cg, worst of four (dB), ff_cold           11.34     11.3      11.31     10.92     11.99
cg, worst of four (dB), ff_hot            8.459     8.719     8.764     8.622     8.944
cg, worst of four (dB), crossing          8.545     9.909     10.09     10.31     10.24
cg_2g4_hl_ff_hot_low_supply (dB), ff_hot  7.932     8.115     8.211     8.171     8.351
s11_hl (dB), tt                           -11.94    -11.83    -11.65    -11.7     -11.79
s11_hl (dB), ss_cold                      -13.39    -12.19    -12       -12.24    -12.17
s11_hl (dB), ss_hot                       -14.39    -15.65    -15.25    -14.98    -15.35
s11_hl (dB), ff_cold                      -10.41    -9.616    -9.54     -9.507    -9.842
s11_hl (dB), ff_hot                       -12.54    -13.43    -13.24    -13.08    -13.42
s11_hl (dB), crossing                     -13.73    -14.67    -14.18    -13.36    -14.08
iip3_hl (dBm), tt                         7.366     ..        ..        ..        6.05
iip3_hl (dBm), ss_cold                    3.936     ..        ..        ..        4.516
iip3_hl (dBm), ss_hot                     4.283     ..        ..        ..        3.727
iip3_hl (dBm), ff_cold                    7.358     ..        ..        ..        6.83
iip3_hl (dBm), ff_hot                     10.93     ..        ..        ..        9.27
iip3_ff_hot_low_supply (dBm), ff_hot      9.966     ..        ..        ..        7.104
power_hl (mW), tt                         15.08     ..        ..        ..        15.35
power_lp (mW), tt                         11.59     ..        ..        ..        11.89
========================================  ========  ========  ========  ========  ========

Attempt 5, other rows (crossing_attempt5/long): function_tt 12.59 dB, mode_settle 0.170 us at
ss_cold, noise 8.46 dB at tt; the README gives 12.09 dB, 0.187 us and 8.98 dB.

Attempt 5's trim
----------------

The trim of xry5 sets M5's current, and three rows pull it apart (crossing_scan5, runs grid,
grid_h, grid_hb, iip3scan):

.. list-table::
   :header-rows: 1

   * - xry5 poly / nfet w, Ry (um)
     - null, worst (dB)
     - IIP3 tt / ss_hot (dBm)
     - HL headroom: crossing, ss_hot, ff_hot 1.62 V (mV)
   * - 8.98 / 4.09, 29.8 (attempt 5)
     - 8.81
     - 6.05 / 3.73
     - 72.6, 106.8, 69.4
   * - 16.32 / 4.67, 28.38
     - 6.85
     - 7.30 / 4.30
     - 4.0, 43.9, 5.3
   * - 17.95 / 4.67, 28.38
     - 9.07
     - ..
     - -11.0, 25.5, -9.7
   * - R5 24.4 um of poly, Ry 25.8 (the project)
     - 9.20
     - 7.37 / 4.28
     - -6.2, 88.7, 63.7

Attempt 5 runs M5 at 0.41 mA at tt against 0.62 mA. More M5 current gives the IIP3 at tt back
but takes RL's current, and M10 falls under 50 mV in HL at ss_hot and at the crossing; the null
at ff_cold is sharp between the two.

Conclusion
----------

Out of reach without weakening the design. The best figure is attempt 5's 72.6 mV at the
crossing (HL, M10). It meets every locked row and lifts the headroom row's worst from 58.5 to
68.1 mV, but iip3_tt_stretch falls from 7.37 to 6.05 dBm (limit 6), iip3_ff_hot_low_supply from
9.97 to 7.10 dBm, iip3_hl's worst from 3.94 to 3.73 dBm, aux_cubic_null's worst from 9.20 to
8.81 dB, v2_pole's from 10.92 to 10.54 GHz and s11_hl's from -10.41 to -9.84 dB, so it is not
taken. What is left is the share between M5 and M10 in HL, not the bias law. Were it taken, the
start-up fault patch still applies (4 lines of offset), ``make test`` passes on the copy (29
passed, kit sizes included), and tools/records.tcl's m5_offset pattern, which names xr5, would
have to follow.

Attempt 5's change to spice/lasmira_bias.sp:

.. code-block:: diff

   --- a/spice/lasmira_bias.sp
   +++ b/spice/lasmira_bias.sp
   @@ -24,8 +24,12 @@
    xmn2_2 right_n gate_k degen vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
    xmn2_3 right_n gate_k degen vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
    xmn2_4 right_n gate_k degen vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
   -* R_T about 4.4 kohm: sets 22 uA a side at tt
   -xrt degen vss vss sky130_fd_pr__res_high_po w=1.41 l=17.8
   +* R_T about 4.4 kohm at tt: 2.7 kohm of poly over 1.6 kohm of triode nfet. The current
   +* then rises about as 1/R with low poly, not 1/R^2, and falls where the nfet's resistance
   +* rises: slow, hot, 1.62 V, where the drain stack is short
   +xrt degen rt_mid vss sky130_fd_pr__res_high_po w=1.41 l=10.68
   +* gate at vdd: 36 mV of Vds at tt, deep in triode
   +xmrt rt_mid vdd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

    * NMOS cascode bias: half of the cascode_p diode's current into a long diode. Taken
    * from cascode_p, not gate_p, so that both cascode lines wake from gate_n alone; fed
   @@ -62,16 +66,21 @@
    * M1 replica, one 5 um finger as in M1
    xm1r drain1 vg1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

   -* vg3: three units, 67 uA, of which 22 uA leave through the vg5 offset
   -xmp6 vg3 gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
   +* vg3: two units, 45 uA
   +xmp6 vg3 gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
    * M3 replica near M3's current density
    xm3r vg3 vg3 source3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
   -* source3 sets v2: about 0.30 V at tt, tracking Vov as I R does
   -xry source3 vss vss sky130_fd_pr__res_high_po w=1.41 l=25.8
   -* vg5 offset, one unit through 6 kohm: 0.13 V at tt. The trim for the cubic null is
   -* this length (about 5 mV per um)
   -xr5 vg3 vg5 vss sky130_fd_pr__res_high_po w=1.41 l=24.4
   -* offset sink, one unit, cascoded
   +* source3 sets v2: about 0.31 V at tt
   +xry source3 vss vss sky130_fd_pr__res_high_po w=1.41 l=29.8
   +
   +* vg5: M3's replica again at the same two units, over poly and a triode nfet; vg3 less vg5
   +* is about 0.19 V at tt. With a poly offset alone, the cubic null fell to 2 dB at ff_cold,
   +* where the triode part of R_T raises the current. The trim for the null is xry5's length
   +xmp7 vg5 gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
   +xm5r vg5 vg5 source5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
   +xry5 source5 mid5 vss sky130_fd_pr__res_high_po w=1.41 l=8.98
   +xmry5 mid5 vdd vss vss sky130_fd_pr__nfet_01v8 w=4.09 l=1 nf=1 ad=1.186 as=1.186 pd=8.76 ps=8.76
   +* sink, one unit, cascoded: xm5r carries two units as xm3r does
    xmn7c vg5 cascode_n tap5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
    xmn7 tap5 gate_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

   @@ -95,7 +104,7 @@
    xc1 vss vg1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
    * about 0.8 pF on vg3
    xc3 vss vg3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
   -* about 0.4 pF on vg5, behind 6 kohm
   +* about 0.4 pF on vg5
    xc5 vss vg5 vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
    * about 0.65 pF on vbp, the bleeder's gate, so a pfet to vdd: an nfet at 0.3 V
    * would be depleted
