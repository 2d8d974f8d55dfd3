* v2pole: pole of node v2 in the whole mixer, LO at rest, 2.4 GHz
.include benches/fixtures.sp
.include spice/lasmira.sp

vdd vdd 0 {vdd}
vmode mode 0 {hl*vdd}
venable enable 0 {vdd}
vep ep 0 0
ven en 0 0
xrf rfp rfn ep en rf_port
vlop lop 0 0
vlon lon 0 0
xdut vdd 0 rfp rfn lop lon ifp ifn mode enable lasmira
xbb ifp ifn bb_load
* differential test current, as the signal drives v2
iv2p 0 xdut.xbody.xgm.v2p dc 0 ac 1
iv2n 0 xdut.xbody.xgm.v2n dc 0 ac 1 180

.control
save xdut.xbody.xgm.v2p
ac lin 1 2.4e9 2.4e9
* pole of the node's own G and C, from the admittance the test current sees
let admittance = 1/v(xdut.xbody.xgm.v2p)
let c_v2 = imag(admittance)/(2*pi*2.4e9)
let c_v2_ff = 1e15*c_v2
let v2_pole_ghz = real(admittance)/(2*pi*c_v2)/1e9
echo "c_v2_ff = $&c_v2_ff"
echo "v2_pole_ghz = $&v2_pole_ghz"
.endc
.end
