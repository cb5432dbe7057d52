startup: power-up at code 31 on the scaled arm
* ----------------------------------------------------------------------------
* startup.sp    power-up at code 31, scaled crystal arm
* ----------------------------------------------------------------------------

.include netlist/diaxtal_core.spice
.include benches/conditions/crystal.spice
.include benches/conditions/pins.spice
.include benches/conditions/reference.spice
.include benches/conditions/code_fixed.spice
.option num_threads=1
.param code=31

* temperature witness and supply, checked in the post-processing
.include benches/conditions/witness.spice
Xwit witness_high witness_low diaxtal_witness

* supply ramp and reference
Vdd vdd 0 PWL(0 0 1u {vdd})
Xref iref diaxtal_reference_ramp
Xcode code4 code3 code2 code1 code0 vdd 0 diaxtal_code_fixed code={code}

* macro and its output load
Xcore xt xtb iref code4 code3 code2 code1 code0 above clk_out vdd 0 diaxtal_core
Xload clk_out 0 0 vdd vdd clk_load sky130_fd_sc_hd__clkbuf_4
Cwire clk_out 0 50f

* pins and scaled crystal
Xpin1 xt board_xt diaxtal_pin
Xpin2 xtb board_xtb diaxtal_pin
Xq board_xt board_xtb diaxtal_crystal_scaled

.save v(xt) v(xtb) v(clk_out) v(xcore.idac) v(vdd) i(vdd) v(witness_high) v(witness_low)
.control
set wr_singlescale
set wr_vecnames
tran 0.5n 60u 0 1n uic
let idd = -i(vdd)
let idac = v(xcore.idac)
let vsupply = v(vdd)
wrdata startup.dat v(xt) v(xtb) v(clk_out) idac idd vsupply
let vsupply_end = v(vdd)[length(time) - 1]
set supply_end = "$&vsupply_end"
op
let witness_dv = v(witness_high) - v(witness_low)
let vsupply = $supply_end
wrdata witness.op witness_dv vsupply
.endc
.end
