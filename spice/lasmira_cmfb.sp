* stub
.subckt lasmira_cmfb ifp ifn vbpa vbp en pd vdd vss
rtie vbpa vbp 1
.ends lasmira_cmfb
