* sneakpulse constraint testbench, @CELL@
* ----------------------------------------------------------------------------
* constraint.sp  clock and data as piecewise-linear sources set by the job
* ----------------------------------------------------------------------------
.lib @MODELS@ @SECTION@
.include @NETLIST@
.temp @TEMP@

* Every corner of both waveforms is a parameter (time in s, level in V),
* because a pulse narrower than its ramps has fewer corners than a wide one;
* unused corners sit past the stop time
.param vdd=@VDD@
.param load=5e-16
.param ck_t1=0 ck_v1=0 ck_t2=1e-09 ck_v2=0 ck_t3=2e-09 ck_v3=0
.param ck_t4=3e-09 ck_v4=0 ck_t5=4e-09 ck_v5=0 ck_t6=5e-09 ck_v6=0
.param ck_t7=6e-09 ck_v7=0 ck_t8=7e-09 ck_v8=0 ck_t9=8e-09 ck_v9=0
.param ck_t10=9e-09 ck_v10=0 ck_t11=1e-08 ck_v11=0 ck_t12=1.1e-08 ck_v12=0
.param d_t1=0 d_v1=0 d_t2=1e-09 d_v2=0 d_t3=2e-09 d_v3=0 d_t4=3e-09 d_v4=0
.param d_t5=4e-09 d_v5=0 d_t6=5e-09 d_v6=0 d_t7=6e-09 d_v7=0 d_t8=7e-09 d_v8=0

* Supplies, wells at the rails
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0

Xdut @PORTS@ @CELL@

* Clock
Vclk clk 0 pwl(
+ {ck_t1} {ck_v1} {ck_t2} {ck_v2} {ck_t3} {ck_v3} {ck_t4} {ck_v4}
+ {ck_t5} {ck_v5} {ck_t6} {ck_v6} {ck_t7} {ck_v7} {ck_t8} {ck_v8}
+ {ck_t9} {ck_v9} {ck_t10} {ck_v10} {ck_t11} {ck_v11} {ck_t12} {ck_v12}
+ )

* Data
Vd d 0 pwl(
+ {d_t1} {d_v1} {d_t2} {d_v2} {d_t3} {d_v3} {d_t4} {d_v4}
+ {d_t5} {d_v5} {d_t6} {d_v6} {d_t7} {d_v7} {d_t8} {d_v8}
+ )

Cload q vgnd {load}

.save v(clk) v(d) v(q)
.end
