* Two sources on one node, so no operating point exists
.param r=1k
V1 drive 0 1
V2 drive 0 2
R1 drive far {r}
C1 far 0 1p
.save v(drive) v(far)
.end
