* sneakpulse clock-to-Q testbench, @CELL@
* ----------------------------------------------------------------------------
* clock_to_q.sp  three rising clock edges, Q rising then falling
* ----------------------------------------------------------------------------
.lib @MODELS@ @SECTION@
.include @NETLIST@
.temp @TEMP@

* Edge times are 50% points and ramps are full swings, in seconds; the job
* sets every one of them before each transient
.param vdd=@VDD@
.param load=1e-15
.param clk_rise_ramp=1e-11 clk_fall_ramp=1e-11
.param d_rise_ramp=1e-11 d_fall_ramp=1e-11
.param t_c1=3e-9 t_f1=5e-9 t_dr=7e-9
.param t_c2=9e-9 t_f2=11e-9 t_df=13e-9
.param t_c3=15e-9 t_f3=17e-9

* Supplies, wells at the rails
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0

Xdut @PORTS@ @CELL@

* Clock: capture D low, then D high, then D low
Vclk clk 0 pwl(0 0
+ {t_c1-clk_rise_ramp/2} 0 {t_c1+clk_rise_ramp/2} {vdd}
+ {t_f1-clk_fall_ramp/2} {vdd} {t_f1+clk_fall_ramp/2} 0
+ {t_c2-clk_rise_ramp/2} 0 {t_c2+clk_rise_ramp/2} {vdd}
+ {t_f2-clk_fall_ramp/2} {vdd} {t_f2+clk_fall_ramp/2} 0
+ {t_c3-clk_rise_ramp/2} 0 {t_c3+clk_rise_ramp/2} {vdd}
+ {t_f3-clk_fall_ramp/2} {vdd} {t_f3+clk_fall_ramp/2} 0)

* Data
Vd d 0 pwl(0 0
+ {t_dr-d_rise_ramp/2} 0 {t_dr+d_rise_ramp/2} {vdd}
+ {t_df-d_fall_ramp/2} {vdd} {t_df+d_fall_ramp/2} 0)

Cload q vgnd {load}

.save v(clk) v(d) v(q)
.end
