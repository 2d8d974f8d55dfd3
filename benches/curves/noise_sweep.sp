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
vgp xdut.xbody.gp 0 {vdd}
vgn xdut.xbody.gn 0 0
* IF test current for the load's transimpedance
iifp 0 ifp dc 0 ac 0
iifn 0 ifn dc 0 ac 0

* a copy of the load at the IF's operating point for the IF side's own noise, as in
* benches/noise.sp
xloadcopy ifcp ifcn vbpc vbphc vdd 0 lasmira_load
rbbc ifcp ifcn 10k noisy=0
cbcp ifcp 0 1p
cbcn ifcn 0 1p
vbpc vbpc 0 0
vbphc vbphc 0 0
lholdp ifcp holdp 1
lholdn ifcn holdn 1
vholdp holdp 0 0
vholdn holdn 0 0

.options sparse
.control
let kt4r = 4*1.380649e-23*(273.15 + 27)*100

* the copy at the mixer's operating point
op
let line_dc = v(xdut.xbody.vbp)
alter @vbpc[dc] = $&line_dc
let line_dc = v(xdut.xbody.vbph)
alter @vbphc[dc] = $&line_dc
let line_dc = v(ifp)
alter @vholdp[dc] = $&line_dc
let line_dc = v(ifn)
alter @vholdn[dc] = $&line_dc

* held gain to the quad: the differential quad current per volt of source at 2.4 GHz
ac lin 1 2.4e9 2.4e9
let quad_per_volt = mag(l.xdut.xbody.xlpkp.lpk#branch - l.xdut.xbody.xlpkn.lpk#branch)/2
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
noise v(ifcp,ifcn) vin lin 1 2.4e9 2.4e9 1
let ifside_now = onoise_spectrum^2
set ifside_rf = "$&ifside_now"
noise v(ifp,ifn) vin lin 1 2.4e9 2.4e9 1
let rfside_in = (onoise_spectrum^2 - $ifside_rf)/(onoise_spectrum/inoise_spectrum)^2
let nf_rf_db = 10*log10(rfside_in/kt4r)
echo "nf_rf_db = $&nf_rf_db"
set rfside_in = "$&rfside_in"

* IF side (RL and M10, from the copy) over the baseband, referred through 8/pi^2 of the held
* power gain at each frequency. A swept noise run leaves its spectra in the plot before the
* integrated one
noise v(ifcp,ifcn) vin dec 10 1e5 1e8 1
setplot previous
let ifside_out = onoise_spectrum^2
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
