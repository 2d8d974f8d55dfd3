* lasmira_mode: HL/LP gate switches

.subckt lasmira_mode mode vg1 vg5 vbp vg1h vg5h vbph vdd vss

* weak pull-down, about 10 uA, so an open pin selects LP
xmpd mode vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42

* mode inverter
xmip modeb mode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin modeb mode vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vg1 to vg1h in HL, vss in LP
xt1n vg1h mode vg1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1p vg1h modeb vg1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1 vg1h modeb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vg5 to vg5h in HL, vss in LP
xt5n vg5h mode vg5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt5p vg5h modeb vg5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd5 vg5h modeb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vbp to vbph in HL, vdd in LP
xtbn vbph mode vbp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtbp vbph modeb vbp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xub vbph mode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* local MOS caps, about 2 pF on vg1h and 1 pF on vg5h and vbph, so the switched
* gates stay at AC ground behind the switch resistance
xc1a vss vg1h vss vss sky130_fd_pr__nfet_01v8 w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc1b vss vg1h vss vss sky130_fd_pr__nfet_01v8 w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc5 vss vg5h vss vss sky130_fd_pr__nfet_01v8 w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcb vdd vbph vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends lasmira_mode
