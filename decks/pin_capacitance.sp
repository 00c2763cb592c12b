* sneakpulse pin capacitance testbench, @CELL@
* ----------------------------------------------------------------------------
* pin_capacitance.sp  charge over swing on the clock and data pins
* ----------------------------------------------------------------------------
.lib @MODELS@ @SECTION@
.include @NETLIST@
.temp @TEMP@

* Edge times are 50% points and ramps are full swings, in seconds; the job
* sets every one of them before the transient
.param vdd=@VDD@
.param rise_ramp=1e-11 fall_ramp=1e-11
.param t_set_rise=2e-9 t_set_fall=5e-9
.param t_clk_rise=8e-9 t_clk_fall=11e-9
.param t_d_rise=14e-9 t_d_fall=17e-9

* Supplies, wells at the rails
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0

Xdut @PORTS@ @CELL@

* A first clock pulse stores D low, so Q is low for every measured edge.
* The clock is measured with D low, and D with the clock low.
Vclk clk 0 pwl(0 0
+ {t_set_rise-rise_ramp/2} 0 {t_set_rise+rise_ramp/2} {vdd}
+ {t_set_fall-fall_ramp/2} {vdd} {t_set_fall+fall_ramp/2} 0
+ {t_clk_rise-rise_ramp/2} 0 {t_clk_rise+rise_ramp/2} {vdd}
+ {t_clk_fall-fall_ramp/2} {vdd} {t_clk_fall+fall_ramp/2} 0)

Vd d 0 pwl(0 0
+ {t_d_rise-rise_ramp/2} 0 {t_d_rise+rise_ramp/2} {vdd}
+ {t_d_fall-fall_ramp/2} {vdd} {t_d_fall+fall_ramp/2} 0)

.save v(clk) v(d) v(q) i(vclk) i(vd)
.end
