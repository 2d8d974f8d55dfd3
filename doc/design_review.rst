Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it by
hand. Each finding below is kept with the fix the plan took and the test or run that covers it in
this project. "Open" means the covering test does not exist yet; the reason is given.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - With M1, M3 and M5 at one gm/Id, M3 and M5 split v2's current in a fixed ratio and M1's
       cubic term passes through (about +1 dB of IIP3 instead of 6 dB)
     - M5 in moderate inversion with its gate offset from the vg3 replica (resistor xr5 in
       lasmira_bias); W5 and the offset sized from a DC sweep through 50 ohm
     - ``gmdc`` bench, project row ``aux_cubic_null`` (cubic term down 6 dB or more with M5 on) at
       all five corners. The IIP3 runs with M5 on, off and at +-20 mV are in
       ``doc/records/m5_offset.rst``
   * - R2
     - high
     - A 7.5 GHz pole at v2 delays M5's products by 17.7 degrees at 2.4 GHz and caps the null
     - C(v2) kept small; gm3 + gm5 is about 17 mS (ideal-bias sizing run at tt)
     - ``s11`` bench prints ``v2_phase_deg`` (phase of v2 over the RF pin at 2.4 GHz); iip3 rows
   * - R3
     - high
     - M3 had 0.25 V of Vds against a Vdsat of 0.27 to 0.30 V; the stack was written at ss_cold
     - Stack written at ss_hot and fast-hot at 1.62 V; RL 325 ohm; M3 at gm/Id 7
     - ``headroom`` bench and project rows ``headroom`` (every corner, both modes) and
       ``headroom_ff_hot_low_supply``
   * - R4
     - medium
     - LP at ss_hot with the whole bleeder on: I3 falls, v2's pole drops to 3.5 GHz, CG under 5 dB
     - M9b, a quarter of the bleeder, switches off with M1b; RL 300 to 350 ohm
     - ``cg_2g4_lp`` at every corner; the .ac record of the quad current in both modes is
       ``doc/records/quad_current.rst``
   * - R5
     - high
     - With tones at LO + 20 and + 30 MHz, IM2 (f2 - f1) lands in the 10 MHz IM3 bin
     - Each iip3 point runs twice with both tones inverted; the extractor takes half the difference
     - Extractor tests ``im2_in_im3_bin_cancelled``, ``im2_in_im3_bin_uncancelled`` and
       ``tone_order`` in ``make test``
   * - R6
     - medium
     - ngspice's fft pads to a power of two, so a 10 ps step puts the tones between bins
     - Window of whole 10 MHz periods on 2^15 points; the extractor rejects an off-grid run
     - Extractor tests ``step_10ps_off_grid``, ``adaptive_steps_off_grid`` and ``cubic_iip3``
       (recovered within 0.1 dB)
   * - R7
     - low
     - Dividing by the source EMF instead of the pin voltage reads the gain 6 dB low
     - ``cg_db`` is V(ifp,ifn) at 20 MHz over V(rfp,rfn) at frf from one coherent window
     - ``cg`` bench; the run at 25 ohm a side is in ``doc/records/cg_source.rst``
   * - R8
     - high
     - A bias that never starts has flat lines "within 1% of final", so settle_us reads 0
     - settle_us is the run's length unless the reference current is within 5% of a forced start
       and the start-up device carries under 1% of it; a second run from the dead state
     - ``startup`` and ``startup_mismatch`` rows. The planted slip (injector gate tied to vss) is
       open: the fault is not built yet and stands in the pending list
   * - R9
     - high
     - A bypass cap inside the constant-gm loop at T = 0.67 takes 4.1 us to settle
     - No cap on a loop node; loop broken by a 1e9 H inductor
     - ``loopgain`` bench at five corners, proven on a loop of known return ratio 0.5
       (``tests/cases/loopgain_known.sp``, case ``loopgain_known_ratio`` of ``make test``);
       startup rows
   * - R10
     - medium
     - The IIP2 fault in the quad's schematic never reaches the model once the quad is extracted
     - The model fault is one RL 10% long; the layout fault is listed in the quad's own
       configuration
     - Open: the model and the layout are not built yet; both faults stand in the pending list
   * - R11
     - medium
     - At -25 dBm tones IM3 sits where settling residue leaks most; CI fits 30 minutes only while
       one extracted iip3 run stays under 8 minutes
     - Tones at -20 dBm, maximum step LO/64, LO high-pass corner near 30 MHz, LO off in the
       startup bench
     - iip3 run times and the CI time are in ``doc/design_notes.rst`` (schematic); two windows
       agree in ``doc/records/settling.rst``; the timed extracted run is open until the core is
       drawn

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 30

   * - Case
     - Failing case
     - Fix
     - Test or run
   * - 1
     - Fast process, 85 C at 1.62 V: the constant-gm bias raises I3 RL by about 1.5, and no locked
       corner combines fast, hot and the low supply, so the drain stack could fail unseen
     - Project rows at that crossing. The case was run: with the constant-gm currents and the vlo
       replica, the stack keeps 57 mV of margin there, the gain is 7.9 dB and IIP3 +5.9 dBm
     - Rows ``cg_2g4_hl_ff_hot_low_supply``, ``iip3_ff_hot_low_supply`` and
       ``headroom_ff_hot_low_supply`` at ff_hot with vdd 1.62 V
   * - 2
     - A mismatched mixer can pass IIP3 falsely because IM2 adds to IM3 in the 10 MHz bin
     - The same as R5: two runs with inverted tones and half the difference
     - Extractor tests as for R5; ``iip3_mismatch`` runs six seeds through the same extractor
