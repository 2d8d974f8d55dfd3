* fixtures: RF port, LO port and baseband input model

* RF port, 50 ohm a side behind an ideal bias tee; ep/en are the source EMFs
.subckt rf_port rfp rfn ep en
rsp ep xp 50
rsn en xn 50
cbp xp rfp 100p
cbn xn rfn 100p
lchp rfp 0 100n
lchn rfn 0 100n
.ends rf_port

* LO port, 100 ohm differential, 3.5 dBm available (0.669 V peak a side)
.subckt lo_port lop lon flo=2.4e9 alo=0.669
vlop elop 0 dc 0 sin(0 {alo} {flo} 0 0 0)
vlon elon 0 dc 0 sin(0 {alo} {flo} 0 0 180)
rlop elop lop 50
rlon elon lon 50
.ends lo_port

* baseband input, 10 kohm differential and 1 pF a side
.subckt bb_load ifp ifn
rbb ifp ifn 10k
cbp ifp 0 1p
cbn ifn 0 1p
.ends bb_load
