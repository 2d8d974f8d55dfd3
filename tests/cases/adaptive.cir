* Cubic on the simulator's own time steps, without interpolation
.param amp=0.1 f1=20e6 f2=30e6 a3={0.4/3}
Bx x 0 V = amp*(cos(2*pi*f1*time) + cos(2*pi*f2*time))
Rx x 0 1k
Bout vout 0 V = v(x) + a3*v(x)*v(x)*v(x)
Rout vout 0 1k
.tran 1n 400n
.control
set num_threads=1
run
write $imd_raw v(vout)
.endc
.end
