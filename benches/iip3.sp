* iip3: two tones at LO + 20 and LO + 30 MHz, run again with both tones inverted
.include benches/fixtures.sp
.include spice/lasmira.sp

.param flo=2.4e9 f1={flo+20e6} f2={flo+30e6}
* -20 dBm available a tone: 89.4 mV EMF differential. The extractor reads the level from
* the pin_dbm vector written beside the output, so it is set here alone
.param pin=-20 aemf={sqrt(8*1e-3*pow(10, pin/10)*100)/2}
.csparam pin={pin}
.param tsettle=50n twin=200n
vdd vdd 0 {vdd}
* high-linearity mode
vmode mode 0 {vdd}
venable enable 0 {vdd}
* tone sign as a node, so the second run can invert both tones
vsgn sgn 0 1
bep ep 0 v = v(sgn)*{aemf}*(sin(2*pi*{f1}*time) + sin(2*pi*{f2}*time))
ben en 0 v = -v(sgn)*{aemf}*(sin(2*pi*{f1}*time) + sin(2*pi*{f2}*time))
xrf rfp rfn ep en rf_port
xlo lop lon lo_port flo={flo}
xdut vdd 0 rfp rfn lop lon ifp ifn mode enable lasmira
xbb ifp ifn bb_load

* output on a grid of window/2^15, so every tone and product falls on a 5 MHz bin; the
* step stays under LO/64 and is also the largest, so interp writes every grid point. The
* run starts a few steps early because the extractor takes the last window.
.options interp
.tran {twin/32768} {tsettle+twin} {tsettle-4*twin/32768} {twin/32768}

.control
save ifp ifn l.xdut.xbody.xlpkp.lpk#branch l.xdut.xbody.xlpkn.lpk#branch
run
let vout = v(ifp) - v(ifn)
* differential current into the quad, for the records
let iquad = l.xdut.xbody.xlpkp.lpk#branch - l.xdut.xbody.xlpkn.lpk#branch
let pin_dbm = 0*time + pin
write iip3_pos.raw vout iquad pin_dbm

alter vsgn dc = -1
run
let vout = v(ifp) - v(ifn)
let iquad = l.xdut.xbody.xlpkp.lpk#branch - l.xdut.xbody.xlpkn.lpk#branch
let pin_dbm = 0*time + pin
write iip3_neg.raw vout iquad pin_dbm
.endc
.end
