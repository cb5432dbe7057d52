comparator_offset: trip of the comparator under a slow input ramp
* ----------------------------------------------------------------------------
* comparator_offset.sp    trip difference against the offset resistor
* ----------------------------------------------------------------------------

.include benches/conditions/reference.spice
.include netlist/diaxtal_dac.spice
.include netlist/diaxtal_comparator.spice
.option num_threads=1

* replica near the follower level at the XT mean under oscillation
.param replica_dc = 1.0

* difference ramp at 0.1 mV/us, up from diff_lo to diff_hi in t_ramp and back
.param diff_lo  = 0.15
.param diff_hi  = 0.32
.param t_settle = 5u
.param t_ramp   = 1700u

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

Vdd vdd 0 {vdd}

* DAC at code 10 (01010), its output into 50 kohm
Xref iref diaxtal_reference
Xdac iref 0 vdd 0 vdd 0 idac pbias nbias vdd 0 diaxtal_dac
Rdac idac 0 50k

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

* replica held, valley moved below it by diff, each through the follower's
* output impedance and hold capacitor
Vdiff diff    0 PWL(0 {diff_lo} {t_settle} {diff_lo} {t_settle + t_ramp} {diff_hi} {t_settle + 2*t_ramp} {diff_lo})
Vrep  rep_src 0 DC {replica_dc}
Bval  val_src 0 V = {replica_dc} - v(diff)
Rrep  rep_src replica 50k
Crep  replica 0 1.6p
Rval  val_src valley 50k
Cval  valley  0 1.6p

* ----------------------------------------------------------------------------
* Comparator and its load
* ----------------------------------------------------------------------------

Xcmp valley replica above pbias nbias vdd 0 diaxtal_comparator
Cw_above above 0 10f
Xbuf above 0 0 vdd vdd buf_out sky130_fd_sc_hd__buf_1
Cbuf buf_out 0 5f

.save v(vdd) v(diff) v(above)

* ----------------------------------------------------------------------------
* Ramp
* ----------------------------------------------------------------------------

* A DC sweep cannot hold the hysteresis: near the trip ngspice falls back to
* gmin stepping and lands on either branch. A slow ramp stays on its branch.
* The rising trip reads about 4 mV late at 1 mV/us and 1.5 mV late at
* 0.1 mV/us. The circuit is quasi-static, so the step may reach 1 us.
.control
tran 1u 3405u
let half = v(vdd)[0] / 2
let trip_rise = -1
let trip_fall = -1
meas tran trip_rise find v(diff) when v(above)=$&half rise=1
meas tran trip_fall find v(diff) when v(above)=$&half fall=1
if trip_rise < 0
  echo "comparator_offset: above never rises in the ramp"
  quit 1
end
if trip_fall < 0
  echo "comparator_offset: above never falls in the ramp"
  quit 1
end
let trip_diff_mv = 1000 * trip_rise
let hysteresis_mv = 1000 * (trip_rise - trip_fall)
echo "trip_diff_mv = $&trip_diff_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
