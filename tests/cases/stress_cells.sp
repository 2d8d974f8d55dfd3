* stress command case: a two-level netlist whose devices and nodes are known
.subckt stress_inner a b vss
xp a b vss vss sky130_fd_pr__pfet_01v8 w=1 l=0.35
xr a vss vss sky130_fd_pr__res_high_po w=0.35 l=2
.ends stress_inner
.subckt stress_top g d s vss
xm1 d g s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ nf=1
* a shorted dummy carries no voltage
xm2 s s s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xi inner d vss stress_inner
.ends stress_top
