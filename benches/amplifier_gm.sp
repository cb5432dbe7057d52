amplifier_gm: small-signal transconductance at the trip point, code-31 current
* ----------------------------------------------------------------------------
* amplifier_gm.sp    gm at the self-biased trip point
* ----------------------------------------------------------------------------

.option num_threads=1

* 31 uA into idac with the reference's source impedance. The PMOS source
* has no bypass in the macro either, so the PMOS adds little gm here too.
Vdd   vdd  0    {vdd}
Idac  vdd  idac dc 31u
Rdac  vdd  idac 100meg
Cdac  idac 0    1p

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
