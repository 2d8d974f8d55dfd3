* quad_offset: each switch pair's offset and commutation width, for the model's fit.
* Included by model/run.tcl after the corner's header and cells and a .param line with the
* mixer's operating point: vlo_dc, vif_dc, itail (one side's current into the quad).

xquad sp sn gp gn ifp ifn 0 lasmira_quad
vifp ifp 0 {vif_dc}
vifn ifn 0 {vif_dc}
* gate difference vd about vlo
vd d 0 0
egp gp 0 vol = '{vlo_dc} + v(d)/2'
egn gn 0 vol = '{vlo_dc} - v(d)/2'
* one pair at a time carries the tail; the other sees a trickle, so its source stays defined
isp sp 0 {itail}
isn sn 0 1n
.csparam itail={itail}

.control
set wr_vecnames
set wr_singlescale
dc vd -0.3 0.3 0.002
* pair on sp: sw1 to ifp, sw2 to ifn
let vd = v(d)
let i_plus = -i(vifp)
let i_minus = -i(vifn)
wrdata pair_p.txt vd i_plus i_minus
alter isp dc = 1n
alter isn dc = $&itail
dc vd -0.3 0.3 0.002
* pair on sn: sw3 to ifn, sw4 to ifp
let vd = v(d)
let i_plus = -i(vifn)
let i_minus = -i(vifp)
wrdata pair_n.txt vd i_plus i_minus
.endc
