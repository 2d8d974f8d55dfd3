Design notes
============

The first cut is the whole mixer on transistors, sized at the typical corner. Figures here come
from the schematic. Sizing runs with ideal bias voltages (the bias block not yet in place) are
marked as such; every other figure names the bench and corner it comes from.

Operating point
---------------

The sizes come from ideal-bias sizing runs at tt, which the operating point below is taken from;
the bias block then reproduces it (its own figures are in the last section). At tt in
high-linearity mode each side carries 4.2 mA in M1 (M1a three quarters, M1b a quarter),
2.1 mA in the bleeder, 0.25 mA in M5 and 1.85 mA in M3 and the quad. M1 runs at gm/Id 6.3, so
1/(gm + gmb) is 32 ohm and S11 is -14.9 dB at tt (``s11`` bench). M3 runs at gm/Id 7 with a Vdsat
of 0.15 V. M5 runs at gm/Id 10 with its gate 0.13 to 0.17 V under vg3. The gain from the pin
voltage to the quad current is about 26 mS, and with RL = 325 ohm the conversion gain at 2.4 GHz is
12.5 dB (``cg`` bench, tt).

The bias is a cascode constant-gm core (K = 4 as four unit devices, R_T of 4.4 kohm, 22 uA a
side at tt) with a three-device start-up, and replica lines for vg1, vg3, vg5, vbp and vlo. vg1
comes from a 1/16 copy of M1 under a low-voltage cascode at M3's current density, so the copy's
drain follows v2. vg5 is vg3 less one unit current through xr5, which is the trim of the M5
null. The bias draws 0.51 mA at tt.

Failures met and their fixes
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - The bleeder as first sized (W = 80 um, L = 0.5 um) needed its gate at 0.2 V for 2.1 mA at
       tt, which leaves nothing at ss_cold
     - The pfet_01v8 threshold is near 1 V
     - 240 um at L = 0.35 um in 10 um fingers (M9a 180, M9b 60); Vsg is 1.23 V at tt. The model
       bins on finger width, and the same total width in 30 um fingers carried half the
       current, so the bias's replica uses the 10 um finger too
   * - With the quad sources at 0.72 V, the switches needed vlo = 1.70 V at ss_cold, 1.62 V
       (ideal-bias sizing run with the tt currents forced), above the supply
     - Switch threshold with 0.72 V of source-body bias plus a Vov of 0.15 to 0.2 V
     - The constant-gm bias lowers the currents at ss_cold, and the vlo source runs into triode
       at 1.62 V, so vlo sits about 0.1 V under vdd there; the headroom row holds at every
       corner (worst 72 mV at ss_hot, ``headroom`` bench). Tying the switch bodies to their
       sources gained only 80 mV and was not taken
   * - IIP3 at 2.4 GHz fell with the LO frequency: +8.5 dBm at 0.9 GHz, +5.8 dBm at 1.6 GHz,
       +3.2 dBm at 2.4 GHz (ideal-bias sizing runs, 60 um switches)
     - The switching quad: the current into the quad alone reaches +9.8 dBm at 2.4 GHz, and
       neither Lpk, CL nor the junction areas of M1, M3 and M9 moved the figure
     - Switch width chosen at the optimum: 120 um gave +1.3 dBm, 60 um +3.2 dBm, 30 um +4.7 dBm
       and 20 um +4.8 dBm, while narrower switches push vlo up. 40 um keeps vlo within the
       supply; the ``iip3`` bench reads +3.95 dBm at tt
   * - Moving 0.45 mA from M3 into the bleeder (I3 1.4 mA) dropped IIP3 from +4.8 to +0.8 dBm
       (ideal-bias sizing runs)
     - Less quad current for the same signal current widens the switches' transitions relative
       to the signal
     - I3 kept at 1.85 mA
   * - M5 nulls the DC cubic term by 21 dB at tt and 10 dB at ss_cold (``gmdc`` bench) but adds
       only 1.1 dB of IIP3 at 2.4 GHz (+3.95 dBm on, +2.87 dBm off, ``doc/records/m5_offset.rst``),
       against the 4 dB the plan counts on
     - The two-tone figure is set by the quad rather than by the transconductor's cubic term
     - Open: the quad's share is to be reduced in the corner work; iip3_hl stands in the pending
       list
   * - The first M5-off sweep of the gmdc bench shorted vg5h to ground and read a 21 dB worse
       cubic term at ss_cold with M5 on
     - The short pulled vg3 down through the offset resistor and the mode switch, so the
       M5-off case was not the circuit
     - M5 is turned off by its multiplier (alter of the instance's m), which leaves the gate
       lines alone
   * - The second run of the iip3 bench gave the same waveform as the first, so the half
       difference read -404 dB
     - alterparam and reset do not change the amplitude of a sin source
     - The tone sign is a DC source driving the B-source tones, changed by alter between runs
   * - The extractor rejected the iip3 runs as off-grid (33,635.6 steps in the window)
     - ``$&`` substitution in a control line prints 6 digits, so the step 6.103515625 ps became
       6.10352 ps
     - The transient is a ``.tran`` line with expressions, run by ``run``
   * - The cg bench read 13.9 dB at 2.4 GHz instead of 12.4 dB
     - With ``.options interp`` and a maximum step above the output step, ngspice wrote 15,232
       points instead of 16,385, so the window was not coherent
     - cg and band take ``linearize``; iip3 keeps interp with the maximum step equal to the
       output step
   * - At ss_hot and 1.62 V with v2 at 0.36 V, M3 needed vlo of 1.56 to 1.63 V, which no PMOS
       source under a 1.62 V supply gives
     - M3's Vdsat and the switch Vgs stack on v2
     - v2 lowered to 0.31 V at tt, and the vlo source is let into triode at 1.62 V, so vlo sits
       about 0.08 V under vdd
   * - With the start-up injector from gate_p to gate_n, the operating point at ss_cold found a
       false state (gate_p = gate_n = 0.60 V, 0.26 uA) with the injector on
     - The injector clamped the two gates together in weak inversion
     - The injector's drain is vdd
   * - With cascode_n fed from gate_p, the core stayed dead at tt, -40 C, 1.62 V
     - Each cascode line waited on the other
     - cascode_n is mirrored off the cascode_p diode, so both wake from gate_n
   * - Under ``uic`` the dead-state run kicked gate_p 1.4 V above the supply at t = 0+
     - vdd's node started at 0 and stepped through the mirror's gate capacitance
     - ``.ic`` on vdd and mode as well
   * - The dead-state run of the startup bench saved nothing after ``reset``
     - ``reset`` drops the save list
     - The save line is repeated after reset
   * - The s11, noise and iip3 decks failed at once
     - They used ``{hl}``, which their rows do not set
     - The mode pin is tied high there, since those rows are in high-linearity mode

Budgets at the other corners
----------------------------

From the whole ``signoff run signoff/lasmira.toml`` on the schematic (the table in the README):
conversion gain holds with 9 dB or more at every corner and both modes (worst at ff_hot), S11 is
-12.9 dB or lower, and the headroom row holds everywhere (worst 72 mV at ss_hot). The bias
settles within 0.95 us (ss at -40 C and 1.62 V, the dead-state run) and its loop's return ratio
peaks at 0.63 (ff_hot). IIP3 misses at ss_cold (-1.98 dBm) and holds at ss_hot (+1.49 dBm),
ff_cold (+3.84 dBm) and ff_hot (+6.82 dBm); the worst of six mismatch seeds at tt is +0.79 dBm.
The DC cubic null of M5 holds by 10 dB or more at every corner. Fast, hot and 1.62 V together
give 7.9 dB of gain, +5.9 dBm of IIP3 and 57 mV of headroom. Two bias budgets are thin: the vlo
source is at the edge of triode at tt and in triode at 1.62 V, and the cascode_p sink (xmn4) has
44 mV of Vds - Vdsat at ss_hot, under the 50 mV that the signal path keeps. No corner work was
done beyond reading these figures.

Run times
---------

Times of ``signoff sim signoff/lasmira.toml BENCH --corner tt`` on 8 cores, the runs of a bench in
parallel: cg 11 s (five runs), band 20 s, iip3 44 s (eight runs of two transients each, about 20 s
a run), s11, gmdc, noise and headroom under 2 s, power 5 s, startup about 2 s a run and loopgain
1 s. The whole ``signoff run`` takes 2 min. ``.ci/run`` on a clean clone with an empty HOME took
128 s of wall time on 8 cores (17 tests, then the signoff run of 98 figures), against the 30
minutes that CI aims at; a 2-core machine should take about four times as long.

Noise estimate
--------------

The ``noise`` bench runs .noise at 2.4 GHz with the switches held (one of each pair on) and
refers the output noise to the 100 ohm source, so the figure is an estimate and not a periodic
noise analysis. It reads 7.2 dB at tt. The poly resistors were checked once to make noise in
.noise: at tt the body of one RL gives 1.23e-10 V/rtHz and its heads 0.91e-10 V/rtHz of the
5.99e-10 V/rtHz at the output.
