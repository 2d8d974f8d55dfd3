* headroom: smallest Vds - Vdsat in the signal path, at the LO crossing
.include benches/fixtures.sp
.include spice/lasmira.sp

vdd vdd 0 {vdd}
vmode mode 0 {hl*vdd}
vep ep 0 0
ven en 0 0
xrf rfp rfn ep en rf_port
* LO at rest: both gates of each pair sit at vlo, as at the crossing
vlop lop 0 0
vlon lon 0 0
xdut vdd 0 rfp rfn lop lon ifp ifn mode lasmira
xbb ifp ifn bb_load
.csparam hl={hl}

.control
op
let margin = vector(16)
* M1b, M5 and M9b are off in LP and count only in HL
let margin[0] = abs(@m.xdut.xgm.xm1ap.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xgm.xm1ap.msky130_fd_pr__nfet_01v8[vdsat])
let margin[1] = abs(@m.xdut.xgm.xm1an.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xgm.xm1an.msky130_fd_pr__nfet_01v8[vdsat])
let margin[2] = abs(@m.xdut.xgm.xm3p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xgm.xm3p.msky130_fd_pr__nfet_01v8[vdsat])
let margin[3] = abs(@m.xdut.xgm.xm3n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xgm.xm3n.msky130_fd_pr__nfet_01v8[vdsat])
let margin[4] = abs(@m.xdut.xquad.xsw1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xquad.xsw1.msky130_fd_pr__nfet_01v8[vdsat])
let margin[5] = abs(@m.xdut.xquad.xsw2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xquad.xsw2.msky130_fd_pr__nfet_01v8[vdsat])
let margin[6] = abs(@m.xdut.xquad.xsw3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xquad.xsw3.msky130_fd_pr__nfet_01v8[vdsat])
let margin[7] = abs(@m.xdut.xquad.xsw4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xquad.xsw4.msky130_fd_pr__nfet_01v8[vdsat])
let margin[8] = abs(@m.xdut.xgm.xm9ap.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xgm.xm9ap.msky130_fd_pr__pfet_01v8[vdsat])
let margin[9] = abs(@m.xdut.xgm.xm9an.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xgm.xm9an.msky130_fd_pr__pfet_01v8[vdsat])
let margin[10] = (abs(@m.xdut.xgm.xm1bp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xgm.xm1bp.msky130_fd_pr__nfet_01v8[vdsat]))*hl + 10*(1 - hl)
let margin[11] = (abs(@m.xdut.xgm.xm1bn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xgm.xm1bn.msky130_fd_pr__nfet_01v8[vdsat]))*hl + 10*(1 - hl)
let margin[12] = (abs(@m.xdut.xgm.xm5p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xgm.xm5p.msky130_fd_pr__nfet_01v8[vdsat]))*hl + 10*(1 - hl)
let margin[13] = (abs(@m.xdut.xgm.xm5n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xgm.xm5n.msky130_fd_pr__nfet_01v8[vdsat]))*hl + 10*(1 - hl)
let margin[14] = (abs(@m.xdut.xgm.xm9bp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xgm.xm9bp.msky130_fd_pr__pfet_01v8[vdsat]))*hl + 10*(1 - hl)
let margin[15] = (abs(@m.xdut.xgm.xm9bn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xgm.xm9bn.msky130_fd_pr__pfet_01v8[vdsat]))*hl + 10*(1 - hl)
print margin
let headroom_mv = 1000*vecmin(margin)
echo "headroom_mv = $&headroom_mv"
.endc
.end
