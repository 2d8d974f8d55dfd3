* lo_swing: LO swing at the switch gates through the couplers, the quad's gates as the load
.include benches/fixtures.sp
.include spice/lasmira_quad.sp

* high-pass corner near 30 MHz, tau about 5.3 ns at tt and 6 ns at ss_hot: 50 ns is 8 of them or more
.param tskip=50n periods=8
.csparam flo={flo} tskip={tskip} periods={periods}
xlo lop lon lo_port flo={flo}
xdut lop lon gp gn vlo 0 lasmira_lo_ac
* the quad's sources and drains at the levels they sit at in the whole mixer
vsp sp 0 0.72
vsn sn 0 0.72
vifp ifp 0 {vdd - 0.45}
vifn ifn 0 {vdd - 0.45}
xquad sp sn gp gn ifp ifn 0 lasmira_quad
* vlo where the bias holds it
vlo vlo 0 {vdd - 0.05}

.control
save gp gn
* the window holds whole LO periods
let period = 1/flo
let tstart = ceil(tskip*flo)*period
let tstop = tstart + periods*period
let tmax = period/64
tran $&tmax $&tstop 0 $&tmax
meas tran gp_max max v(gp) from=$&tstart to=$&tstop
meas tran gp_min min v(gp) from=$&tstart to=$&tstop
meas tran gn_max max v(gn) from=$&tstart to=$&tstop
meas tran gn_min min v(gn) from=$&tstart to=$&tstop
let gate_swing_gp_v = (gp_max - gp_min)/2
let gate_swing_gn_v = (gn_max - gn_min)/2
let gate_swing_v = gate_swing_gp_v + (gate_swing_gn_v - gate_swing_gp_v)*(gate_swing_gn_v lt gate_swing_gp_v)
echo "gate_swing_gp_v = $&gate_swing_gp_v"
echo "gate_swing_gn_v = $&gate_swing_gn_v"
echo "gate_swing_v = $&gate_swing_v"
.endc
.end
