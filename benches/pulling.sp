pulling: loop frequency over temperature and supply at fixed codes
* ----------------------------------------------------------------------------
* pulling.sp    frequency shift caused by the amplifier, real crystal
* ----------------------------------------------------------------------------

.option num_threads=1
.param code=31 c0=4p
.include benches/conditions/margin_fixture.spice

* ----------------------------------------------------------------------------
* Amplifier transconductance beside the macro
* ----------------------------------------------------------------------------

* A second amplifier on a DAC of its own at the same code, self-biased
* through an inductor and with XTB shorted at 12 MHz, gives gm from the .ac
* itself, so nothing inside a leaf is probed.
Xgref  gref diaxtal_reference
Xgdac  gref code4 code3 code2 code1 code0 gidac gpbias gnbias vdd 0 diaxtal_dac
Xgamp  gxt gxtb gidac vdd 0 diaxtal_amplifier
Lgfb   gxt gxtb 1e9
Vgout  gxtb gxtb_ac 0
Cgout  gxtb_ac 0 1
Vgin   gsrc 0 dc 0 ac 0
Cgin   gsrc gxt 1

* ----------------------------------------------------------------------------
* Temperature witness
* ----------------------------------------------------------------------------

* A diode-connected NMOS of the bench at 100 nA moves by about 1 mV/K, so a
* temperature step that did not take effect fails the post-processing.
Iwit   vdd witness 100n
Xwit   witness witness 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Each condition is written to its own files.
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
      let vwitness = v(witness)
      let vsupply = v(vdd)
      wrdata pulling_{$step}_{$supply}_{$celsius}.op vwitness vsupply
      alter itest ac = 0
      alter vgin ac = 1
      ac lin 1 12e6 12e6
      let gm_us = -1e6 * real(i(vgout) / v(gxt))
      wrdata pulling_{$step}_{$supply}_{$celsius}.gm gm_us
      alter itest ac = 1
      alter vgin ac = 0
      ac lin 601 11.96e6 11.99e6
      let zr = real(v(board_xt) - v(board_xtb))
      let zi = imag(v(board_xt) - v(board_xtb))
      wrdata pulling_{$step}_{$supply}_{$celsius}.dat zr zi
    end
  end
end
.endc
.end
