* two_tone: the model's two tones at LO + df1 and LO + df2, run again with both tones
* inverted. Included by model/run.tcl after the model card lasmira_fit and a .param line
* with flo, df1 and df2.
.include benches/fixtures.sp

.param f1={flo+df1} f2={flo+df2}
* -20 dBm available a tone; the extractor reads the level from pin_dbm
.param pin=-20 aemf={sqrt(8*1e-3*pow(10, pin/10)*100)/2}
.csparam pin={pin}
.param tsettle=50n twin=1u
vdd vdd 0 {vdd}
vsgn sgn 0 1
bep ep 0 v = v(sgn)*{aemf}*(sin(2*pi*{f1}*time) + sin(2*pi*{f2}*time))
ben en 0 v = -v(sgn)*{aemf}*(sin(2*pi*{f1}*time) + sin(2*pi*{f2}*time))
xrf rfp rfn ep en rf_port
xlo lop lon lo_port flo={flo}
ndut rfp rfn lop lon ifp ifn vdd 0 lasmira_fit
xbb ifp ifn bb_load

* output on a grid of window/2^17, so every tone and product of whole megahertz falls on a
* bin, and the step stays under LO/50 up to 2.5 GHz. The step control follows the tones'
* envelope, and at the default tolerances that alone puts IM2 at 3 MHz 20 dB over the
* model's own with a seed's mismatch; these tolerances leave the figure within 0.1 dB of a
* run at half the step.
.options interp reltol=1e-7 vntol=1e-10 abstol=1e-16 chgtol=1e-18
.tran {twin/131072} {tsettle+twin} {tsettle-4*twin/131072} {twin/131072}

.control
save ifp ifn
run
let vout = v(ifp) - v(ifn)
let pin_dbm = 0*time + pin
write two_tone_pos.raw vout pin_dbm
alter vsgn dc = -1
run
let vout = v(ifp) - v(ifn)
let pin_dbm = 0*time + pin
write two_tone_neg.raw vout pin_dbm
.endc
