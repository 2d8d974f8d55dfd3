* cmloop: return ratio of the IF common-mode loop on the whole mixer
.include benches/fixtures.sp
.include spice/lasmira.sp

vdd vdd 0 {vdd}
vmode mode 0 {hl*vdd}
venable enable 0 {vdd}
vep ep 0 0
ven en 0 0
xrf rfp rfn ep en rf_port
* LO port at rest: the gates sit at vlo, the LO crossing
xlo lop lon lo_port alo=0
xdut vdd 0 rfp rfn lop lon ifp ifn mode enable sensep sensen lasmira_body
xbb ifp ifn bb_load
.csparam hl={hl}

* Loop broken in common mode between the IF nodes (about 300 ohm) and the sense resistors
* (tens of kohm): DC 0, so the operating point is the closed loop's own
vbreakp sensep ifp dc 0 ac 1
vbreakn sensen ifn dc 0 ac 1

.control
op
let running = v(xdut.xbias.degen) gt 10e-3
let if_cm_v = (v(ifp) + v(ifn))/2
let vbpa_v = v(xdut.vbpa)
let vbp_v = v(xdut.vbp)
let degen_mv = 1000*v(xdut.xbias.degen)
echo "if_cm_v = $&if_cm_v"
echo "vbpa_v = $&vbpa_v"
echo "vbp_v = $&vbp_v"
echo "degen_mv = $&degen_mv"
set running = "$&running"

ac dec 40 100 10g
let t = -((v(ifp) + v(ifn))/2)/((v(sensep) + v(sensen))/2)
let t_mag = mag(t)
let t_phase = 180/pi*cph(t)
let points = length(t_mag)

* low-frequency gain, and the DC sign: negative feedback has T real and positive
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

* no crossing, a positive-feedback sign or a dead bias fails both rows
let valid = crossed*negative*$running
let cm_phase_margin_deg = (180 + crossing_deg)*valid - 180*(1 - valid)
let cm_loop_gain_db = cm_loop_gain_db*negative*$running - 100*(1 - negative*$running)
let cm_ugb_mhz = crossing_hz/1e6
echo "cm_loop_gain_db = $&cm_loop_gain_db"
echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
echo "cm_ugb_mhz = $&cm_ugb_mhz"
.endc
.end
