* startup: bias settling after a 1 us supply ramp, and from the dead state
.include benches/fixtures.sp
.include spice/lasmira.sp

* dead = 0: vdd ramps from 0; dead = 1: vdd is there from t = 0 and the core starts
* from the zero-current state set by the .ic line
.param hl=1 dead=0 tramp=1u tstop_ramp=4u tstop_dead=3u tmax=2n
.csparam tramp={tramp}
.csparam tstop_ramp={tstop_ramp}
.csparam tstop_dead={tstop_dead}
.csparam tmax={tmax}
vdd vdd 0 dc {vdd} pwl(0 {dead*vdd} {tramp} {vdd})
* the mode pin is driven from the same supply, so it ramps with it
vmode mode 0 dc {hl*vdd} pwl(0 {dead*hl*vdd} {tramp} {hl*vdd})
venable enable 0 dc {vdd} pwl(0 {dead*vdd} {tramp} {vdd})
vep ep 0 0
ven en 0 0
xrf rfp rfn ep en rf_port
xlo lop lon lo_port alo=0
xdut vdd 0 rfp rfn lop lon ifp ifn mode enable lasmira
xbb ifp ifn bb_load

* No nodeset. One on gate_n sent a -40 C mismatch seed to ngspice's transient fallback,
* which landed dead; without it every op of the runs converged directly and running
* zero-current state; with dead = 0 these are the nodes' values at vdd = 0 anyway.
* vdd and the pins need theirs too: under uic an unset source node starts at 0 and its
* step to vdd kicks gate_p 1.4 V above the supply through the mirror's gate capacitance
.ic v(xdut.xbody.gate_n)=0 v(xdut.xbody.xbias.cascode_n)=0 v(xdut.xbody.xbias.gate_p)={dead*vdd} v(xdut.xbody.xbias.cascode_p)={dead*vdd} v(xdut.xbody.xbias.start)=0
.ic v(vdd)={dead*vdd} v(mode)={dead*hl*vdd} v(enable)={dead*vdd}

.control
* Labelled nets only: the drawn bias is extracted flat and its devices lose their names.
* The reference current is v(degen) over R_T, so v(degen) stands for it
set saved = ( v(xdut.xbody.vg1) v(xdut.xbody.vg3) v(xdut.xbody.vg5) v(xdut.xbody.vbp) v(xdut.xbody.vlo) v(ifp) v(ifn) v(xdut.xbody.xbias.degen) v(xdut.xbody.gate_n) v(xdut.xbody.xbias.start) )
save $saved
op
let degen_now = v(xdut.xbody.xbias.degen)*1e3
set op_mv = "$&degen_now"
* kept in the const plot, which both transients see. An op that fell into the dead
* state would make a dead run look started, so the operating point must hold 10 mV or
* more on R_T: the core runs 15 to 32 uA through about 4.4 kohm over the corners
setplot const
let degen_op = $op_mv*1e-3
let op_ok = degen_op gt 10e-3
let degen_op_mv = $op_mv
echo "degen_op_mv = $&degen_op_mv"

* run 0: supply ramp; run 1: dead start
set settle_worst = 0
foreach run 0 1
  if $run eq 0
    set label = ramp
    tran $&tmax $&tstop_ramp 0 $&tmax
  else
    set label = dead
    alterparam dead=1
    reset
    * reset drops the save list
    save $saved
    tran $&tmax $&tstop_dead 0 $&tmax uic
  end
  let tfrom = tramp*(1 - $run)
  let tlen = tstop_ramp*(1 - $run) + tstop_dead*$run
  let degen = v(xdut.xbody.xbias.degen)
  * injector's gate to source, 0.55 V or more below zero once released
  let hold = v(xdut.xbody.gate_n) - v(xdut.xbody.xbias.start)
  let common = (v(ifp) + v(ifn))/2
  let last = length(time) - 1
  * latest time at which any line is more than 1% from its value at the run's end
  let tout = 0
  foreach name v(xdut.xbody.vg1) v(xdut.xbody.vg3) v(xdut.xbody.vg5) v(xdut.xbody.vbp) v(xdut.xbody.vlo) degen common
    let wave = $name
    let final = wave[last]
    let outside = abs(wave - final) gt 0.01*abs(final)
    let tline = vecmax(outside*time)
    let tout = tout + (tline - tout)*(tline gt tout)
  end
  * a dead, stuck or unreleased bias gets the run's length
  let started = (abs(degen[last]/degen_op - 1) lt 0.05)*op_ok
  let released = hold[last] ge 0.55
  let valid = started*released
  let settle = (tout - tfrom)*(tout gt tfrom)*valid + tlen*(1 - valid)
  let settle_us = settle*1e6
  let degen_mv = degen[last]*1e3
  let hold_v = hold[last]
  echo "$label run: settle $&settle_us us"
  echo "$label run: degen $&degen_mv mV"
  echo "$label run: gate_n - start $&hold_v V"
  let worst = $settle_worst
  let worst = worst + (settle_us - worst)*(settle_us gt worst)
  set settle_worst = "$&worst"
end
echo "settle_us = $settle_worst"
.endc
.end
