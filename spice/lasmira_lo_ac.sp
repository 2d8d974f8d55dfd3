* lasmira_lo_ac: LO coupling to the switch gates

.subckt lasmira_lo_ac lop lon gp gn vlo vss

* 2 pF couplers; top plate on the gate side
xcp gp lop sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcn gn lon sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* gate resistors to vlo, high-pass corner near 30 MHz with the coupler
xrp gp vlo vss sky130_fd_pr__res_high_po w=0.35 l=1.45
xrn gn vlo vss sky130_fd_pr__res_high_po w=0.35 l=1.45

.ends lasmira_lo_ac
