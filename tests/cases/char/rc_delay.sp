* RC delay testbench for the ngspice worker
.param r=1k c=1p ramp=1p
Vdrive drive 0 pwl(0 0 1n 0 {1n+ramp} 1)
R1 drive far {r}
C1 far 0 {c}
.save v(drive) v(far) i(vdrive)
.end
