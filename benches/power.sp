* power: supply power with the LO running
.include benches/fixtures.sp
.include spice/lasmira.sp

.param tsettle=20n twin=50n
.csparam tsettle={tsettle} twin={twin} vdd={vdd}
vdd vdd 0 {vdd}
vmode mode 0 {hl*vdd}
venable enable 0 {vdd}
vep ep 0 0
ven en 0 0
xrf rfp rfn ep en rf_port
xlo lop lon lo_port flo=2.4e9
xdut vdd 0 rfp rfn lop lon ifp ifn mode enable lasmira
xbb ifp ifn bb_load

.control
save vdd#branch vmode#branch venable#branch
let tstop = tsettle + twin
tran 10p $&tstop 0 6.5p
meas tran isupply avg vdd#branch from=$&tsettle to=$&tstop
meas tran imode avg vmode#branch from=$&tsettle to=$&tstop
meas tran ienable avg venable#branch from=$&tsettle to=$&tstop
* the pins' own supplies count too: their pull-downs draw from the pins' drivers
let power_mw = -1000*vdd*(isupply + imode + ienable)
echo "power_mw = $&power_mw"
* pin currents, into the pin
let mode_pin_ua = -1e6*imode
let enable_pin_ua = -1e6*ienable
echo "mode_pin_ua = $&mode_pin_ua"
echo "enable_pin_ua = $&enable_pin_ua"
.endc
.end
