* band: conversion gain at the band edges and centre, in one run
.include benches/fixtures.sp
.include spice/lasmira.sp

.param ars=0.01 tsettle=40n twin=100n
.csparam tsettle={tsettle} twin={twin}
vdd vdd 0 {vdd}
vmode mode 0 {vdd}
venable enable 0 {vdd}
vep ep 0 dc 0 sin(0 {ars} 0.8e9 0 0 0)
ven en 0 dc 0 sin(0 {ars} 0.8e9 0 0 180)
xrf rfp rfn ep en rf_port
xlo lop lon lo_port flo=0.78e9
xdut vdd 0 rfp rfn lop lon ifp ifn mode enable lasmira
xbb ifp ifn bb_load

.control
save rfp rfn ifp ifn
let tstop = tsettle + twin
let tstep = twin/16384
set cg_min = 1000
foreach f 0.8e9 1.65e9 2.5e9
  let frf = $f
  let flo = frf - 20e6
  let tmax = 1/flo/64
  alter @vep[sin] = [ 0 0.01 $&frf 0 0 0 ]
  alter @ven[sin] = [ 0 0.01 $&frf 0 0 180 ]
  alter @v.xlo.vlop[sin] = [ 0 0.669 $&flo 0 0 0 ]
  alter @v.xlo.vlon[sin] = [ 0 0.669 $&flo 0 0 180 ]
  tran $&tstep $&tstop $&tsettle $&tmax
  linearize
  let frf = $f
  let n = length(time) - 1
  let tw = time[0,n-1]
  let vin = v(rfp) - v(rfn)
  let vout = v(ifp) - v(ifn)
  let ci = vin[0,n-1]*cos(2*pi*frf*tw)
  let si = vin[0,n-1]*sin(2*pi*frf*tw)
  let co = vout[0,n-1]*cos(2*pi*20e6*tw)
  let so = vout[0,n-1]*sin(2*pi*20e6*tw)
  let gain_db = db(sqrt(mean(co)^2 + mean(so)^2)/sqrt(mean(ci)^2 + mean(si)^2))
  echo "gain at $f: $&gain_db dB"
  let low = $cg_min
  let low = (gain_db lt low)*gain_db + (gain_db ge low)*low
  set cg_min = "$&low"
end
echo "cg_min_db = $cg_min"
.endc
.end
