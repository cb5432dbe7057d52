amplifier_gm: small-signal transconductance at the trip point, code-31 current
* ----------------------------------------------------------------------------
* amplifier_gm.sp    gm at the self-biased trip point
* ----------------------------------------------------------------------------

.include benches/conditions/reference.spice
.include benches/conditions/code_fixed.spice
.option num_threads=1

* supply, reference and code 31
Vdd   vdd  0    {vdd}
Xref  iref diaxtal_reference
Xcode code4 code3 code2 code1 code0 vdd 0 diaxtal_code_fixed code=31

* The DAC feeds the PMOS source with no bypass, as in the macro, so the
* PMOS adds little gm here too.
Xdac  iref code4 code3 code2 code1 code0 idac pbias nbias vdd 0 diaxtal_dac

* The inductor holds XT at the trip point at DC and opens the loop at
* 12 MHz. XTB is shorted to AC ground through the ammeter.
Xdut  xt xtb idac vdd 0 diaxtal_amplifier
Lfb   xt   xtb  1e9
Vout  xtb  xtb_ac 0
Cout  xtb_ac 0  1
Vin   src  0    dc 0 ac 1
Cin   src  xt   1

.control
ac lin 1 12e6 12e6
* current into XTB flows back through the ammeter, so gm is its negative
let gm_us = -1e6 * real(i(vout) / v(xt))
print gm_us
.endc
.end
