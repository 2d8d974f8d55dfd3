* gmdc: DC transfer of the gm cell through 50 ohm, cubic term of the quad current
.include spice/lasmira.sp

* The mixer's blocks as in spice/lasmira.sp, but for M5's gate: it takes vg5h through a
* buffer whose gain the second sweep sets to 0. M5 is then off with every bias line in
* place, which a probe of the drawn M5 could not do on the extracted gm.
xgm rfp rfn op on vg1 vg1h vg3 gate5 vbp vbph vdd 0 lasmira_gm
egate5 gate5 0 vg5h 0 1
xlpkp op sp lasmira_lpk
xlpkn on sn lasmira_lpk
xquad sp sn gp gn ifp ifn 0 lasmira_quad
xlo lop lon gp gn vlo 0 lasmira_lo_ac
xload ifp ifn vbpa vbph vdd 0 lasmira_load
xcmfb ifp ifn vbpa vbp enable pd vdd 0 lasmira_cmfb
xbias vdd 0 enable pd gate_n gate_n vg1 vg3 vg5 vbp vlo lasmira_bias
xmode mode enable vg1 vg5 vbp vg1h vg5h vbph pd vdd 0 lasmira_mode

.param ha=0.05
.csparam ha={ha} hlow={-2*ha} hhigh={2*ha}
vdd vdd 0 {vdd}
vmode mode 0 {hl*vdd}
venable enable 0 {vdd}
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

.control
op
* a dead core fails the row below, and each sweep, which takes its own op, must end running
let running = v(xbias.degen) gt 10e-3
set running = "$&running"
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
let running = $running*(vecmin(v(xbias.degen)) gt 10e-3)
set running = "$&running"
let i3 = i(l.xlpkp.lpk)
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

alter egate5 gain = 0
dc vep $&hlow $&hhigh $&ha
let running = $running*(vecmin(v(xbias.degen)) gt 10e-3)
set running = "$&running"
let i3 = i(l.xlpkp.lpk)
let i3off_ma = -1000*i3[2]
echo "i3 with M5 off: $&i3off_ma mA"
let o1 = (i3[3] - i3[1])/2
let o2 = (i3[4] - i3[0])/2
let c3 = (o2 - 2*o1)/(6*ha^3)
let cubic_null_db = db(abs(c3/$c3on))
let cubic_null_db = cubic_null_db*$running - 100*(1 - $running)
echo "cubic_null_db = $&cubic_null_db"
.endc
.end
