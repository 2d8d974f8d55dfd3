* mode_step: settling of the mode block's switched gate lines after a mode change
.include spice/lasmira_mode.sp

* HL from the operating point, to LP at t1, back to HL at t2, each edge 1 ns; settling
* counts from the start of an edge. A segment is the 1 us limit plus a guard at its end
* for the drift test. No LO here, so the lines carry no ripple and need no averaging
.param tpre=50n tseg=1.1u tguard=100n tedge=1n dt=0.5n
.param t1={tpre} t2={tpre+tseg} tstop={tpre+2*tseg}
.csparam t1={t1} t2={t2} tseg={tseg} tguard={tguard} dt={dt} vdd={vdd}

vdd vdd 0 {vdd}
vmode mode 0 dc {vdd} pwl(0 {vdd} {t1} {vdd} {t1+tedge} 0 {t2} 0 {t2+tedge} {vdd})
ven en 0 {vdd}
xdut mode en vg1 vg5 vbp vg1h vg5h vbph pd vdd 0 lasmira_mode

* the bias's lines as Thevenin sources, from lasmira_bias at ss_cold, where the PMOS
* switches bind (output resistance at 1 kHz in brackets): vg1 at 0.93 V from the M1
* replica (0.77 kohm, taken at 2 kohm) with its 1.5 pF; vg5 at 1.13 V through the offset
* resistor (16.6 kohm) with its 0.4 pF; vbp from the bleeder's diode (3.6 kohm) with its
* 0.65 pF, 1.2 V under vdd, near the least the bias gives (1.19 V at ff_hot), where the
* NMOS switch conducts least
vs1 s1 0 0.93
rs1 s1 vg1 2k
cs1 vg1 0 1.5p
vs5 s5 0 1.13
rs5 s5 vg5 17k
cs5 vg5 0 0.4p
vsb sb 0 {vdd-1.2}
rsb sb vbp 3.6k
csb vbp 0 0.65p

* the gm cell's gates on the switched lines: M1b, M5 and M9b of both sides, with v2 at
* 0.36 V and the RF pins at 0 V; their wire loads as in spice/lasmira.sp
vv2 v2 0 0.36
xm1bp v2 vg1h 0 0 sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xm1bn v2 vg1h 0 0 sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xm5p vdd vg5h v2 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=4.35 as=2.9 pd=31.74 ps=21.16
xm5n vdd vg5h v2 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=4.35 as=2.9 pd=31.74 ps=21.16
xm9bp v2 vbph vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xm9bn v2 vbph vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
cw_vg1 vg1 0 5f
cw_vg1h vg1h 0 9f
cw_vg5h vg5h 0 7f
cw_vbp vbp 0 15f
cw_vbph vbph 0 12f

* output on a uniform grid, also the largest step
.options interp
.tran {dt} {tstop} 0 {dt}

.control
save vg1h vg5h vbph vg1 vg5 vbp
run
let n = length(time)
let i1 = floor(t1/dt + 0.5)
let i2 = floor(t2/dt + 0.5)
let iend = n - 1
let iguard = floor(tguard/dt + 0.5)
let tw = time

* a switch that does not pass or does not cut its line would read as settled at once,
* so each end state is checked against its mode
let hl_ok = (abs(vg1h[iend] - vg1[iend]) lt 0.01*vg1[iend])
let hl_ok = hl_ok*(abs(vg5h[iend] - vg5[iend]) lt 0.01*vg5[iend])
let hl_ok = hl_ok*(abs(vbph[iend] - vbp[iend]) lt 0.01*vbp[iend])
let lp_ok = (vg1h[i2] lt 1e-3)*(vg5h[i2] lt 1e-3)*(vbph[i2] gt 0.99*vdd)
let valid = hl_ok*lp_ok
echo "end states: hl $&hl_ok, lp $&lp_ok"

* direction 0: HL to LP, segment t1 to t2; direction 1: LP to HL, t2 to the end
let worst = 0
foreach dir 0 1
  let istart = i1*(1 - $dir) + i2*$dir
  let istop = i2*(1 - $dir) + iend*$dir
  let tstart = tw[istart]
  let inseg = (tw gt tstart)*(tw le tw[istop])
  let tout = tstart
  foreach name vg1h vg5h vbph
    let wave = v($name)
    let final = wave[istop]
    * 1% of the final value, 1 mV for a line that ends at 0 V
    let tol = 0.01*abs(final)
    let tol = tol + (1e-3 - tol)*(tol lt 1e-3)
    let outside = abs(wave - final) gt tol
    let tline = vecmax(outside*inseg*tw)
    let line_us = (tline - tstart)*(tline gt tstart)*1e6
    echo "direction $dir, $name: $&line_us us"
    let tout = tout + (tline - tout)*(tline gt tout)
    * drift test: the change over the guard, run on for a whole segment, stays under
    * half the band; a slow line would otherwise look settled near the end
    let drift = abs(wave[istop] - wave[istop - iguard])*tseg/tguard
    let valid = valid*(drift lt tol/2)
    * the level before the first step is the settled HL level
    if $dir eq 1
      let valid = valid*(abs(wave[i1] - final) lt tol)
    end
  end
  let settle = tout - tstart
  let valid = valid*(settle le tseg - tguard)
  let settle_us = settle*1e6
  echo "direction $dir (0: HL to LP, 1: LP to HL): settle $&settle_us us"
  let worst = worst + (settle_us - worst)*(settle_us gt worst)
end
echo "valid $&valid"
* a run that cannot tell reads 1000 us
let mode_step_us = worst*valid + 1000*(1 - valid)
echo "mode_step_us = $&mode_step_us"
.endc
.end
