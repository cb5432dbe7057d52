phase_noise: noise at the crystal pins at the locked code, real crystal
* ----------------------------------------------------------------------------
* phase_noise.sp    pin noise at the locked code for the phase-noise estimate
* ----------------------------------------------------------------------------

.option num_threads=1
* KLU breaks .noise, so the Sparse solver is chosen explicitly
.option sparse
.param code=10 vpp=0.68 c0=4p
.csparam code_used={code}
.csparam vpp_locked={vpp}
.include benches/conditions/margin_fixture.spice

.control
set wr_singlescale
set wr_vecnames
op

* impedance seen by the motional arm, and XT per ampere of motional current
ac lin 801 11.96e6 11.99e6
let zr = real(v(board_xt) - v(board_xtb))
let zi = imag(v(board_xt) - v(board_xtb))
let xtr = real(v(xt))
let xti = imag(v(xt))
wrdata loop.dat zr zi xtr xti

* open-circuit noise across the arm's terminals, then at XT
noise v(board_xt, board_xtb) Itest lin 31 11.96e6 11.99e6
setplot noise1
wrdata noise_pins.dat onoise_spectrum
noise v(xt) Itest lin 31 11.96e6 11.99e6
setplot noise3
wrdata noise_xt.dat onoise_spectrum

* parameters as simulated
echo "code vpp" > parameters.dat
echo "$&code_used $&vpp_locked" >> parameters.dat
.endc
.end
