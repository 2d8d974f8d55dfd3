* loopgain: return ratio of the constant-gm loop, broken between gate_n and gate_k

* The cell with gate_k joined to gate_n, as the top has it: the DC check below
xref vdd 0 enable pd ref_gate_n ref_gate_n ref_vg1 ref_vg3 ref_vg5 ref_vbp ref_vlo lasmira_bias

* The same cell with gate_k, the K side's gates, taken out: the inductor closes the loop at
* DC and opens it for AC, and the source drives gate_k through the coupling capacitor.
* gate_n keeps every load but the K side's gates, about 40% of its gate area
xbias vdd 0 enable pd gate_n gate_k vg1 vg3 vg5 vbp vlo lasmira_bias
lbreak gate_n gate_k 1e9
cinject inject gate_k 1
vinject inject 0 dc 0 ac 1
vdd vdd 0 {vdd}
* running: en high, pd low, as the mode block drives them
venable enable 0 {vdd}
vpd pd 0 0

* gate_n and start only, as in the startup bench
.nodeset v(gate_n)=0.8 v(ref_gate_n)=0.8 v(xbias.start)=0 v(xref.start)=0

.control
op
* the ac takes its own op; an op taken again after it says whether it ran dead
set op_plot = "$curplot"
* the broken loop must sit at the cell's own working point
let error = 1000*abs(v(gate_n) - v(ref_gate_n))
let degen_mv = 1000*v(xbias.degen)
let ref_degen_mv = 1000*v(xref.degen)
* kept in the const plot, which the ac plot sees
setplot const
let dc_error_mv = {$op_plot}.error
* a dead loop has no gain and would pass: the core holds 66 mV or more on R_T at every
* corner when it runs
let running = ({$op_plot}.degen_mv gt 10)*({$op_plot}.ref_degen_mv gt 10)
setplot $op_plot
echo "dc_error_mv = $&dc_error_mv"
echo "degen_mv = $&degen_mv"
* 10 Hz: wL is 6e10 ohm against a few kohm at gate_n
ac dec 20 10 10g
let ratio = v(gate_n)/v(gate_k)
let magnitude = mag(ratio)
let t_peak = vecmax(magnitude)
let t_dc = real(ratio[0])
let at_peak = vecmax(frequency*(magnitude eq t_peak))
echo "t_dc = $&t_dc"
echo "f_peak_hz = $&at_peak"
set ac_plot = "$curplot"
op
let both = (v(xbias.degen) gt 10e-3)*(v(xref.degen) gt 10e-3)
set after = "$&both"
setplot $ac_plot
* a working point whose DC return ratio is not positive is not this loop's, and one
* away from the cell's own is not its working point
let t_peak = t_peak*(t_dc gt 0) + 1e3*(t_dc le 0)
let t_peak = t_peak + 1e3*(dc_error_mv gt 5) + 1e3*(1 - running) + 1e3*(1 - $after)
echo "t_peak = $&t_peak"
.endc
.end
