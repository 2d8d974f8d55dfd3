* pdcurrent: current from vdd and both pins in power-down, LO running
.include benches/fixtures.sp
.include spice/lasmira.sp

* The lines park within about 100 ns; the window is whole LO periods, so the couplers'
* LO current averages out. The LO runs at the band's low end, where it swings the
* gates furthest
.param flo=0.78e9 tpark=0.2u twin=1u
.csparam flo={flo} tpark={tpark} twin={twin} vdd={vdd}
vdd vdd 0 {vdd}
vmode mode 0 {hl*vdd}
venable enable 0 0
vep ep 0 0
ven en 0 0
xrf rfp rfn ep en rf_port
xlo lop lon lo_port flo={flo}
xdut vdd 0 rfp rfn lop lon ifp ifn mode enable lasmira
xbb ifp ifn bb_load

.options interp
* The project's rshunt (signoff/lasmira.toml) would put 10 pA/V from every node to ground,
* tens of nA against a row of about 0.1 uA. ngspice cannot turn it off, so it is set out
* of reach here, and gmin goes back to its default; the parked op needs neither
.options rshunt=1e30 gmin=1e-12
* 16 points an LO period: a mean current is judged, not the LO's shape
.tran {1/flo/16} {tpark+twin} 0 {1/flo/16}

.control
save vdd#branch vmode#branch venable#branch v(xdut.xbody.vlo) v(xdut.xbody.vg1) v(xdut.xbody.vbp) v(xdut.xbody.xbias.degen)
run
let tstop = tpark + twin
meas tran isupply avg vdd#branch from=$&tpark to=$&tstop
meas tran imode avg vmode#branch from=$&tpark to=$&tstop
meas tran ienable avg venable#branch from=$&tpark to=$&tstop
meas tran vlo_avg avg v(xdut.xbody.vlo) from=$&tpark to=$&tstop
let last = length(time) - 1
let supply_ua = 1e6*abs(isupply)
let mode_pin_ua = 1e6*abs(imode)
let enable_pin_ua = 1e6*abs(ienable)
let vlo_margin_mv = 1000*(vdd - vlo_avg)
let vg1_mv = 1000*v(xdut.xbody.vg1)[last]
let vbp_margin_mv = 1000*(vdd - v(xdut.xbody.vbp)[last])
let degen_mv = 1000*v(xdut.xbody.xbias.degen)[last]
echo "supply_ua = $&supply_ua"
echo "mode_pin_ua = $&mode_pin_ua"
echo "enable_pin_ua = $&enable_pin_ua"
echo "parked: vdd - vlo $&vlo_margin_mv mV, vg1 $&vg1_mv mV, vdd - vbp $&vbp_margin_mv mV, degen $&degen_mv mV"
* magnitudes: a pin's current counts whichever way it flows
let pd_current_ua = supply_ua + mode_pin_ua + enable_pin_ua
echo "pd_current_ua = $&pd_current_ua"
.endc
.end
