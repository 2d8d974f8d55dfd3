* cg: conversion gain, one RF tone, LO 20 MHz below
.include benches/fixtures.sp
.include spice/lasmira.sp

.param flo={frf-20e6} ars=0.01 tsettle=40n twin=100n
.csparam frf={frf} flo={flo} tsettle={tsettle} twin={twin}
vdd vdd 0 {vdd}
vmode mode 0 {hl*vdd}
venable enable 0 {vdd}
vep ep 0 dc 0 sin(0 {ars} {frf} 0 0 0)
ven en 0 dc 0 sin(0 {ars} {frf} 0 0 180)
xrf rfp rfn ep en rf_port
xlo lop lon lo_port flo={flo}
xdut vdd 0 rfp rfn lop lon ifp ifn mode enable lasmira
xbb ifp ifn bb_load

.control
save rfp rfn ifp ifn
let tstop = tsettle + twin
let tmax = 1/flo/64
* a 100 ns window holds whole periods of 20 MHz and of every RF in the band
let tstep = twin/16384
tran $&tstep $&tstop $&tsettle $&tmax
linearize
let n = length(time) - 1
let tw = time[0,n-1]
let vin = v(rfp) - v(rfn)
let vout = v(ifp) - v(ifn)
let ci = vin[0,n-1]*cos(2*pi*frf*tw)
let si = vin[0,n-1]*sin(2*pi*frf*tw)
let co = vout[0,n-1]*cos(2*pi*20e6*tw)
let so = vout[0,n-1]*sin(2*pi*20e6*tw)
let gain_db = db(sqrt(mean(co)^2 + mean(so)^2)/sqrt(mean(ci)^2 + mean(si)^2))
let cg_db = gain_db
echo "cg_db = $&cg_db"
.endc
.end
