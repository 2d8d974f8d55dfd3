* stress: the mixer with the LO at 3.5 dBm, the circuit of tools/stress.tcl's runs
.include benches/fixtures.sp
.include spice/lasmira.sp

* The tool sets one of run_hl, run_lp, run_off and run_ramp. hl and lp carry two -20 dBm
* tones at LO + 20 and + 30 MHz; off holds en low; ramp brings vdd and both pins up in
* 1 us, HL, LO running from the start. The LO runs at the band's low end, where the
* gates swing furthest
.param flo=0.78e9 tramp=1u aemf=44.72m
* the ramp run lasts until the bias has settled at its slow cold corner (1 us after the
* ramp, bias_startup); it takes 32 points an LO period against 64 in the others, so a
* sampled peak there can read up to 0.5% of a gate's LO swing low (about 3 mV)
.param tstop={150n + run_ramp*2.15u} steps={64 - 32*run_ramp}
.param hl={run_hl + run_ramp} on={1 - run_off} tones={run_hl + run_lp}
vdd vdd 0 dc {vdd} pwl(0 {(1 - run_ramp)*vdd} {tramp} {vdd})
vmode mode 0 dc {hl*vdd} pwl(0 {(1 - run_ramp)*hl*vdd} {tramp} {hl*vdd})
venable enable 0 dc {on*vdd} pwl(0 {(1 - run_ramp)*on*vdd} {tramp} {on*vdd})
vep ep 0 dc 0 sin(0 {tones*aemf} {flo+20e6}) 
vep2 ep ep2 dc 0 sin(0 {tones*aemf} {flo+30e6})
ven en 0 dc 0 sin(0 {tones*aemf} {flo+20e6} 0 0 180)
ven2 en en2 dc 0 sin(0 {tones*aemf} {flo+30e6} 0 0 180)
xrf rfp rfn ep2 en2 rf_port
xlo lop lon lo_port flo={flo}
xdut vdd 0 rfp rfn lop lon ifp ifn mode enable lasmira
xbb ifp ifn bb_load

* No nodeset. One on gate_n sent a -40 C mismatch seed to ngspice's transient fallback,
* which landed dead; without it every op of the runs converged directly and running
.options interp
.tran {1/flo/steps} {tstop} 0 {1/flo/steps}
