* Known load for the model's load fit: RL of 321 ohm a side with a fixed 1.26 mA source
* beside it, standing for M10, which a reading of V over I would take for a lower RL
.subckt lasmira_load ifp ifn vbpa vbph vdd vss
rp vdd ifp 321
rn vdd ifn 321
ip vdd ifp 1.26m
in vdd ifn 1.26m
cp ifp vss 2p
cn ifn vss 2p
.ends lasmira_load
