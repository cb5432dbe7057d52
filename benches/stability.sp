stability: loop gain of the self-bias loops at code 31
* ----------------------------------------------------------------------------
* stability.sp    loop gain of the self-bias loops, motional arm open
* ----------------------------------------------------------------------------

.include benches/conditions/crystal.spice
.include benches/conditions/pins.spice
.include benches/conditions/reference.spice
.include benches/conditions/code_fixed.spice
.option num_threads=1

* temperature witness and supply, checked in the post-processing
.include benches/conditions/witness.spice
Xwit witness_high witness_low diaxtal_witness

* supply and reference
Vdd vdd 0 {vdd}
Xref iref diaxtal_reference
Xcode code4 code3 code2 code1 code0 vdd 0 diaxtal_code_fixed code=31

* leaves as in the core, amplifier gate broken out of XT
Xdac  iref code4 code3 code2 code1 code0 idac pbias nbias vdd 0 diaxtal_dac
Xamp  xt_gate xtb idac vdd 0 diaxtal_amplifier
Xfb   xt xtb vdd 0 diaxtal_pseudo_resistor
Xdet  xt valley replica pbias nbias vdd 0 diaxtal_detector
Xcmp  valley replica above pbias nbias vdd 0 diaxtal_comparator
Xsq   xt sq trip trip pbias nbias vdd 0 diaxtal_squarer
Xbuf  sq 0 0 vdd vdd clk_out sky130_fd_sc_hd__clkbuf_1
Cw_sq sq 0 10f
Xload clk_out 0 0 vdd vdd clk_load sky130_fd_sc_hd__clkbuf_4
Cwire clk_out 0 50f

* injection at the gate, whose load is capacitive, so the voltage ratio is the loop gain
Vinj xt_gate xt dc 0 ac 1

* pins and C0, motional arm open
Xpin1 xt board_xt diaxtal_pin
Xpin2 xtb board_xtb diaxtal_pin
Xc0 board_xt board_xtb diaxtal_crystal_open

* ----------------------------------------------------------------------------
* Squarer replica loop, opened between trip and gate
* ----------------------------------------------------------------------------

* bias from a DAC of its own at code 10, XT held at its mean
Xsref sref diaxtal_reference
Xsdac sref 0 vdd 0 vdd 0 sidac spbias snbias vdd 0 diaxtal_dac
Rsidac sidac 0 130k
Vsxt sxt_src 0 0.45
Rsxt sxt_src sboard 100
Xspin sxt sboard diaxtal_pin
Csamp sxt 0 0.4p

* The inductor closes the loop at DC and opens it above 1 Hz. The test
* signal reaches the replica gate through the capacitor.
Xssq sxt ssq sgate strip spbias snbias vdd 0 diaxtal_squarer
Xsbuf ssq 0 0 vdd vdd sclk sky130_fd_sc_hd__clkbuf_1
Cw_ssq ssq 0 10f
Lsbreak strip sgate 1e9
Csinj sgate sinj 1
Vsinj sinj 0 dc 0 ac 1
Xsload sclk 0 0 vdd vdd sclk_load sky130_fd_sc_hd__clkbuf_4
Cswire sclk 0 50f

.control
set wr_singlescale
set wr_vecnames
op
let witness_dv = v(witness_high) - v(witness_low)
let vsupply = v(vdd)
wrdata witness.op witness_dv vsupply
alter vsinj ac = 0
ac dec 40 10 1e9
let tr = real(-v(xt) / v(xt_gate))
let ti = imag(-v(xt) / v(xt_gate))
wrdata stability_amplifier.dat tr ti
alter vinj ac = 0
alter vsinj ac = 1
ac dec 40 10 10e9
let tr = real(-v(strip) / v(sgate))
let ti = imag(-v(strip) / v(sgate))
wrdata stability_squarer.dat tr ti
.endc
.end
