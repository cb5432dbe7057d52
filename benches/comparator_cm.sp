* comparator_cm.sp    comparator trip, hysteresis and common-mode range
.include benches/conditions/reference.spice
.option num_threads=1

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

Vdd  vdd 0 {vdd}

* DAC at code 10 (01010), its output into 50 kohm
Xref iref diaxtal_reference
Xdac iref 0 vdd 0 vdd 0 idac pbias nbias vdd 0 diaxtal_dac
Rdac idac 0 50k

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

* common mode cm0 + cm_rate t, difference d0 + d_rate t up to the turn and back
Vcm0   cm0     0 DC 1.0
Vcmr   cm_rate 0 DC 0
Vd0    d0      0 DC 0.1
Vdr    d_rate  0 DC 3e3
Vturn  turn    0 DC 100u
Bcm   cm   0 V = v(cm0) + v(cm_rate)*time
Bdiff diff 0 V = v(d0) + v(d_rate)*min(time, 2*v(turn) - time)
Brep  rep_src 0 V = v(cm) + 0.5*v(diff)
Bval  val_src 0 V = v(cm) - 0.5*v(diff)

* follower output impedance and hold capacitor
Rrep rep_src replica 50k
Crep replica 0 1.6p
Rval val_src valley 50k
Cval valley 0 1.6p

* ----------------------------------------------------------------------------
* Comparator and its load
* ----------------------------------------------------------------------------

Xcmp valley replica above pbias nbias vdd 0 diaxtal_comparator
Cw_above above 0 10f
Xbuf above 0 0 vdd vdd buf_out sky130_fd_sc_hd__buf_1
Cbuf buf_out 0 5f

.save v(vdd) v(valley) v(replica) v(above) v(diff)

.control
set wr_singlescale
set wr_vecnames

* trip at 1.0 V common mode, difference 0.1 to 0.4 V and back at 3 mV/us
tran 10n 200u
let half = v(vdd)[0]/2
let t_rise = -1
let t_fall = -1
meas tran t_rise when v(above)=$&half rise=1
meas tran t_fall when v(above)=$&half fall=1
if t_rise < 0
  echo "comparator_cm: above never rises in the difference ramp"
  quit 1
end
if t_fall < t_rise
  echo "comparator_cm: above never falls after it rose"
  quit 1
end
wrdata comparator_fast.dat v(vdd) v(valley) v(replica) v(above)
let trip_rise = 0.1 + 3e3*t_rise
let trip_fall = 0.1 + 3e3*(200u - t_fall)
echo "trip_diff_v = $&trip_rise"
echo "trip_fall_diff_v = $&trip_fall"
let hysteresis_mv = 1000*(trip_rise - trip_fall)
echo "hysteresis_mv = $&hysteresis_mv"
* Each analysis opens a new plot, so the levels are carried as variables.
let diff_high = trip_rise + 0.03
let diff_low = trip_fall - 0.03
let diff_slow = trip_fall - 0.02
set diff_high = "$&diff_high"
set diff_low = "$&diff_low"
set diff_slow = "$&diff_slow"

* The delay of the comparator adds to its hysteresis as the square root of
* the ramp rate, so a second ramp at 0.5 mV/us separates the static part.
alter vd0 dc = $diff_slow
alter vdr dc = 0.5e3
tran 10n 200u
wrdata comparator_slow.dat v(vdd) v(valley) v(replica) v(above)

* common mode 0.45 to 1.6 V in 60 us, 30 mV either side of the trip
alter vcm0 dc = 0.45
alter vcmr dc = 19.1667e3
alter vdr dc = 0
alter vd0 dc = $diff_high
tran 10n 60u
wrdata comparator_cm_high.dat v(vdd) v(valley) v(replica) v(above)
alter vd0 dc = $diff_low
tran 10n 60u
wrdata comparator_cm_low.dat v(vdd) v(valley) v(replica) v(above)
.endc
.end
