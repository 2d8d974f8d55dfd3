* lasmira_load: resistive load with output capacitor

.subckt lasmira_load ifp ifn vdd vss

* RL about 325 ohm; a wide body keeps the head share and mismatch low
xrlp vdd ifp vss sky130_fd_pr__res_high_po w=2.85 l=1.6
xrln vdd ifn vss sky130_fd_pr__res_high_po w=2.85 l=1.6

* CL 2 pF a side; with the 1 pF baseband input the pole sits near 150 MHz
xclp ifp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcln ifn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.ends lasmira_load
