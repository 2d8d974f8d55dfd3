Design notes
============

The first cut is the whole mixer on transistors, sized at the typical corner. Figures here come
from the schematic. Sizing runs with ideal bias voltages (the bias block not yet in place) are
marked as such; every other figure names the bench and corner it comes from.

Operating point
---------------

At tt in high-linearity mode each side carries 4.2 mA in M1 (M1a three quarters, M1b a quarter),
2.1 mA in the bleeder, 0.25 mA in M5 and 1.85 mA in M3 and the quad. M1 runs at gm/Id 6.3, so
1/(gm + gmb) is 32 ohm and S11 is -14.9 dB at tt (``s11`` bench). M3 runs at gm/Id 7 with a Vdsat
of 0.15 V. M5 runs at gm/Id 10 with its gate 0.13 to 0.17 V under vg3. The gain from the pin
voltage to the quad current is about 26 mS, and with RL = 325 ohm the conversion gain at 2.4 GHz is
12.5 dB (``cg`` bench, tt).

Failures met and their fixes
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - The bleeder with L = 0.35 um and 30 um fingers needed a gate at 0.2 V at tt for 2.1 mA,
       which leaves nothing at ss_cold
     - The pfet_01v8 threshold is near 1 V; the model also bins on finger width, so the sizing
       deck's fingers did not match the cell's
     - 240 um in 10 um fingers (M9a 180, M9b 60); Vsg is 1.23 V at tt. The replica in the bias
       uses the same finger width
   * - With the quad sources at 0.72 V, the switches needed vlo = 1.70 V at ss_cold, 1.62 V
       (ideal-bias sizing run with the tt currents forced), above the supply
     - Switch threshold with 0.72 V of source-body bias plus a Vov of 0.15 to 0.2 V
     - The constant-gm bias lowers the currents at ss_cold, and the vlo source runs into triode
       at 1.62 V, so vlo sits about 0.1 V under vdd there; the headroom row holds at every
       corner (worst 69.5 mV at ss_hot, ``headroom`` bench). Tying the switch bodies to their
       sources gained only 80 mV and was not taken
   * - IIP3 at 2.4 GHz fell with the LO frequency: +8.5 dBm at 0.9 GHz, +5.8 dBm at 1.6 GHz,
       +3.2 dBm at 2.4 GHz (ideal-bias sizing runs, 60 um switches)
     - The switching quad: the current into the quad alone reaches +9.8 dBm at 2.4 GHz, and
       neither Lpk, CL nor the junction areas of M1, M3 and M9 moved the figure
     - Switch width chosen at the optimum: 120 um gave +1.3 dBm, 60 um +3.2 dBm, 30 um +4.7 dBm
       and 20 um +4.8 dBm, while narrower switches push vlo up. 40 um keeps vlo within the
       supply; the ``iip3`` bench reads +4.06 dBm at tt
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
   * - The s11, noise and iip3 decks failed at once
     - They used ``{hl}``, which their rows do not set
     - The mode pin is tied high there, since those rows are in high-linearity mode

Budgets at the other corners
----------------------------

From the whole ``signoff run signoff/lasmira.toml`` on the schematic: conversion gain holds with
9.0 dB or more at every corner and both modes (worst at ff_hot), S11 is -12.9 dB or lower, and the
headroom row holds everywhere (worst 69.5 mV at ss_hot). IIP3 misses at ss_cold (-1.73 dBm) and
holds at ss_hot (+1.44 dBm), ff_cold (+4.02 dBm) and ff_hot (+6.77 dBm). The worst of six mismatch
seeds at tt is +1.03 dBm. Fast, hot and 1.62 V together give 7.9 dB of gain, +5.9 dBm of IIP3 and 58.8 mV of
headroom. No corner work was done beyond reading these figures.

Run times
---------

Times of ``signoff sim signoff/lasmira.toml BENCH --corner tt`` on 8 cores, the runs of a bench in
parallel: cg 11 s (five runs), band 20 s, iip3 44 s (eight runs of two transients each, about 20 s
a run), s11, gmdc, noise and headroom under 2 s, power 5 s. The whole ``signoff run`` took 2 min.
