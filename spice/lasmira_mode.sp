* lasmira_mode: HL/LP gate switches and the power-down logic

.subckt lasmira_mode mode en vg1 vg5 vbp vg1h vg5h vbph pd vdd vss

* weak pull-downs, about 10 uA, so an open pin selects LP or power-down. The mode pin's
* is gated by en: in power-down a mode pin held high would sink it from its driver
xmpd mode en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xepd en vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pd, the inverse of en, for the bias's NMOS park switches
xpip pd en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpin pd en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* modeb, NAND of mode and en: power-down forces LP
xmip modeb mode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmiq modeb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* series pair twice the inverter's width
xmin modeb mode nand vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmio nand en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hl, the inverse of modeb, for the vbp switches
xhip hl modeb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhin hl modeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vg1 and vg5 sit mid-rail, 0.92 to 1.2 V. At ss_cold an NMOS with its gate at vdd is
* off there (0.67 V of Vgs against 0.92 V of threshold under the source-body bias), so
* each line is passed by a PMOS alone, in its own n-well tied to the line. The tie
* takes the body effect off: the PMOS then sits within 30 mV of its threshold at
* ss_cold, 1.62 V, and conducts by width

* vg1 to vg1h in HL; 20 um: 4.4 kohm at ss_cold, 10 ns with the 2 pF on vg1h
xp1 vg1h modeb vg1 vg1 sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* vg1h to vss in LP; 1 um: a few ns on vg1h, leakage in HL negligible
xd1 vg1h modeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vg5 to vg5h in HL; 10 um: 1.6 kohm at ss_cold, under the 6 kohm that feeds vg5
xp5 vg5h modeb vg5 vg5 sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* vg5h to vss in LP; as xd1
xd5 vg5h modeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbp sits 1.2 V or more under vdd, where an NMOS with its gate at vdd conducts at
* every corner and a PMOS with its gate at vss is off
* vbp to vbph in HL; 2 um: 1.1 kohm or less at every corner
xnb vbph hl vbp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vbph to vdd in LP; 2 um: a few ns on vbph
xub vbph hl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* local MOS caps, so the switched gates stay at AC ground behind the switch
* about 2 pF on vg1h in two pieces: 33 ohm at 2.4 GHz
xc1a vss vg1h vss vss sky130_fd_pr__nfet_01v8 w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc1b vss vg1h vss vss sky130_fd_pr__nfet_01v8 w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
* about 1 pF on vg5h, half of vg1h's: M5 is narrower than M1b
xc5 vss vg5h vss vss sky130_fd_pr__nfet_01v8 w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
* about 1 pF on vbph, a pfet to vdd: an nfet at vbp would be depleted
xcb vdd vbph vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends lasmira_mode
