* bias_startup: lasmira_bias alone, starting after a 1 us supply ramp, lines on the mixer's loads
.include spice/lasmira_bias.sp

.param tramp=1u tstop=4u tmax=2n
.csparam tramp={tramp}
.csparam tstop={tstop}
.csparam tmax={tmax}
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
* en ramps with the supply; pd, its inverse from lasmira_mode, stays low
ven en 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vpd pd 0 0
xdut vdd 0 en pd gate_n gate_k vg1 vg3 vg5 vbp vlo lasmira_bias
* the top joins gate_k to gate_n
vk gate_k gate_n 0
* the mixer's loads on the lines, rounded up: M1a and M1b gates and the mode switch on
* vg1; M3 on vg3; M5 behind its switch on vg5; the bleeders and IF sources on vbp; the
* quad's gate resistors and couplers on vlo
cg1 vg1 0 2p
cg3 vg3 0 1p
cg5 vg5 0 1p
cbp vbp 0 1p
clo vlo 0 5p

* forced start: the op is taken at the loop's working point
.nodeset v(gate_n)=0.8 v(xdut.start)=0

.control
* labelled nets only: the drawn bias is extracted flat and its devices lose their names.
* The reference current is v(degen) over R_T, so v(degen) stands for it
save v(vg1) v(vg3) v(vg5) v(vbp) v(vlo) v(gate_n) v(xdut.degen) v(xdut.start)
op
let degen_now = v(xdut.degen)*1e3
set forced_mv = "$&degen_now"
* an op that fell into the dead state would make a dead run look started, so the
* forced point must hold 10 mV or more on R_T
setplot const
let degen_forced = $forced_mv*1e-3
let forced_ok = degen_forced gt 10e-3
let degen_op_mv = $forced_mv
echo "degen_op_mv = $&degen_op_mv"

tran $&tmax $&tstop 0 $&tmax
let degen = v(xdut.degen)
* injector's gate to source, 0.55 V or more below zero once released
let hold = v(gate_n) - v(xdut.start)
let last = length(time) - 1
* latest time at which any line is more than 1% from its value at the run's end
let tout = 0
foreach name v(vg1) v(vg3) v(vg5) v(vbp) v(vlo) degen
  let wave = $name
  let final = wave[last]
  let outside = abs(wave - final) gt 0.01*abs(final)
  let tline = vecmax(outside*time)
  let tout = tout + (tline - tout)*(tline gt tout)
end
* a dead, stuck or unreleased bias gets the run's length
let started = (abs(degen[last]/degen_forced - 1) lt 0.05)*forced_ok
let released = hold[last] ge 0.55
let valid = started*released
let settle = (tout - tramp)*(tout gt tramp)*valid + tstop*(1 - valid)
let settle_us = settle*1e6
let degen_mv = degen[last]*1e3
let hold_v = hold[last]
echo "degen_mv = $&degen_mv"
echo "hold_v = $&hold_v"
echo "settle_us = $&settle_us"
.endc
.end
