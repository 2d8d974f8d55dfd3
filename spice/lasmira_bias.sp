* lasmira_bias: cascode constant-gm bias, the replica lines of the signal path, power-down

* One flat cell, as its extraction is. gate_k, the gate of the K side, is a port that the
* top joins to gate_n, so that the loopgain bench can break the loop outside the cell.
.subckt lasmira_bias vdd vss en pd gate_n gate_k vg1 vg3 vg5 vbp vlo

* PMOS mirror, 44 uA a side in four 20 um fingers at L 1: 0.55 uA/um keeps Vsg near 1.2 V
* at ss_cold, since the pfet_01v8 threshold is about 1 V. 80 um^2 a side keeps the two
* sides within about 1% (sigma), against 2.3% at 20 um^2
xmp1 left_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
* cascode, same size as the mirror
xmp1c gate_n cascode_p left_p vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
* diode side of the mirror
xmp2 right_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
* low-voltage cascode diode: gate_p is taken at the cascode drain
xmp2c gate_p cascode_p right_p vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74

* NMOS cascodes wide for a low Vgs, so right_n clears degen and the K array's Vdsat:
* gate_p sits at 0.41 V at ss_cold
xmn1c gate_n cascode_n left_n vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* unit device, W/L 8 as before at twice the current, 18 um^2 for matching; gate_n is taken
* at the cascode drain
xmn1 left_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmn2c gate_p cascode_n right_n vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* K = 16: V_RT is 150 mV at tt and 117 mV at ss_cold (95 and 73 mV at K = 4), and only
* about a third of the mirror's error reaches it. Four copies of four units, so each
* draws its own mismatch
xmn2_1 right_n gate_k degen vss sky130_fd_pr__nfet_01v8 w=48 l=1.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xmn2_2 right_n gate_k degen vss sky130_fd_pr__nfet_01v8 w=48 l=1.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xmn2_3 right_n gate_k degen vss sky130_fd_pr__nfet_01v8 w=48 l=1.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xmn2_4 right_n gate_k degen vss sky130_fd_pr__nfet_01v8 w=48 l=1.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
* R_T about 3.4 kohm: sets 44 uA a side at tt
xrt degen vss vss sky130_fd_pr__res_high_po w=1.41 l=13.5

* NMOS cascode bias: half of the cascode_p diode's current into a long diode. Taken
* from cascode_p, not gate_p, so that both cascode lines wake from gate_n alone; fed
* from gate_p, cascode_n and gate_p each waited for the other and the core stayed dead
xmp3 cascode_n cascode_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W/L 1/2: cascode_n near 1.06 V at tt. Longer lifts right_n for the K array at ss_cold
* but puts xmp3 in triode at ss_hot
xmn3 cascode_n cascode_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS cascode bias, one unit; not cascoded, so it wakes with gate_n
xmn4 cascode_p gate_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* narrow diode, about 0.33 V more Vsg than the mirror: the mirror keeps 0.2 V of Vsd
xmp4 cascode_p cascode_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up: weak pull-up, 1.6 to 4.4 uA over the corners; off in power-down, so its
* current does not flow through the start node's switch
xms1 start pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* release: pulls start low once gate_n reaches its working level
xms2 start gate_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* injector from vdd into gate_n, held 0.55 V or more below Vgs = 0 once running.
* Fed from vdd, not from gate_p, so it cannot clamp gate_p to gate_n in a
* weak-inversion false state
xms3 vdd start gate_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vlo hold: vlo parked at vdd, as in power-down, until the core runs. Left to its
* replica, vlo sat near 0 V after a supply ramp while the LO swung the switch gates
* 0.58 V below it under an IF at vdd (2.38 V from gate to drain at tt); a follower from
* start, which sits near 1.2 V while the core starts, held it only to 0.55 V (1.82 V).
* hold is start inverted: low while start is high, high once xms2 releases start
xms4 vlo hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsip hold start vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsin hold start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vlo pull-up for the first part of a supply ramp, where at ss_cold neither xms1 nor xms4
* conducts (vdd under about 1.3 V) and vlo stayed near 0 V: 245 mV over the supply from
* gate to drain, extracted. 80 kohm and the 5 pF on vlo lag a 1 us ramp by about 0.7 V,
* so the switch gates stay 1.3 V or less from their drains. Running, vlo sits 40 mV under
* vdd, so it adds 0.5 uA to the replica's 90 uA
xrhold vdd vlo vss sky130_fd_pr__res_high_po w=0.35 l=80

* vg1: 46 mirror fingers, 506 uA, into a 12 um copy of M1 at M1's 42 uA/um. M1's gm/Id
* (about 7) times the copy's threshold mismatch stays near 2% of I1 with 1.8 um^2 of gate
* at M1's L 0.15. That match costs 0.3 mA against the 5 um copy
xmp5 feed1 gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=920 l=1 nf=46 ad=133.4 as=139.2 pd=933.34 ps=973.92
* cascode at L 0.5, out of the mirror row: at the core cascodes' current density in half
* their fingers
xmp5c vg1 cascode_p feed1 vdd sky130_fd_pr__pfet_01v8 w=460 l=0.5 nf=23 ad=69.6 as=69.6 pd=486.96 ps=486.96
* low-voltage cascode at M3's current density with M3's gate, so drain1 follows v2;
* at L 0.15 a replica at Vds = Vgs would run 33% high
xm1c vg1 vg3 drain1 vss sky130_fd_pr__nfet_01v8 w=14.4 l=0.15 nf=1 ad=4.176 as=4.176 pd=29.38 ps=29.38
* M1 replica, one 12 um finger
xm1r drain1 vg1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* vg3: twelve mirror fingers, 132 uA, of which 44 uA leave through the vg5 offset
xmp6 vg3 gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=1 nf=12 ad=34.8 as=40.6 pd=243.48 ps=284.06
* M3 replica near M3's current density. 2 um keeps its threshold mismatch near 2% of v2,
* at 44 uA more than a 1 um copy
xm3r vg3 vg3 source3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* source3 sets v2: about 0.30 V at tt, tracking Vov as I R does
xry source3 vss vss sky130_fd_pr__res_high_po w=1.41 l=12.9
* vg5 offset, one unit through 3 kohm: 0.13 V at tt. The trim for the cubic null is
* this length (about 10 mV per um)
xr5 vg3 vg5 vss sky130_fd_pr__res_high_po w=1.41 l=11.6
* offset sink, one unit, cascoded
xmn7c vg5 cascode_n tap5 vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xmn7 tap5 gate_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* vbp: two units, 88 uA; no cascode, vbp is 0.32 V at ss_cold
xmn8 vbp gate_n vss vss sky130_fd_pr__nfet_01v8 w=24 l=1.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
* bleeder replica at L 0.35, about 8.7 uA per um as the bleeder's and M10's fingers at tt.
* Twice the former 5.25 um keeps its share of M9's and M10's error near 2%, for 44 uA
xm9r vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.35 nf=2 ad=1.5225 as=3.045 pd=11.08 ps=22.16

* vlo: eight mirror fingers, 88 uA. The replica asks for more than this source gives at 1.62 V, and
* at 1.8 V too, so it runs in triode and vlo sits 35 to 50 mV under vdd. That is on
* purpose: M1 and M3 need every mV of quad-source height at fast, 85 C and 1.62 V. At
* 1.98 V it comes out of triode and the replica holds the switches' gates down
xmp9 vlo gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
* switch replica at the switches' current density at the LO crossing
xswr vlo vlo source_quad vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* source_quad, about 1.1 V at 1.98 V and -40 C, where it binds
xrq source_quad foot_quad vss sky130_fd_pr__res_high_po w=1.41 l=85
* opens the replica in power-down, where vlo is parked at vdd; 10 um is 0.2% of xrq
xpdq foot_quad en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* noise caps, replica outputs only; the slowest line, vlo, settles with about 60 ns
* about 1.5 pF on vg1
xc1 vss vg1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* about 0.8 pF on vg3
xc3 vss vg3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* about 0.4 pF on vg5, behind 3 kohm
xc5 vss vg5 vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* about 0.65 pF on vbp, the bleeder's gate, so a pfet to vdd: an nfet at 0.3 V
* would be depleted
xcb vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* about 0.8 pF on vlo
xcl vss vlo vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* power-down: every line parked where its devices are off. Off while running, so
* minimum size; their leakage against the lines' 44 uA or more moves nothing
xpdgp gate_p en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdcp cascode_p en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdgn gate_n pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdcn cascode_n pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdst start pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vg1 and vg3 carry 1.5 and 0.8 pF: 2 um parks them in tens of ns
xpdg1 vg1 pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdg3 vg3 pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdbp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vlo at vdd, not left to its replica: the LO keeps swinging the switch gates around it
xpdlo vlo en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends lasmira_bias
