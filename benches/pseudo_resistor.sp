pseudo_resistor: small-signal resistance at rest and at the XTB extremes
* ----------------------------------------------------------------------------
* pseudo_resistor.sp    feedback resistance at rest and at full swing
* ----------------------------------------------------------------------------

.option num_threads=1

* XT side held at 0.45 V, the lowest XT mean at code 31 over the corners,
* where the resistance is lowest. The XTB side is stepped to its two extremes
* at code 31 (near 0 V and vdd - 0.25 V) and to rest.
.param vxt  = 0.45

Vdd  vdd 0 {vdd}
Va   a   0 dc {vxt} ac 1
Vb   b   0 dc 0.45
Xdut a b vdd 0 diaxtal_pseudo_resistor

.control
* The XTB source is set in place, without the reset that alterparam needs.
foreach level 0.45 0.0 1.55
  alter @vb[dc] = $level
  ac lin 1 100 100
  let r_mohm = 1e-6 / real(-i(va))
  print r_mohm
end
.endc
.end
