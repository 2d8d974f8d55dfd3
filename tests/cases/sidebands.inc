* Two unequal tones with IM3 sidebands of unequal size
Bout vout 0 V = sign*(c1*cos(2*pi*f1*time) + c2*cos(2*pi*f2*time)
+ + cl*cos(2*pi*(2*f1 - f2)*time) + cu*cos(2*pi*(2*f2 - f1)*time))
Rout vout 0 1k
.options interp
.tran {step} {stop}
.control
set num_threads=1
run
write $imd_raw v(vout)
.endc
