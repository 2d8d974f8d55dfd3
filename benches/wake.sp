* wake: bias settling after en rises, LO running
.include benches/fixtures.sp
.include spice/lasmira.sp

* wake = 0: en high throughout, for the operating point; wake = 1: en low from the start, so
* the lines are parked, rising in 1 ns at ten. The LO runs at the band's low end: the bias
* does not depend on its frequency, and the run takes a third of the steps of 2.4 GHz
.param flo=0.78e9 hl=1 wake=0 ten=50n tedge=1n tstop=2.6u
.csparam flo={flo} ten={ten} tstop={tstop}
vdd vdd 0 {vdd}
vmode mode 0 {hl*vdd}
venable enable 0 dc {vdd} pwl(0 {(1-wake)*vdd} {ten} {(1-wake)*vdd} {ten+tedge} {vdd})
vep ep 0 0
ven en 0 0
xrf rfp rfn ep en rf_port
xlo lop lon lo_port flo={flo}
xdut vdd 0 rfp rfn lop lon ifp ifn mode enable lasmira
xbb ifp ifn bb_load

* No nodeset. One on gate_n sent a -40 C mismatch seed to ngspice's transient fallback,
* which landed dead; without it every op of the runs converged directly and running
.options interp

.control
set saved = ( v(xdut.xbody.vg1) v(xdut.xbody.vg3) v(xdut.xbody.vg5) v(xdut.xbody.vbp) v(xdut.xbody.vlo) v(ifp) v(ifn) v(xdut.xbody.xbias.degen) v(xdut.xbody.gate_n) v(xdut.xbody.xbias.start) )
save $saved
* operating point, as in the startup bench: 10 mV or more on R_T
op
let degen_now = v(xdut.xbody.xbias.degen)*1e3
set op_mv = "$&degen_now"
setplot const
let degen_op = $op_mv*1e-3
let op_ok = degen_op gt 10e-3
let degen_op_mv = $op_mv
echo "degen_op_mv = $&degen_op_mv"

alterparam wake=1
reset
save $saved
* 32 points an LO period: the bias lines, not the LO's shape, are judged
let dt = 1/flo/32
tran $&dt $&tstop 0 $&dt
let n = length(time)
* every wave averaged over the LO period that ends at each sample, as in the modestep
* bench: the LO ripple on vlo and the IF cancels there
let area = integ(v(xdut.xbody.vg1))
let vg1 = (area[32, n-1] - area[0, n-33])*flo
let area = integ(v(xdut.xbody.vg3))
let vg3 = (area[32, n-1] - area[0, n-33])*flo
let area = integ(v(xdut.xbody.vg5))
let vg5 = (area[32, n-1] - area[0, n-33])*flo
let area = integ(v(xdut.xbody.vbp))
let vbp = (area[32, n-1] - area[0, n-33])*flo
let area = integ(v(xdut.xbody.vlo))
let vlo = (area[32, n-1] - area[0, n-33])*flo
let area = integ(v(xdut.xbody.xbias.degen))
let degen = (area[32, n-1] - area[0, n-33])*flo
let area = integ((v(ifp) + v(ifn))/2)
let common = (area[32, n-1] - area[0, n-33])*flo
let hold = v(xdut.xbody.gate_n) - v(xdut.xbody.xbias.start)
let tw = time[32, n-1]
let last = length(tw) - 1

* latest time at which any line is more than 1% from its value at the run's end
let tout = 0
foreach name vg1 vg3 vg5 vbp vlo degen common
  let wave = $name
  let final = wave[last]
  let outside = abs(wave - final) gt 0.01*abs(final)
  let tline = vecmax(outside*tw)
  let line_us = (tline - ten)*(tline gt ten)*1e6
  echo "$name: $&line_us us"
  let tout = tout + (tline - tout)*(tline gt tout)
end
* a dead, stuck or unreleased bias gets the run's length after the edge
let started = (abs(degen[last]/degen_op - 1) lt 0.05)*op_ok
let released = hold[n-1] ge 0.55
let valid = started*released
let settle = (tout - ten)*(tout gt ten)*valid + (tstop - ten)*(1 - valid)
let degen_mv = degen[last]*1e3
let hold_v = hold[n-1]
echo "degen $&degen_mv mV, gate_n - start $&hold_v V"
let wake_us = settle*1e6
echo "wake_us = $&wake_us"
.endc
.end
