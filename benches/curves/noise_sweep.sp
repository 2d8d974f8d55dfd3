* noise_sweep: DSB noise figure estimate against baseband frequency, .noise with the switches
* held, as benches/noise.sp at 10 and 1 MHz; an estimate, not a periodic noise analysis
.include benches/fixtures.sp
.include spice/lasmira.sp

vdd vdd 0 {vdd}
vmode mode 0 {hl*vdd}
venable enable 0 {vdd}
* one differential source, so .noise refers the output to it
vin ep en dc 0 ac 1
ren en 0 1g
xrf rfp rfn ep en rf_port
vlop lop 0 0
vlon lon 0 0
xdut vdd 0 rfp rfn lop lon ifp ifn mode enable lasmira
xbb ifp ifn bb_load
vgp xdut.gp 0 {vdd}
vgn xdut.gn 0 0
* IF test current for the load's transimpedance
iifp 0 ifp dc 0 ac 0
iifn 0 ifn dc 0 ac 0

.options sparse
.control
* squared output density of the IF side (RL and M10), from the per-device summary
define ifside(n1, n2, n3, n4, n5, n6, n7, n8) n1^2 + n2^2 + n3^2 + n4^2 + n5^2 + n6^2 + n7^2 + n8^2
let kt4r = 4*1.380649e-23*(273.15 + 27)*100

* held gain to the quad: the differential quad current per volt of source at 2.4 GHz
ac lin 1 2.4e9 2.4e9
let quad_per_volt = mag(l.xdut.xlpkp.lpk#branch - l.xdut.xlpkn.lpk#branch)/2
set quad_per_volt = "$&quad_per_volt"

* the load's differential transimpedance over the baseband, on the grid of the noise sweep
alter @vin[acmag] = 0
alter @iifp[acmag] = 1
alter @iifn[acmag] = 1
alter @iifn[acphase] = 180
ac dec 10 1e5 1e8
let load_ohm = mag(v(ifp) - v(ifn))
set load_plot = "$curplot"
alter @vin[acmag] = 1
alter @iifp[acmag] = 0
alter @iifn[acmag] = 0

* RF side at 2.4 GHz, referred through the held gain at that frequency, as the noise bench
noise v(ifp,ifn) vin lin 1 2.4e9 2.4e9 1
let ifside_rf = ifside(onoise.m.xdut.xload.xm10ap.msky130_fd_pr__pfet_01v8, onoise.m.xdut.xload.xm10an.msky130_fd_pr__pfet_01v8, onoise.m.xdut.xload.xm10bp.msky130_fd_pr__pfet_01v8, onoise.m.xdut.xload.xm10bn.msky130_fd_pr__pfet_01v8, onoise_r.xdut.xload.xrlp.rbody, onoise_r.xdut.xload.xrlp.rhead, onoise_r.xdut.xload.xrln.rbody, onoise_r.xdut.xload.xrln.rhead)
let rfside_in = (onoise_spectrum^2 - ifside_rf)/(onoise_spectrum/inoise_spectrum)^2
let nf_rf_db = 10*log10(rfside_in/kt4r)
echo "nf_rf_db = $&nf_rf_db"
set rfside_in = "$&rfside_in"

* IF side (RL and M10) over the baseband, referred through 8/pi^2 of the held power gain at
* each frequency. A swept noise run leaves its spectra in the plot before the integrated one
noise v(ifp,ifn) vin dec 10 1e5 1e8 1
setplot previous
let ifside_out = ifside(onoise.m.xdut.xload.xm10ap.msky130_fd_pr__pfet_01v8, onoise.m.xdut.xload.xm10an.msky130_fd_pr__pfet_01v8, onoise.m.xdut.xload.xm10bp.msky130_fd_pr__pfet_01v8, onoise.m.xdut.xload.xm10bn.msky130_fd_pr__pfet_01v8, onoise_r.xdut.xload.xrlp.rbody, onoise_r.xdut.xload.xrlp.rhead, onoise_r.xdut.xload.xrln.rbody, onoise_r.xdut.xload.xrln.rhead)
let load_ohm = {$load_plot}.load_ohm
let held_gain = $quad_per_volt*load_ohm
let ifside_in = ifside_out/(8/pi^2*held_gain^2)
let nf_db = 10*log10(($rfside_in + ifside_in)/kt4r)
* the sweep for the curve, frequency and dB a line, in the run's folder
wrdata noise_sweep.dat nf_db
let nf_points = length(nf_db)
let nf_min_db = vecmin(nf_db)
let nf_max_db = vecmax(nf_db)
echo "estimate: DSB noise figure from .noise with the switches held, not a periodic noise analysis"
echo "nf_points = $&nf_points"
echo "nf_min_db = $&nf_min_db"
echo "nf_max_db = $&nf_max_db"
.endc
.end
