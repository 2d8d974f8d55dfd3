* s11: input match, small signal, LO held in one switch state
.include benches/fixtures.sp
.include spice/lasmira.sp

vdd vdd 0 {vdd}
* high-linearity mode
vmode mode 0 {vdd}
venable enable 0 {vdd}
vep ep 0 dc 0 ac 0.5
ven en 0 dc 0 ac 0.5 180
xrf rfp rfn ep en rf_port
vlop lop 0 0
vlon lon 0 0
xdut vdd 0 rfp rfn lop lon ifp ifn mode enable lasmira
xbb ifp ifn bb_load
* switch state held: sw1 and sw3 on, sw2 and sw4 off
vgp xdut.xbody.gp 0 {vdd}
vgn xdut.xbody.gn 0 0

.control
save rfp rfn ep en xdut.xbody.xgm.v2p l.xdut.xbody.xlpkp.lpk#branch
ac lin 18 0.8e9 2.5e9
* gamma of the 100 ohm port from the pin voltage over the EMF
let gamma = 2*(v(rfp) - v(rfn))/(v(ep) - v(en)) - 1
let s11 = db(gamma)
let s11_max_db = vecmax(s11)
echo "s11_max_db = $&s11_max_db"
ac lin 1 2.4e9 2.4e9
let v2_phase_deg = 180/pi*cph(v(xdut.xbody.xgm.v2p)/v(rfp))
echo "v2_phase_deg = $&v2_phase_deg"
* current into the quad over the pin voltage, for the record of both modes
let quad_gm_ms = 1000*mag(l.xdut.xbody.xlpkp.lpk#branch/v(rfp))
echo "quad_gm_ms = $&quad_gm_ms"
.endc
.end
