pulling: loop frequency over temperature and supply at fixed codes
* ----------------------------------------------------------------------------
* pulling.sp    frequency shift caused by the amplifier, real crystal
* ----------------------------------------------------------------------------

.option num_threads=1
.param code=31 c0=4p
.include bench/margin_fixture.spice

* Each condition is written to its own file. The Python side checks that the
* NMOS threshold moved with temperature, so a temperature change that did
* not take effect fails the bench.
.control
set wr_singlescale
set wr_vecnames
foreach step 8 16 31
  foreach supply 1.7 1.9
    foreach celsius -40 27 125
      alterparam code = $step
      alterparam vdd = $supply
      reset
      option temp = $celsius
      op
      let gm_us = 1e6 * (@m.xcore.xamp.xmn1.msky130_fd_pr__nfet_01v8[gm] + @m.xcore.xamp.xmn2.msky130_fd_pr__nfet_01v8[gm] + @m.xcore.xamp.xmn3.msky130_fd_pr__nfet_01v8[gm] + @m.xcore.xamp.xmn4.msky130_fd_pr__nfet_01v8[gm])
      let vth = @m.xcore.xamp.xmn1.msky130_fd_pr__nfet_01v8[vth]
      let vsupply = v(vdd)
      wrdata pulling_{$step}_{$supply}_{$celsius}.op gm_us vth vsupply
      ac lin 601 11.96e6 11.99e6
      let zr = real(v(board_xt) - v(board_xtb))
      let zi = imag(v(board_xt) - v(board_xtb))
      wrdata pulling_{$step}_{$supply}_{$celsius}.dat zr zi
    end
  end
end
.endc
.end
