* spread: bias reference, quad current, supply current and IF levels at the LO crossing
.include benches/fixtures.sp
.include spice/lasmira.sp

.param hl=1
vdd vdd 0 {vdd}
vmode mode 0 {hl*vdd}
venable enable 0 {vdd}
vep ep 0 0
ven en 0 0
xrf rfp rfn ep en rf_port
vlop lop 0 0
vlon lon 0 0
xdut vdd 0 rfp rfn lop lon ifp ifn mode enable lasmira
xbb ifp ifn bb_load

.control
* The reference current is v(degen) over R_T. R_T's own mismatch is small beside the
* core's, so v(degen) stands for the reference
op

* a dead core prints no figure, which fails the run
let running = v(xdut.xbody.xbias.degen) gt 10e-3
if running
  let degen_mv = 1000*v(xdut.xbody.xbias.degen)
  let quad_ma = -1000*(l.xdut.xbody.xlpkp.lpk#branch + l.xdut.xbody.xlpkn.lpk#branch)
  let supply_ma = -1000*vdd#branch
  let if_cm_mv = 500*(v(ifp) + v(ifn))
  let if_offset_mv = 1000*(v(ifp) - v(ifn))
  echo "degen_mv = $&degen_mv"
  echo "quad_ma = $&quad_ma"
  echo "supply_ma = $&supply_ma"
  echo "if_cm_mv = $&if_cm_mv"
  echo "if_offset_mv = $&if_offset_mv"
else
  echo "bias dead: v(degen) under 10 mV"
end
.endc
.end
