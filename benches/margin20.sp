margin20: negative resistance at code 31, 20 MHz crystal
* ----------------------------------------------------------------------------
* margin20.sp    negative-resistance margin at code 31, 20 MHz crystal
* ----------------------------------------------------------------------------

.option num_threads=1
.param code=31 c0=3.5p
.include benches/conditions/margin_fixture.spice

.control
set wr_singlescale
set wr_vecnames
op
ac lin 801 20.0e6 20.04e6
let zr = real(v(board_xt) - v(board_xtb))
let zi = imag(v(board_xt) - v(board_xtb))
wrdata margin.dat zr zi
.endc
.end
