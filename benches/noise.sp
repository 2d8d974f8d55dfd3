* noise: DSB noise figure estimate from .noise with the switches held
.include benches/fixtures.sp
.include spice/lasmira.sp

vdd vdd 0 {vdd}
* high-linearity mode
vmode mode 0 {vdd}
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

* a copy of the load at the IF's operating point gives the IF side's own noise (RL and M10)
* without naming devices, which extraction renames: its lines from DC sources set to the
* mixer's after the op, its IF held at the mixer's IF DC through 1 H (an open circuit
* from 0.1 MHz up), and the baseband load's impedance without its noise. The quad's
* drains, cascoded and high in impedance, are missing on its IF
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

* held gain to the quad: the differential quad current per volt of source at 2.4 GHz, and
* the load's differential transimpedance at 10 MHz, where the commutated signal lands
ac lin 1 2.4e9 2.4e9
let quad_per_volt = mag(l.xdut.xbody.xlpkp.lpk#branch - l.xdut.xbody.xlpkn.lpk#branch)/2
set quad_per_volt = "$&quad_per_volt"
alter @vin[acmag] = 0
alter @iifp[acmag] = 1
alter @iifn[acmag] = 1
alter @iifn[acphase] = 180
ac lin 1 10e6 10e6
let load_ohm = mag(v(ifp) - v(ifn))
let held_gain = $quad_per_volt*load_ohm
echo "held gain, quad current into the IF load: $&held_gain V/V"
set held_gain = "$&held_gain"
alter @vin[acmag] = 1
alter @iifp[acmag] = 0
alter @iifn[acmag] = 0

* squared output density of the IF side alone, from the copy, at 2.4 GHz, 10 and 1 MHz
set ifside = ( )
foreach frequency 2.4e9 10e6 1e6
  noise v(ifcp,ifcn) vin lin 1 $frequency $frequency 1
  let ifside_now = onoise_spectrum^2
  set ifside = ( $ifside $&ifside_now )
end
echo "IF side at the copy's output: $ifside V^2/Hz"

* RF side at 2.4 GHz, referred through the held gain at that frequency as the signal is:
* held switches pass the whole RF current, and switching passes signal and RF-side noise
* alike into each sideband
noise v(ifp,ifn) vin lin 1 2.4e9 2.4e9 1
let rfside_in = (onoise_spectrum^2 - $ifside[1])/(onoise_spectrum/inoise_spectrum)^2
let nf_rf_db = 10*log10(rfside_in/kt4r)
echo "RF side, held, referred at 2.4 GHz: $&nf_rf_db dB"
set rfside_in = "$&rfside_in"

* IF side (RL and M10) at 10 MHz and at 1 MHz, where flicker noise shows, referred through
* the DSB conversion power gain, 8/pi^2 of the held power gain
set nf_list = ( )
foreach index 2 3
  let ifside_in = $ifside[$index]/(8/pi^2*$held_gain^2)
  let nf = 10*log10(($rfside_in + ifside_in)/kt4r)
  echo "IF side, point $index: $&ifside_in V^2/Hz at the input; DSB estimate $&nf dB"
  set nf_list = ( $nf_list $&nf )
end
echo "estimate: DSB noise figure from .noise with the switches held, not a periodic noise analysis"
echo "nf_dsb_db = $nf_list[1]"
echo "nf_dsb_1mhz_db = $nf_list[2]"
.endc
.end
