* headroom: smallest Vds - Vdsat in the signal path and the IF common-mode loop, at the LO crossing and at the LO peak
.include benches/fixtures.sp
.include spice/lasmira.sp

* The drawn cells are extracted flat, where their devices lose their names. Each device is
* read through a shadow: a device of the same size whose terminals copy the drawn one's nets,
* so it has the same operating point (mismatch seeds draw their own offset for it).
.subckt shadow_n d g s b w=1 l=0.15 nf=1
ed dd 0 d 0 1
eg gg 0 g 0 1
es ss 0 s 0 1
eb bb 0 b 0 1
xm dd gg ss bb sky130_fd_pr__nfet_01v8 w={w} l={l} nf={nf}
.ends shadow_n
.subckt shadow_p d g s b w=1 l=0.35 nf=1
ed dd 0 d 0 1
eg gg 0 g 0 1
es ss 0 s 0 1
eb bb 0 b 0 1
xm dd gg ss bb sky130_fd_pr__pfet_01v8 w={w} l={l} nf={nf}
.ends shadow_p

vdd vdd 0 {vdd}
vmode mode 0 {hl*vdd}
venable enable 0 {vdd}
vep ep 0 dc 0 ac 0
ven en 0 dc 0 ac 0
xrf rfp rfn ep en rf_port
vlop lop 0 0
vlon lon 0 0
xdut vdd 0 rfp rfn lop lon ifp ifn mode enable lasmira
xbb ifp ifn bb_load
.csparam hl={hl}

* LO gates: vlo at the crossing; vlo +- the LO's open-circuit peak at the peak. Equal and
* opposite currents then flow through the two gate resistors, so vlo does not move.
egp xdut.xbody.gp peakp xdut.xbody.vlo 0 1
vpeakp peakp 0 0
egn xdut.xbody.gn peakn xdut.xbody.vlo 0 1
vpeakn peakn 0 0

* IF test current for the load impedance
iifp 0 ifp dc 0 ac 0
iifn 0 ifn dc 0 ac 0

* sizes as in spice/lasmira_gm.sp and spice/lasmira_quad.sp
xs1ap xdut.xbody.xgm.v2p xdut.xbody.vg1 rfp 0 shadow_n w=75 nf=15
xs1an xdut.xbody.xgm.v2n xdut.xbody.vg1 rfn 0 shadow_n w=75 nf=15
xs1bp xdut.xbody.xgm.v2p xdut.xbody.vg1h rfp 0 shadow_n w=25 nf=5
xs1bn xdut.xbody.xgm.v2n xdut.xbody.vg1h rfn 0 shadow_n w=25 nf=5
xs3p xdut.xbody.op xdut.xbody.vg3 xdut.xbody.xgm.v2p 0 shadow_n w=50 nf=10
xs3n xdut.xbody.on xdut.xbody.vg3 xdut.xbody.xgm.v2n 0 shadow_n w=50 nf=10
xs5p vdd xdut.xbody.vg5h xdut.xbody.xgm.v2p 0 shadow_n w=20 nf=4
xs5n vdd xdut.xbody.vg5h xdut.xbody.xgm.v2n 0 shadow_n w=20 nf=4
xs9ap xdut.xbody.xgm.v2p xdut.xbody.vbp vdd vdd shadow_p w=40 nf=4
xs9an xdut.xbody.xgm.v2n xdut.xbody.vbp vdd vdd shadow_p w=40 nf=4
xs9bp xdut.xbody.xgm.v2p xdut.xbody.vbph vdd vdd shadow_p w=20 nf=2
xs9bn xdut.xbody.xgm.v2n xdut.xbody.vbph vdd vdd shadow_p w=20 nf=2
xsw1 ifp xdut.xbody.gp xdut.xbody.sp 0 shadow_n w=40 nf=8
xsw2 ifn xdut.xbody.gn xdut.xbody.sp 0 shadow_n w=40 nf=8
xsw3 ifn xdut.xbody.gp xdut.xbody.sn 0 shadow_n w=40 nf=8
xsw4 ifp xdut.xbody.gn xdut.xbody.sn 0 shadow_n w=40 nf=8

* sizes as in spice/lasmira_load.sp
xs10ap ifp xdut.xbody.vbpa vdd vdd shadow_p w=100 nf=10
xs10an ifn xdut.xbody.vbpa vdd vdd shadow_p w=100 nf=10
xs10bp ifp xdut.xbody.vbph vdd vdd shadow_p w=20 nf=2
xs10bn ifn xdut.xbody.vbph vdd vdd shadow_p w=20 nf=2

* sizes as in spice/lasmira_bias.sp, on its labelled inner nets; gate_k is gate_n here
xsp1 xdut.xbody.xbias.left_p xdut.xbody.xbias.gate_p vdd vdd shadow_p w=80 l=1 nf=4
xsp1c xdut.xbody.gate_n xdut.xbody.xbias.cascode_p xdut.xbody.xbias.left_p vdd shadow_p w=80 l=1 nf=4
xsp2 xdut.xbody.xbias.right_p xdut.xbody.xbias.gate_p vdd vdd shadow_p w=80 l=1 nf=4
xsp2c xdut.xbody.xbias.gate_p xdut.xbody.xbias.cascode_p xdut.xbody.xbias.right_p vdd shadow_p w=80 l=1 nf=4
xsn1c xdut.xbody.gate_n xdut.xbody.xbias.cascode_n xdut.xbody.xbias.left_n 0 shadow_n w=32 l=0.5 nf=4
xsn1 xdut.xbody.xbias.left_n xdut.xbody.gate_n 0 0 shadow_n w=12 l=1.5 nf=1
xsn2c xdut.xbody.xbias.gate_p xdut.xbody.xbias.cascode_n xdut.xbody.xbias.right_n 0 shadow_n w=32 l=0.5 nf=4
xsn2_1 xdut.xbody.xbias.right_n xdut.xbody.gate_n xdut.xbody.xbias.degen 0 shadow_n w=48 l=1.5 nf=4
xsn2_2 xdut.xbody.xbias.right_n xdut.xbody.gate_n xdut.xbody.xbias.degen 0 shadow_n w=48 l=1.5 nf=4
xsn2_3 xdut.xbody.xbias.right_n xdut.xbody.gate_n xdut.xbody.xbias.degen 0 shadow_n w=48 l=1.5 nf=4
xsn2_4 xdut.xbody.xbias.right_n xdut.xbody.gate_n xdut.xbody.xbias.degen 0 shadow_n w=48 l=1.5 nf=4
xsp3 xdut.xbody.xbias.cascode_n xdut.xbody.xbias.cascode_p vdd vdd shadow_p w=1 l=0.6 nf=1
xsn4 xdut.xbody.xbias.cascode_p xdut.xbody.gate_n 0 0 shadow_n w=12 l=1.5 nf=1
xsp5 xdut.xbody.xbias.feed1 xdut.xbody.xbias.gate_p vdd vdd shadow_p w=920 l=1 nf=46
xsp5c xdut.xbody.vg1 xdut.xbody.xbias.cascode_p xdut.xbody.xbias.feed1 vdd shadow_p w=460 l=0.5 nf=23
xs1c xdut.xbody.vg1 xdut.xbody.vg3 xdut.xbody.xbias.drain1 0 shadow_n w=14.4 nf=1
xs1r xdut.xbody.xbias.drain1 xdut.xbody.vg1 0 0 shadow_n w=12 nf=1
xsp6 xdut.xbody.vg3 xdut.xbody.xbias.gate_p vdd vdd shadow_p w=240 l=1 nf=12
xsn7c xdut.xbody.vg5 xdut.xbody.xbias.cascode_n xdut.xbody.xbias.tap5 0 shadow_n w=32 l=0.5 nf=4
xsn7 xdut.xbody.xbias.tap5 xdut.xbody.gate_n 0 0 shadow_n w=12 l=1.5 nf=1
xsn8 xdut.xbody.vbp xdut.xbody.gate_n 0 0 shadow_n w=24 l=1.5 nf=2

* sizes as in spice/lasmira_cmfb.sp, on its labelled inner nets; the diodes are left out
xscopy xdut.xbody.xcmfb.line xdut.xbody.vbp vdd vdd shadow_p w=13 l=1 nf=2
xssink xdut.xbody.xcmfb.ref xdut.xbody.xcmfb.line 0 0 shadow_n w=12 l=1 nf=2
xstail1 xdut.xbody.xcmfb.tail xdut.xbody.xcmfb.line 0 0 shadow_n w=12 l=1 nf=2
xstail2 xdut.xbody.xcmfb.tail xdut.xbody.xcmfb.line 0 0 shadow_n w=12 l=1 nf=2
xssense xdut.xbody.xcmfb.mirror xdut.xbody.xcmfb.sense xdut.xbody.xcmfb.tail 0 shadow_n w=16 l=1 nf=2
xsref xdut.xbody.vbpa xdut.xbody.xcmfb.ref xdut.xbody.xcmfb.tail 0 shadow_n w=16 l=1 nf=2
xsload2 xdut.xbody.vbpa xdut.xbody.xcmfb.mirror vdd vdd shadow_p w=8 l=1 nf=2

.control
* margin of a device: |vds| - |vdsat|, or 10 V for one that is off in LP
define margin(vds, vdsat, on) (abs(vds) - abs(vdsat))*on + 10*(1 - on)

* crossing (0), then peak (1); the switches count at the crossing only, since the one that
* is on may enter triode at the peak
set worst = 10
foreach peak 0 1
  if $peak eq 1
    alter vpeakp dc = 0.669
    alter vpeakn dc = -0.669
  end
  op
  let degen_mv = 1000*v(xdut.xbody.xbias.degen)
  echo "peak $peak: degen $&degen_mv mV"
  if $peak eq 0
    set cross_plot = "$curplot"
  end
  let cross = 1 - $peak
  let m = vector(16)
  let m[0] = margin(@m.xs1ap.xm.msky130_fd_pr__nfet_01v8[vds], @m.xs1ap.xm.msky130_fd_pr__nfet_01v8[vdsat], 1)
  let m[1] = margin(@m.xs1an.xm.msky130_fd_pr__nfet_01v8[vds], @m.xs1an.xm.msky130_fd_pr__nfet_01v8[vdsat], 1)
  let m[2] = margin(@m.xs1bp.xm.msky130_fd_pr__nfet_01v8[vds], @m.xs1bp.xm.msky130_fd_pr__nfet_01v8[vdsat], hl)
  let m[3] = margin(@m.xs1bn.xm.msky130_fd_pr__nfet_01v8[vds], @m.xs1bn.xm.msky130_fd_pr__nfet_01v8[vdsat], hl)
  let m[4] = margin(@m.xs3p.xm.msky130_fd_pr__nfet_01v8[vds], @m.xs3p.xm.msky130_fd_pr__nfet_01v8[vdsat], 1)
  let m[5] = margin(@m.xs3n.xm.msky130_fd_pr__nfet_01v8[vds], @m.xs3n.xm.msky130_fd_pr__nfet_01v8[vdsat], 1)
  let m[6] = margin(@m.xs5p.xm.msky130_fd_pr__nfet_01v8[vds], @m.xs5p.xm.msky130_fd_pr__nfet_01v8[vdsat], hl)
  let m[7] = margin(@m.xs5n.xm.msky130_fd_pr__nfet_01v8[vds], @m.xs5n.xm.msky130_fd_pr__nfet_01v8[vdsat], hl)
  let m[8] = margin(@m.xs9ap.xm.msky130_fd_pr__pfet_01v8[vds], @m.xs9ap.xm.msky130_fd_pr__pfet_01v8[vdsat], 1)
  let m[9] = margin(@m.xs9an.xm.msky130_fd_pr__pfet_01v8[vds], @m.xs9an.xm.msky130_fd_pr__pfet_01v8[vdsat], 1)
  let m[10] = margin(@m.xs9bp.xm.msky130_fd_pr__pfet_01v8[vds], @m.xs9bp.xm.msky130_fd_pr__pfet_01v8[vdsat], hl)
  let m[11] = margin(@m.xs9bn.xm.msky130_fd_pr__pfet_01v8[vds], @m.xs9bn.xm.msky130_fd_pr__pfet_01v8[vdsat], hl)
  let m[12] = margin(@m.xsw1.xm.msky130_fd_pr__nfet_01v8[vds], @m.xsw1.xm.msky130_fd_pr__nfet_01v8[vdsat], cross)
  let m[13] = margin(@m.xsw2.xm.msky130_fd_pr__nfet_01v8[vds], @m.xsw2.xm.msky130_fd_pr__nfet_01v8[vdsat], cross)
  let m[14] = margin(@m.xsw3.xm.msky130_fd_pr__nfet_01v8[vds], @m.xsw3.xm.msky130_fd_pr__nfet_01v8[vdsat], cross)
  let m[15] = margin(@m.xsw4.xm.msky130_fd_pr__nfet_01v8[vds], @m.xsw4.xm.msky130_fd_pr__nfet_01v8[vdsat], cross)
  echo "peak $peak: M1a M1b M3 M5 M9a M9b in pairs, then sw1 to sw4, mV"
  let m_mv = 1000*m
  print m_mv

  * common-mode loop
  let loop = vector(7)
  let loop[0] = margin(@m.xscopy.xm.msky130_fd_pr__pfet_01v8[vds], @m.xscopy.xm.msky130_fd_pr__pfet_01v8[vdsat], 1)
  let loop[1] = margin(@m.xssink.xm.msky130_fd_pr__nfet_01v8[vds], @m.xssink.xm.msky130_fd_pr__nfet_01v8[vdsat], 1)
  let loop[2] = margin(@m.xstail1.xm.msky130_fd_pr__nfet_01v8[vds], @m.xstail1.xm.msky130_fd_pr__nfet_01v8[vdsat], 1)
  let loop[3] = margin(@m.xstail2.xm.msky130_fd_pr__nfet_01v8[vds], @m.xstail2.xm.msky130_fd_pr__nfet_01v8[vdsat], 1)
  let loop[4] = margin(@m.xssense.xm.msky130_fd_pr__nfet_01v8[vds], @m.xssense.xm.msky130_fd_pr__nfet_01v8[vdsat], 1)
  let loop[5] = margin(@m.xsref.xm.msky130_fd_pr__nfet_01v8[vds], @m.xsref.xm.msky130_fd_pr__nfet_01v8[vdsat], 1)
  let loop[6] = margin(@m.xsload2.xm.msky130_fd_pr__pfet_01v8[vds], @m.xsload2.xm.msky130_fd_pr__pfet_01v8[vdsat], 1)
  echo "peak $peak: loop copy, sink, tail1, tail2, sense, ref, load2, mV"
  let loop_mv = 1000*loop
  print loop_mv
  let low = vecmin(m)
  let loop_low = vecmin(loop)
  let low = low*(low le loop_low) + loop_low*(low gt loop_low)
  * a dead core would pass, every device off with Vds to spare
  let running = v(xdut.xbody.xbias.degen) gt 10e-3
  let low = low*running - (1 - running)
  let worst = $worst
  let worst = low*(low lt worst) + worst*(low ge worst)
  set worst = "$&worst"
end

* IF peak of two -20 dBm tones, per side, still at the peak (one switch of each pair on):
* the quad current over the source EMF at 2.4 GHz, commutated (2/pi), into the load's
* impedance at 20 MHz, for two tones of 44.7 mV EMF a side each
alter @vep[acmag] = 0.5
alter @ven[acmag] = 0.5
alter @ven[acphase] = 180
ac lin 1 2.4e9 2.4e9
let quad_per_emf = mag(l.xdut.xbody.xlpkp.lpk#branch)/0.5
set quad_per_emf = "$&quad_per_emf"
alter @vep[acmag] = 0
alter @ven[acmag] = 0
alter @iifp[acmag] = 1
alter @iifn[acmag] = 1
alter @iifn[acphase] = 180
ac lin 1 20e6 20e6
let load_ohm = mag(v(ifp))
let emf_peak = 2*sqrt(8*1e-3*1e-2*100)/2
let if_peak = 2/pi*$quad_per_emf*emf_peak*load_ohm
echo "IF peak a side: $&if_peak V"
set if_peak = "$&if_peak"
* each ac takes its own op; one taken again here says whether they ran dead
op
let after = v(xdut.xbody.xbias.degen) gt 10e-3
set after = "$&after"

* M10 at the crossing's operating point, less that swing
setplot $cross_plot
let m10 = vector(4)
let m10[0] = margin(@m.xs10ap.xm.msky130_fd_pr__pfet_01v8[vds], @m.xs10ap.xm.msky130_fd_pr__pfet_01v8[vdsat], 1)
let m10[1] = margin(@m.xs10an.xm.msky130_fd_pr__pfet_01v8[vds], @m.xs10an.xm.msky130_fd_pr__pfet_01v8[vdsat], 1)
let m10[2] = margin(@m.xs10bp.xm.msky130_fd_pr__pfet_01v8[vds], @m.xs10bp.xm.msky130_fd_pr__pfet_01v8[vdsat], hl)
let m10[3] = margin(@m.xs10bn.xm.msky130_fd_pr__pfet_01v8[vds], @m.xs10bn.xm.msky130_fd_pr__pfet_01v8[vdsat], hl)
let m10_swing = m10 - $if_peak
let m10_mv = 1000*m10_swing
echo "M10a, M10b, p side then n side, less the IF peak, mV"
print m10_mv
let m10_low = vecmin(m10_swing)

* bias devices that must stay saturated; the vlo source runs in triode by design and the
* diode-connected devices cannot leave saturation, so neither is listed
let bias = vector(21)
let bias[0] = margin(@m.xsp1.xm.msky130_fd_pr__pfet_01v8[vds], @m.xsp1.xm.msky130_fd_pr__pfet_01v8[vdsat], 1)
let bias[1] = margin(@m.xsp1c.xm.msky130_fd_pr__pfet_01v8[vds], @m.xsp1c.xm.msky130_fd_pr__pfet_01v8[vdsat], 1)
let bias[2] = margin(@m.xsp2.xm.msky130_fd_pr__pfet_01v8[vds], @m.xsp2.xm.msky130_fd_pr__pfet_01v8[vdsat], 1)
let bias[3] = margin(@m.xsp2c.xm.msky130_fd_pr__pfet_01v8[vds], @m.xsp2c.xm.msky130_fd_pr__pfet_01v8[vdsat], 1)
let bias[4] = margin(@m.xsn1c.xm.msky130_fd_pr__nfet_01v8[vds], @m.xsn1c.xm.msky130_fd_pr__nfet_01v8[vdsat], 1)
let bias[5] = margin(@m.xsn1.xm.msky130_fd_pr__nfet_01v8[vds], @m.xsn1.xm.msky130_fd_pr__nfet_01v8[vdsat], 1)
let bias[6] = margin(@m.xsn2c.xm.msky130_fd_pr__nfet_01v8[vds], @m.xsn2c.xm.msky130_fd_pr__nfet_01v8[vdsat], 1)
let bias[7] = margin(@m.xsn2_1.xm.msky130_fd_pr__nfet_01v8[vds], @m.xsn2_1.xm.msky130_fd_pr__nfet_01v8[vdsat], 1)
let bias[8] = margin(@m.xsp3.xm.msky130_fd_pr__pfet_01v8[vds], @m.xsp3.xm.msky130_fd_pr__pfet_01v8[vdsat], 1)
let bias[9] = margin(@m.xsn4.xm.msky130_fd_pr__nfet_01v8[vds], @m.xsn4.xm.msky130_fd_pr__nfet_01v8[vdsat], 1)
let bias[10] = margin(@m.xsp5.xm.msky130_fd_pr__pfet_01v8[vds], @m.xsp5.xm.msky130_fd_pr__pfet_01v8[vdsat], 1)
let bias[11] = margin(@m.xsp5c.xm.msky130_fd_pr__pfet_01v8[vds], @m.xsp5c.xm.msky130_fd_pr__pfet_01v8[vdsat], 1)
let bias[12] = margin(@m.xs1c.xm.msky130_fd_pr__nfet_01v8[vds], @m.xs1c.xm.msky130_fd_pr__nfet_01v8[vdsat], 1)
let bias[13] = margin(@m.xs1r.xm.msky130_fd_pr__nfet_01v8[vds], @m.xs1r.xm.msky130_fd_pr__nfet_01v8[vdsat], 1)
let bias[14] = margin(@m.xsp6.xm.msky130_fd_pr__pfet_01v8[vds], @m.xsp6.xm.msky130_fd_pr__pfet_01v8[vdsat], 1)
let bias[15] = margin(@m.xsn7c.xm.msky130_fd_pr__nfet_01v8[vds], @m.xsn7c.xm.msky130_fd_pr__nfet_01v8[vdsat], 1)
let bias[16] = margin(@m.xsn7.xm.msky130_fd_pr__nfet_01v8[vds], @m.xsn7.xm.msky130_fd_pr__nfet_01v8[vdsat], 1)
let bias[17] = margin(@m.xsn8.xm.msky130_fd_pr__nfet_01v8[vds], @m.xsn8.xm.msky130_fd_pr__nfet_01v8[vdsat], 1)
let bias[18] = margin(@m.xsn2_2.xm.msky130_fd_pr__nfet_01v8[vds], @m.xsn2_2.xm.msky130_fd_pr__nfet_01v8[vdsat], 1)
let bias[19] = margin(@m.xsn2_3.xm.msky130_fd_pr__nfet_01v8[vds], @m.xsn2_3.xm.msky130_fd_pr__nfet_01v8[vdsat], 1)
let bias[20] = margin(@m.xsn2_4.xm.msky130_fd_pr__nfet_01v8[vds], @m.xsn2_4.xm.msky130_fd_pr__nfet_01v8[vdsat], 1)
echo "bias: mp1 mp1c mp2 mp2c mn1c mn1 mn2c mn2_1 mp3 mn4 mp5 mp5c m1c m1r mp6 mn7c mn7 mn8 mn2_2..4, mV"
let bias_mv = 1000*bias
print bias_mv
let bias_headroom_mv = 1000*vecmin(bias)
echo "bias_headroom_mv = $&bias_headroom_mv"
let worst = $worst
let worst = m10_low*(m10_low lt worst) + worst*(m10_low ge worst)
let worst = worst*$after - (1 - $after)
let headroom_mv = 1000*worst
echo "headroom_mv = $&headroom_mv"
.endc
.end
