* s11_sweep: input match over the band, small signal, LO held in one switch state, either mode
.include benches/fixtures.sp
.include spice/lasmira.sp

vdd vdd 0 {vdd}
vmode mode 0 {hl*vdd}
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
save rfp rfn ep en
ac lin 18 0.8e9 2.5e9
* gamma of the 100 ohm port from the pin voltage over the EMF
let gamma = 2*(v(rfp) - v(rfn))/(v(ep) - v(en)) - 1
let s11_db = db(gamma)
* the sweep for the curve, frequency and dB a line, in the run's folder
wrdata s11_sweep.dat s11_db
let s11_points = length(s11_db)
let s11_max_db = vecmax(s11_db)
echo "s11_points = $&s11_points"
echo "s11_max_db = $&s11_max_db"
.endc
.end
