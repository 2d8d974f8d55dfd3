* lasmira_quad: Gilbert switching quad

.subckt lasmira_quad sp sn gp gn ifp ifn vss

* 0.93 mA each at the LO crossing. 40 um trades the switching transition against the
* capacitance at sp/sn for IIP3, while vlo stays inside the supply
* sources inside to keep sp/sn small
xsw1 ifp gp sp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=7.25 as=5.8 pd=52.9 ps=42.32
xsw2 ifn gn sp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=7.25 as=5.8 pd=52.9 ps=42.32
xsw3 ifn gp sn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=7.25 as=5.8 pd=52.9 ps=42.32
xsw4 ifp gn sn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=7.25 as=5.8 pd=52.9 ps=42.32

.ends lasmira_quad
