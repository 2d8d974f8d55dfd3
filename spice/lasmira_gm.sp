* lasmira_gm: common-gate pseudo-differential transconductor with derivative-superposition aux path

.subckt lasmira_gm rfp rfn op on vg1 vg1h vg3 vg5h vbp vbph vdd vss

* input common gate, 4.2 mA a side in HL, gm/Id 6.3 so 1/(gm+gmb) is 32 ohm
xm1ap v2p vg1 rfp vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xm1an v2n vg1 rfn vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
* a quarter of M1, off in LP
xm1bp v2p vg1h rfp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm1bn v2n vg1h rfn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* cascode into the quad, 1.85 mA at gm/Id 7 (Vdsat 0.15 V)
xm3p op vg3 v2p vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xm3n on vg3 v2n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* aux path, 0.25 mA in moderate inversion; size and gate offset set by the cubic null
* source strip inside, so v2 sees one strip
xm5p vdd vg5h v2p vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
xm5n vdd vg5h v2n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58

* bleeder, half of I1; Vsg about 1.2 V at tt
xm9ap v2p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=180 l=0.35 nf=18 ad=26.1 as=29.0 pd=185.22 ps=205.8
xm9an v2n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=180 l=0.35 nf=18 ad=26.1 as=29.0 pd=185.22 ps=205.8
* a quarter of the bleeder, off in LP with M1b
xm9bp v2p vbph vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xm9bn v2n vbph vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

.ends lasmira_gm
