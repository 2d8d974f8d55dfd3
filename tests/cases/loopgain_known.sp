* loopgain_known: the loopgain bench's break on a loop of return ratio 0.5
* Two ideal transconductance stages in positive feedback, 1 V/V then 0.5 V/V, with
* poles at 16 and 160 MHz; the break is at a capacitive input like a gate.

* DC through the loop, so the inductor carries the working point as in the bench;
* closed, the drive node sits at 50 uA * 5 kohm / (1 - 0.5) = 0.5 V
ibias 0 drive dc 50u
gfirst 0 mid gate 0 1e-4
rmid mid 0 10k
cmid mid 0 1p
gsecond 0 drive mid 0 1e-4
rdrive drive 0 5k
cdrive drive 0 0.2p
cgate gate 0 0.1p

lbreak drive gate 1e9
cinject inject gate 1
vinject inject 0 dc 0 ac 1

.control
op
echo "drive_dc_v = $&v(drive)"
ac dec 20 10 10g
let ratio = v(drive)/v(gate)
let magnitude = mag(ratio)
let t_peak = vecmax(magnitude)
let t_dc = real(ratio[0])
echo "t_dc = $&t_dc"
echo "t_peak = $&t_peak"
echo "t_expected = 0.5"
.endc
.end
