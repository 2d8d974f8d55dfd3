* if_pole: -3 dB frequency of the load's differential transimpedance, baseband input on the IF
.include benches/fixtures.sp

* M10 biased as in the mixer: the bias cell's vbp replica on its two units, vbph on vbp (HL)
.param ireplica=45u
vdd vdd 0 {vdd}
xm9r vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.25 l=0.35 nf=1 ad=1.522 as=1.522 pd=11.08 ps=11.08
ireplica vbp 0 {ireplica}
vbph vbph vbp 0
xdut ifp ifn vbp vbph vdd 0 lasmira_load
xbb ifp ifn bb_load
* the quad's 2.8 mA a side, and the differential test current
iqp ifp 0 dc 2.8m ac 1
iqn ifn 0 dc 2.8m ac 1 180

.control
save vdd ifp ifn
op
let rl_drop_v = v(vdd) - v(ifp)
echo "rl_drop_v = $&rl_drop_v"
ac dec 100 1e6 10e9
let z = mag(v(ifp) - v(ifn))
let z_edge = z[0]/sqrt(2)
meas ac if_pole_hz when z=z_edge fall=1
let if_pole_mhz = if_pole_hz/1e6
let z_diff_ohm = z[0]
echo "z_diff_ohm = $&z_diff_ohm"
echo "if_pole_mhz = $&if_pole_mhz"
.endc
.end
