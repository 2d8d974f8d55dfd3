* gm_pole: admittance at v2 of the gm cell alone, high-linearity mode, 2.4 GHz
.include benches/fixtures.sp
.include spice/lasmira_bias.sp
.include spice/lasmira_mode.sp

.param vop=0.72
vdd vdd 0 {vdd}
vmode mode 0 {vdd}
venable enable 0 {vdd}
vep ep 0 0
ven en 0 0
xrf rfp rfn ep en rf_port
xgm rfp rfn op on vg1 vg1h vg3 vg5h vbp vbph vdd 0 lasmira_gm
xbias vdd 0 enable pd gate_n gate_n vg1 vg3 vg5 vbp vlo lasmira_bias
xmode mode enable vg1 vg5 vbp vg1h vg5h vbph pd vdd 0 lasmira_mode
* the quad's sources, low impedance at RF
vop op 0 {vop}
von on 0 {vop}
* differential test current at v2, as the signal drives it
iv2p 0 xgm.v2p dc 0 ac 1
iv2n 0 xgm.v2n dc 0 ac 1 180

.control
save xgm.v2p xgm.v2n
ac lin 1 2.4e9 2.4e9
let y = 1/v(xgm.v2p)
let w = 2*pi*2.4e9
let c_v2 = imag(y)/w
let c_v2_ff = 1e15*c_v2
let v2_pole_ghz = real(y)/(2*pi*c_v2)/1e9
echo "c_v2_ff = $&c_v2_ff"
echo "v2_pole_ghz = $&v2_pole_ghz"
.endc
.end
