* lasmira_lpk: lumped peaking inductor, Q of 10 at 2.4 GHz

.subckt lasmira_lpk a b
.param lpk=0.3n
* series loss 2 pi 2.4 GHz L / 10
lpk a mid {lpk}
rpk mid b {2*3.14159265*2.4e9*lpk/10}
.ends lasmira_lpk
