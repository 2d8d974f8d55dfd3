* gmdc: DC transfer of the gm cell through 50 ohm, cubic term of the quad current
.include spice/lasmira.sp

.param ha=0.05
.csparam ha={ha} hlow={-2*ha} hhigh={2*ha}
vdd vdd 0 {vdd}
vmode mode 0 {hl*vdd}
vep ep 0 0
rsp ep rfp 50
ven en 0 0
rsn en rfn 50
* bias tee choke: a short for the operating point, then a fixed current for the sweep
vchp rfp chp 0
rchp chp 0 1m
ichp rfp 0 0
vchn rfn chn 0
rchn chn 0 1m
ichn rfn 0 0
vlop lop 0 0
vlon lon 0 0
xdut vdd 0 rfp rfn lop lon ifp ifn mode lasmira

.control
op
let i1p = i(vchp)
let i1n = i(vchn)
let i1q_ma = 1000*i1p
echo "i1q_ma = $&i1q_ma"
alter rchp = 1e12
alter rchn = 1e12
alter ichp dc = i1p
alter ichn dc = i1n

* EMF at -2a, -a, 0, a, 2a; M5 on, then off
dc vep $&hlow $&hhigh $&ha
let i3 = i(l.xdut.xlpkp.lpk)
let i3q_ma = -1000*i3[2]
echo "i3q_ma = $&i3q_ma"
* odd part at a and 2a; the fifth order is left in, so keep ha small
let o1 = (i3[3] - i3[1])/2
let o2 = (i3[4] - i3[0])/2
let c3 = (o2 - 2*o1)/(6*ha^3)
let c1 = (8*o1 - o2)/(6*ha)
set c3on = "$&c3"
* EMF amplitude a side at the intercept, then available power of the 100 ohm port
let aip3 = sqrt(4/3/abs(c3/c1))
let iip3_dc_dbm = 10*log10((2*aip3)^2/800/1e-3)
echo "iip3_dc_dbm = $&iip3_dc_dbm"

* M5 off for the second sweep; its gate line stays, so the bias does not move
alter @m.xdut.xgm.xm5p.msky130_fd_pr__nfet_01v8[m] = 1e-6
alter @m.xdut.xgm.xm5n.msky130_fd_pr__nfet_01v8[m] = 1e-6
dc vep $&hlow $&hhigh $&ha
let i3 = i(l.xdut.xlpkp.lpk)
let o1 = (i3[3] - i3[1])/2
let o2 = (i3[4] - i3[0])/2
let c3 = (o2 - 2*o1)/(6*ha^3)
let cubic_null_db = db(abs(c3/$c3on))
echo "cubic_null_db = $&cubic_null_db"
.endc
.end
