* loopgain: return ratio of the constant-gm loop, broken at the gates of the K side

* The whole cell, so its subcircuits are in the netlist; it also gives the DC check below
xref vdd 0 ref_vg1 ref_vg3 ref_vg5 ref_vbp ref_vlo lasmira_bias

* The same loop and lines with gate_k taken out: the inductor closes the loop at DC
* and opens it for AC, and the source drives gate_k through the coupling capacitor.
* gate_n keeps every load but the K side's gates, about 40% of its gate area
xcore vdd 0 gate_p gate_n gate_k cascode_p cascode_n lasmira_bias_core
xlines vdd 0 gate_p gate_n cascode_p cascode_n vg1 vg3 vg5 vbp vlo lasmira_bias_lines
lbreak gate_n gate_k 1e9
cinject inject gate_k 1
vinject inject 0 dc 0 ac 1
vdd vdd 0 {vdd}

.nodeset v(gate_n)=0.8 v(gate_p)=0.6 v(cascode_n)=1.0 v(cascode_p)=0.3 v(xref.gate_n)=0.8 v(xref.gate_p)=0.6
.nodeset v(xref.cascode_n)=1.0 v(xref.cascode_p)=0.3 v(xcore.start)=0 v(xref.xcore.start)=0

.control
op
* the broken loop must sit at the cell's own working point
let error = 1000*abs(v(gate_n) - v(xref.gate_n))
let iref_ua = 1e6*@m.xcore.xmn1.msky130_fd_pr__nfet_01v8[id]
* kept in the const plot, which the ac plot sees
setplot const
let dc_error_mv = op1.error
* a dead loop has no gain and would pass: the core runs 15 to 32 uA over the corners
let running = op1.iref_ua gt 2
setplot op1
echo "dc_error_mv = $&dc_error_mv"
echo "iref_ua = $&iref_ua"
* 10 Hz: wL is 6e10 ohm against a few kohm at gate_n
ac dec 20 10 10g
let ratio = v(gate_n)/v(gate_k)
let magnitude = mag(ratio)
let t_peak = vecmax(magnitude)
let t_dc = real(ratio[0])
let at_peak = vecmax(frequency*(magnitude eq t_peak))
echo "t_dc = $&t_dc"
echo "f_peak_hz = $&at_peak"
* a working point whose DC return ratio is not positive is not this loop's, and one
* away from the cell's own is not its working point
let t_peak = t_peak*(t_dc gt 0) + 1e3*(t_dc le 0)
let t_peak = t_peak + 1e3*(dc_error_mv gt 5) + 1e3*(1 - running)
echo "t_peak = $&t_peak"
.endc
.end
