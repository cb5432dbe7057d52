* ----------------------------------------------------------------------------
* margin_fixture.spice    macro at a fixed code, motional arm replaced
* ----------------------------------------------------------------------------

.include netlist/diaxtal_core.spice
.include benches/conditions/crystal.spice
.include benches/conditions/pins.spice
.include benches/conditions/reference.spice
.include benches/conditions/code_fixed.spice

* supply and reference
Vdd vdd 0 {vdd}
Xref iref diaxtal_reference
Xcode code4 code3 code2 code1 code0 vdd 0 diaxtal_code_fixed code={code}

* macro and its output load
Xcore xt xtb iref code4 code3 code2 code1 code0 above clk_out vdd 0 diaxtal_core
Xload clk_out 0 0 vdd vdd clk_load sky130_fd_sc_hd__clkbuf_4
Cwire clk_out 0 50f

* pins, C0 kept, 1 A test current in place of the motional arm
Xpin1 xt board_xt diaxtal_pin
Xpin2 xtb board_xtb diaxtal_pin
Xc0 board_xt board_xtb diaxtal_crystal_open c0={c0}
Itest board_xtb board_xt dc 0 ac 1
