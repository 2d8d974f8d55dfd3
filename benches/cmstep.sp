* cmstep: closed-loop step of the IF common-mode loop on the whole mixer
.include benches/fixtures.sp
.include spice/lasmira.sp

.param hl=1 step=5m tstep=50n tstop=450n
.csparam tstep={tstep}
.csparam step={step}
.csparam tstop={tstop}
vdd vdd 0 {vdd}
vmode mode 0 {hl*vdd}
venable enable 0 {vdd}
vep ep 0 0
ven en 0 0
xrf rfp rfn ep en rf_port
xlo lop lon lo_port alo=0
xdut vdd 0 rfp rfn lop lon ifp ifn mode enable sensep sensen lasmira_body
xbb ifp ifn bb_load

* The step goes in where cmloop breaks the loop, in common mode between the IF nodes and
* the sense resistors. The IF level answers with -T/(1 + T) of it, whose overshoot is read
* as a phase margin for a two-pole loop
vstepp sensep ifp dc 0 pulse(0 {step} {tstep} 0.1n 0.1n 1)
vstepn sensen ifn dc 0 pulse(0 {step} {tstep} 0.1n 0.1n 1)

.control
tran 0.1n $&tstop 0 0.1n
let common = (v(ifp) + v(ifn))/2
let before = common[0]
let response = common - before
let last = length(time) - 1
let final = response[last]

* final is negative: the loop pulls the IF level down by about the step
let peak = vecmin(response)
let overshoot = (peak - final)/final
let overshoot_pct = 100*overshoot
let tracking = -final/step

* latest time outside 1% of the final value, from the step
let outside = abs(response - final) gt 0.01*abs(final)
let settle_ns = 1e9*(vecmax(outside*time) - tstep)

* second-order equivalent: damping from the overshoot, then the margin
let logos = ln(overshoot + 1e-9)
let zeta = -logos/sqrt(pi^2 + logos^2)
let margin = atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
let step_margin_deg = 180/pi*margin

echo "cm_step_tracking = $&tracking"
echo "cm_step_overshoot_pct = $&overshoot_pct"
echo "cm_step_settle_ns = $&settle_ns"
echo "cm_step_margin_deg = $&step_margin_deg"
.endc
.end
