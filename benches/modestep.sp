* modestep: settling of the switched gate lines and the IF common mode after a mode change
.include benches/fixtures.sp
.include spice/lasmira.sp

* HL from the operating point, to LP at t1, back to HL at t2, each edge 1 ns; settling
* counts from the start of an edge. tpre lets the LO couplers settle, and the level at
* t1 is checked against the HL level at the end. A segment is the 1 us limit plus a
* guard at its end for the drift test. The LO runs at the band's low end: the mode lines do
* not depend on its frequency, and the run takes a third of the steps that 2.4 GHz needs
.param flo=0.78e9 tpre=50n tseg=1.1u tguard=100n tedge=1n
.param t1={tpre} t2={tpre+tseg} tstop={tpre+2*tseg}
.csparam flo={flo} t1={t1} t2={t2} tstop={tstop} tseg={tseg} tguard={tguard} tedge={tedge} vdd={vdd}
vdd vdd 0 {vdd}
vmode mode 0 dc {vdd} pwl(0 {vdd} {t1} {vdd} {t1+tedge} 0 {t2} 0 {t2+tedge} {vdd})
venable enable 0 {vdd}
vep ep 0 0
ven en 0 0
xrf rfp rfn ep en rf_port
xlo lop lon lo_port flo={flo}
xdut vdd 0 rfp rfn lop lon ifp ifn mode enable lasmira
xbb ifp ifn bb_load

* no nodeset, as in the startup bench

* output on a grid of 32 points an LO period, also the largest step; the lines' levels,
* averaged over a period, are judged, not the LO's shape
.options interp
.tran {1/flo/32} {tstop} 0 {1/flo/32}

.control
save v(xdut.xbody.vg1h) v(xdut.xbody.vg5h) v(xdut.xbody.vbph) v(xdut.xbody.vg1) v(xdut.xbody.vg5) v(xdut.xbody.vbp) ifp ifn
run
let n = length(time)
let dt = 1/flo/32
* IF common mode and switched gate lines averaged over the LO period that ends at each
* sample: the LO ripple and its harmonics are periodic in that window, so they cancel
* and the 1% test sees the line's level only. The gate lines carry about 1 mV of LO
* ripple in LP, through the gates of M1b, M5 and M9b, as much as the 1 mV band of a line
* that ends at 0 V. Every wave is cut to start one period in, where the average begins
let area = integ((v(ifp) + v(ifn))/2)
let common = (area[32, n-1] - area[0, n-33])*flo
let area = integ(v(xdut.xbody.vg1h))
let vg1h = (area[32, n-1] - area[0, n-33])*flo
let area = integ(v(xdut.xbody.vg5h))
let vg5h = (area[32, n-1] - area[0, n-33])*flo
let area = integ(v(xdut.xbody.vbph))
let vbph = (area[32, n-1] - area[0, n-33])*flo
let whole = v(xdut.xbody.vg1)
let vg1 = whole[32, n-1]
let whole = v(xdut.xbody.vg5)
let vg5 = whole[32, n-1]
let whole = v(xdut.xbody.vbp)
let vbp = whole[32, n-1]
let tw = time[32, n-1]

let i1 = floor(t1/dt + 0.5) - 32
let i2 = floor(t2/dt + 0.5) - 32
let iend = length(tw) - 1
let iguard = floor(tguard/dt + 0.5)

* a dead bias, or a switch that does not pass or does not cut its line, would read
* as settled at once, so each end state is checked against its mode
let hl_ok = (vg1[iend] gt 0.5)*(abs(vg1h[iend] - vg1[iend]) lt 0.01*vg1[iend])
let hl_ok = hl_ok*(abs(vg5h[iend] - vg5[iend]) lt 0.01*vg5[iend])
let hl_ok = hl_ok*(abs(vbph[iend] - vbp[iend]) lt 0.01*vbp[iend])
let lp_ok = (vg1[i2] gt 0.5)*(vg1h[i2] lt 1e-3)*(vg5h[i2] lt 1e-3)
let lp_ok = lp_ok*(vbph[i2] gt 0.99*vdd)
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
  foreach name vg1h vg5h vbph common
    let wave = $name
    let final = wave[istop]
    * 1% of the final value, 1 mV for a line that ends at 0 V
    let tol = 0.01*abs(final)
    let tol = tol + (1e-3 - tol)*(tol lt 1e-3)
    let outside = abs(wave - final) gt tol
    let tline = vecmax(outside*inseg*tw)
    let line_us = (tline - tstart)*(tline gt tstart)*1e6
    echo "direction $dir, $name: $&line_us us"
    let tout = tout + (tline - tout)*(tline gt tout)
    * drift test: the change over the guard, run on for a whole segment, stays
    * under half the band; a slow line would otherwise look settled near the end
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
let mode_settle_us = worst*valid + 1000*(1 - valid)
echo "mode_settle_us = $&mode_settle_us"
.endc
.end
