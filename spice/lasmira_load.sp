* lasmira_load: resistive load, IF current sources and output capacitor

.subckt lasmira_load ifp ifn vbpa vbph vdd vss

* RL about 325 ohm; a wide body keeps the head share and mismatch low
xrlp vdd ifp vss sky130_fd_pr__res_high_po w=2.85 l=1.6
xrln vdd ifn vss sky130_fd_pr__res_high_po w=2.85 l=1.6

* IF current sources, 1.4 mA of the quad's 2.8 mA, the bleeder's unit finger; M10a's gates
* come from the common-mode loop, which holds the IF level
xm10ap ifp vbpa vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.35 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xm10an ifn vbpa vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.35 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
* off in LP. Larger than the quarter that M1b is: LP's IF swing is the larger, and RL
* must keep enough of the current for M10 to stay out of triode at its peak
xm10bp ifp vbph vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xm10bn ifn vbph vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* CL 2 pF a side in two pieces; with the 1 pF baseband input the pole sits near 150 MHz
xclp1 ifp vss sky130_fd_pr__cap_mim_m3_1 w=22.23 l=22.23
xclp2 ifp vss sky130_fd_pr__cap_mim_m3_1 w=22.23 l=22.23
xcln1 ifn vss sky130_fd_pr__cap_mim_m3_1 w=22.23 l=22.23
xcln2 ifn vss sky130_fd_pr__cap_mim_m3_1 w=22.23 l=22.23

.ends lasmira_load
