* noise: DSB noise figure estimate from .noise with the switches held
.include benches/fixtures.sp
.include spice/lasmira.sp

vdd vdd 0 {vdd}
* high-linearity mode
vmode mode 0 {vdd}
* one differential source, so .noise refers the output to it
vin ep en dc 0 ac 1
ren en 0 1g
xrf rfp rfn ep en rf_port
vlop lop 0 0
vlon lon 0 0
xdut vdd 0 rfp rfn lop lon ifp ifn mode lasmira
xbb ifp ifn bb_load
vgp xdut.gp 0 {vdd}
vgn xdut.gn 0 0

.options sparse
.control
noise v(ifp,ifn) vin lin 1 2.4e9 2.4e9
setplot noise1
* input-referred noise against the 100 ohm source's own
let nf_held = 10*log10(inoise_spectrum^2/(4*1.380649e-23*(273.15+27)*100))
* held switches pass the whole RF current; switching passes 2/pi of the signal and of
* the RF-side noise in each sideband, so the held figure stands in as the DSB estimate
let nf_dsb_db = nf_held
echo "estimate: DSB noise figure from .noise with the switches held, not a periodic noise analysis"
echo "nf_dsb_db = $&nf_dsb_db"
.endc
.end
