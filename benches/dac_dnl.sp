dac_dnl: DAC steps over all 32 codes at the amplifier's code-31 voltage
* ----------------------------------------------------------------------------
* dac_dnl.sp    DAC differential nonlinearity at a held output
* ----------------------------------------------------------------------------

.include benches/conditions/reference.spice
.include benches/conditions/code_fixed.spice
.option num_threads=1
.csparam vsupply = {vdd}

* supply, reference and code
Vdd vdd 0 {vdd}
Xref iref diaxtal_reference
Xcode code4 code3 code2 code1 code0 vdd 0 diaxtal_code_fixed code=31

Xdac iref code4 code3 code2 code1 code0 idac pbias nbias vdd 0 diaxtal_dac

* self-biased amplifier as the load at code 31, with XT joined to XTB at DC
* by the inductor as the pseudo-resistor joins them in the core
Rload idac idac_amp 1
Xamp  xt xtb idac_amp vdd 0 diaxtal_amplifier
Lbias xt xtb 1

* hold source through 100 ohm, 3 mV at full scale, open until the amplifier's
* operating point is known
Rhold idac hold 1e12
Vhold hold 0 0

.control
* Loop vectors go in the constant plot, before any analysis, so that
* destroy all keeps them.
let current = vector(32)
let k = 0

* Code 31 into the amplifier gives the lowest compliance of the search. The
* amplifier is then cut off and the output held at that voltage for every
* code, so each step is read apart from the amplifier.
op
let idac_v = v(idac)
let headroom_v = v(vdd) - v(idac)
echo "headroom_v = $&headroom_v"
alter @vhold[dc] = $&idac_v
alter @rhold[resistance] = 100
alter @rload[resistance] = 1e12

* The code sources are set in place and each operating point is solved
* without a reset, which rebuilds the circuit and takes most of the run.
while k < 32
  let bit4 = floor(k/16) - 2*floor(k/32)
  let bit3 = floor(k/8) - 2*floor(k/16)
  let bit2 = floor(k/4) - 2*floor(k/8)
  let bit1 = floor(k/2) - 2*floor(k/4)
  let bit0 = k - 2*floor(k/2)
  alter @v.xcode.vb4[dc] = $&bit4 * $&vsupply
  alter @v.xcode.vb3[dc] = $&bit3 * $&vsupply
  alter @v.xcode.vb2[dc] = $&bit2 * $&vsupply
  alter @v.xcode.vb1[dc] = $&bit1 * $&vsupply
  alter @v.xcode.vb0[dc] = $&bit0 * $&vsupply
  * Old plots go first, so a failed operating point cannot leave a stale current.
  destroy all
  op
  let current[k] = i(vhold)
  let k = k + 1
end

let lsb = (current[31] - current[0]) / 31
if lsb > 0
  let steps = (current[1,31] - current[0,30]) / lsb
  let dnl_max_lsb = vecmax(abs(steps - 1))
  let step_min_lsb = vecmin(steps)
  let lsb_ua = lsb * 1e6
  echo "dnl_max_lsb = $&dnl_max_lsb"
  echo "step_min_lsb = $&step_min_lsb"
  echo "lsb_ua = $&lsb_ua"
else
  echo "error: full-scale step is not positive"
end
.endc
.end
