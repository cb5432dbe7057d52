dac: DAC current and headroom into the amplifier at DC
* ----------------------------------------------------------------------------
* dac.sp    DAC current and compliance with the amplifier as load
* ----------------------------------------------------------------------------

.include benches/conditions/reference.spice
.include benches/conditions/code_fixed.spice
.option num_threads=1
.param code=31

* supply, reference and code
Vdd vdd 0 {vdd}
Xref iref diaxtal_reference
Xcode code4 code3 code2 code1 code0 vdd 0 diaxtal_code_fixed code={code}

* DAC into the self-biased amplifier through a current probe
Xdac  iref code4 code3 code2 code1 code0 idac_dac pbias nbias vdd 0 diaxtal_dac
Vprobe idac_dac idac 0
Xamp  xt xt idac vdd 0 diaxtal_amplifier

.control
set wr_singlescale
set wr_vecnames
foreach step 1 31
  alterparam code = $step
  reset
  op
  let idac_ua = 1e6 * i(vprobe)
  let headroom = v(vdd) - v(idac)
  let xt_v = v(xt)
  wrdata dac_{$step}.op idac_ua headroom xt_v
end
.endc
.end
