* lasmira_cmfb: IF common-mode loop on M10a's gates

.subckt lasmira_cmfb ifp ifn vbpa vbp en pd vdd vss

* sense, 49 kohm a side in two units: under 1% of RL's noise, 5 uA off each IF node
xrsp1 ifp sensep1 vss sky130_fd_pr__res_high_po w=0.69 l=49.3
xrsp2 sensep1 sense vss sky130_fd_pr__res_high_po w=0.69 l=49.3
xrsn1 ifn sensen1 vss sky130_fd_pr__res_high_po w=0.69 l=49.3
xrsn2 sensen1 sense vss sky130_fd_pr__res_high_po w=0.69 l=49.3

* Across each sense string, against the pair's gate capacitance on sense: with 72 fF on
* sense alone the node's pole sat near 90 MHz, 15 degrees at the crossing
xcsp ifp sense sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn ifn sense sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Level shift to 4/5 of the IF level. The tail sits a pair's Vgs under it and needs its
* Vdsat and 50 mV; the pair's drains, as low as vbpa, need the tail 0.13 V under them.
* At 8/11 the tail was 0.12 V short at ss_hot and at ff_hot on 1.62 V
xrb1 sense shift1 vss sky130_fd_pr__res_high_po w=0.69 l=49.3
xrb2 shift1 shift2 vss sky130_fd_pr__res_high_po w=0.69 l=49.3
xrb3 shift2 shift3 vss sky130_fd_pr__res_high_po w=0.69 l=49.3
xrb4 shift3 sense_foot vss sky130_fd_pr__res_high_po w=0.69 l=49.3

* Reference: 2/3 of vdd less the drop of one bias unit through 4/3 of a resistor unit,
* so the IF level is 0.83 vdd less 1.67 units of that drop. Current and resistor follow
* the quad's current and RL over the corners
xrr1 vdd top1 vss sky130_fd_pr__res_high_po w=0.69 l=49.3
xrr2 top1 ref vss sky130_fd_pr__res_high_po w=0.69 l=49.3
xrr3 ref bottom1 vss sky130_fd_pr__res_high_po w=0.69 l=49.3
xrr4 bottom1 bottom2 vss sky130_fd_pr__res_high_po w=0.69 l=49.3
xrr5 bottom2 bottom3 vss sky130_fd_pr__res_high_po w=0.69 l=49.3
xrr6 bottom3 ref_foot vss sky130_fd_pr__res_high_po w=0.69 l=49.3

* bias: half the bleeder replica xm9r at its length, 22 uA at tt, into three units.
* Units of W/L 12: the tail's Vdsat 0.1 V at ff_hot
xmcopy line vbp vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16
xmdiode1 line line vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmdiode2 line line vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmdiode3 line line vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* reference sink, one unit
xmsink ref line vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* tail, two units
xmtail1 tail line vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmtail2 tail line vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* Pair in weak inversion; W/L 16 for a low Vgs, 16 um2 for its offset
xmsense mirror sense tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmref vbpa ref tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* Mirror load at about M10a's Vsg in LP, so the diode's drain sits near vbpa and the two
* drains of the pair see the same Vds. A load from vbp would add the mismatch of two
* copies to the offset
xmload1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmload2 vbpa mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* The loop's dominant pole with M10a's gates, from vdd as they are: 0.65 pF holds the
* crossing under 30 MHz, well under the IF node's common-mode pole
xcc vdd vbpa sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* power-down: M10a, the mirror and the bias line off, both dividers open
xpdo vbpa en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdm mirror en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdl line pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpds sense_foot en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdr ref_foot en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends lasmira_cmfb
