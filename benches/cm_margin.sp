* cm_margin: return ratio of the IF common-mode loop on lasmira_cmfb alone, lasmira_load and the baseband input on its nodes
.include benches/fixtures.sp
.include spice/lasmira_load.sp

* vbp from the bias cell's replica at its 88 uA; vbph on vbp in HL and on vdd in LP
vdd vdd 0 {vdd}
xm9r vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.35 nf=2 ad=1.5225 as=3.045 pd=11.08 ps=22.16
ireplica vbp 0 88u
bvbph vbph 0 v = {hl}*v(vbp) + (1 - {hl})*v(vdd)
ven en 0 {vdd}
vpd pd 0 0

* the quad's current a side at tt, 2.6 mA in LP and 2.75 mA in HL
iquadp ifp 0 {2.6m + hl*0.15m}
iquadn ifn 0 {2.6m + hl*0.15m}
xload ifp ifn vbpa vbph vdd 0 lasmira_load
xbb ifp ifn bb_load
xdut sensep sensen vbpa vbp en pd vdd 0 lasmira_cmfb
.csparam hl={hl}

* loop broken in common mode between the IF nodes and the sense resistors
vbreakp sensep ifp dc 0 ac 1
vbreakn sensen ifn dc 0 ac 1

.control
op
let if_cm_v = (v(ifp) + v(ifn))/2
let vbpa_v = v(vbpa)
echo "if_cm_v = $&if_cm_v"
echo "vbpa_v = $&vbpa_v"

ac dec 40 100 10g
let t = -((v(ifp) + v(ifn))/2)/((v(sensep) + v(sensen))/2)
let t_mag = mag(t)
let t_phase = 180/pi*cph(t)
let points = length(t_mag)
let cm_loop_gain_db = db(t_mag[0])
let negative = real(t[0]) gt 0

* first fall through |T| = 1, interpolated in log frequency
let crossed = 0
let crossing_hz = 0
let crossing_deg = -180
let index = 1
while index lt points
  if crossed eq 0
    if t_mag[index] lt 1
      if t_mag[index - 1] ge 1
        let fraction = ln(t_mag[index - 1])/(ln(t_mag[index - 1]) - ln(t_mag[index]))
        let crossing_hz = exp(ln(real(frequency[index - 1])) + fraction*(ln(real(frequency[index])) - ln(real(frequency[index - 1]))))
        let crossing_deg = t_phase[index - 1] + fraction*(t_phase[index] - t_phase[index - 1])
        let crossed = 1
      end
    end
  end
  let index = index + 1
end

* no crossing or a positive-feedback sign reads -180
let valid = crossed*negative
let cm_phase_margin_deg = (180 + crossing_deg)*valid - 180*(1 - valid)
let cm_ugb_mhz = crossing_hz/1e6
echo "cm_loop_gain_db = $&cm_loop_gain_db"
echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
echo "cm_ugb_mhz = $&cm_ugb_mhz"
.endc
.end
