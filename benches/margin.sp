margin: negative resistance at code 31, real crystal
* ----------------------------------------------------------------------------
* margin.sp    negative-resistance margin at code 31, 12 MHz crystal
* ----------------------------------------------------------------------------

.option num_threads=1
.param code=31 c0=4p
.include benches/conditions/margin_fixture.spice

* temperature witness and supply, checked in the post-processing
.include benches/conditions/witness.spice
Xwit witness_high witness_low diaxtal_witness

.control
set wr_singlescale
set wr_vecnames
op
let witness_dv = v(witness_high) - v(witness_low)
let vsupply = v(vdd)
wrdata witness.op witness_dv vsupply
ac lin 801 11.96e6 11.99e6
let zr = real(v(board_xt) - v(board_xtb))
let zi = imag(v(board_xt) - v(board_xtb))
wrdata margin.dat zr zi
.endc
.end
