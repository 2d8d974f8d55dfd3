* lasmira: linearized double-balanced downconversion mixer, top level

.subckt lasmira vdd vss rfp rfn lop lon ifp ifn mode en
xbody vdd vss rfp rfn lop lon ifp ifn mode en ifp ifn lasmira_body
.ends lasmira

* The mixer with the common-mode loop's sense inputs as ports of their own. lasmira joins
* them to the IF nodes; the cmloop bench breaks the loop there, between the IF nodes
* (about 300 ohm) and the sense resistors (tens of kohm), where one injection is exact.
.subckt lasmira_body vdd vss rfp rfn lop lon ifp ifn mode en sensep sensen

xgm rfp rfn op on vg1 vg1h vg3 vg5h vbp vbph vdd vss lasmira_gm
xlpkp op sp lasmira_lpk
xlpkn on sn lasmira_lpk
xquad sp sn gp gn ifp ifn vss lasmira_quad
xlo lop lon gp gn vlo vss lasmira_lo_ac
xload ifp ifn vbpa vbph vdd vss lasmira_load
xcmfb sensep sensen vbpa vbp en pd vdd vss lasmira_cmfb
* gate_k joined to gate_n here, so the loopgain bench can break the loop outside the cell
xbias vdd vss en pd gate_n gate_n vg1 vg3 vg5 vbp vlo lasmira_bias
xmode mode en vg1 vg5 vbp vg1h vg5h vbph pd vdd vss lasmira_mode

* wire loads between the blocks, from the floorplan of the six drawn cells (Floorplan of the
* six drawn cells, Wire lengths and loads): 0.1 fF/um of routed length
cw_gp gp vss 7f
cw_gn gn vss 7f
cw_ifp ifp vss 3f
cw_ifn ifn vss 3f
cw_vg1 vg1 vss 5f
cw_vg1h vg1h vss 9f
cw_vg3 vg3 vss 7f
cw_vg5 vg5 vss 4f
cw_vg5h vg5h vss 7f
cw_vbp vbp vss 15f
cw_vbph vbph vss 12f
cw_vlo vlo vss 12f
cw_pd pd vss 2f
cw_en en vss 6f

.ends lasmira_body
