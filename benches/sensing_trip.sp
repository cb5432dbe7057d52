sensing_trip: trip amplitude under an XT amplitude ramp
* ----------------------------------------------------------------------------
* sensing_trip.sp    rising trip, found on a fast ramp, read on a slow one
* ----------------------------------------------------------------------------

.include benches/conditions/reference.spice
.option num_threads=1

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

Vdd  vdd     0 {vdd}

* DAC at code 10 (01010), its output into 50 kohm
Xref iref diaxtal_reference
Xdac iref 0 vdd 0 vdd 0 idac pbias nbias vdd 0 diaxtal_dac
Rdac idac 0 50k

* ----------------------------------------------------------------------------
* XT drive
* ----------------------------------------------------------------------------

* 12 MHz about 0.37 V, XT peak to peak vpp_start + rate t. The source is
* raised by 1 / 0.9643, the loss of 200 ohm into the pin's 18.2 pF.
.param f_xt      = 12e6
.param vpp_start = 0.46
.param rate      = 40e3
Bsrc src 0 V = 0.37 + 0.5*(vpp_start + rate*time)/0.9643*sin(2*pi*f_xt*time)
Rsrc src xt 200
Cxt  xt  0  17.8p
Camp xt  0  0.4p

* ----------------------------------------------------------------------------
* Sensing chain and its load
* ----------------------------------------------------------------------------

Xdet xt valley replica pbias nbias vdd 0 diaxtal_detector
Xcmp valley replica above pbias nbias vdd 0 diaxtal_comparator
Cw_above above 0 10f
Xbuf above 0 0 vdd vdd buf_out sky130_fd_sc_hd__buf_1
Cbuf buf_out 0 5f

.save v(vdd) v(xt) v(above)

* ----------------------------------------------------------------------------
* Ramps
* ----------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames

* Fast ramp at 40 mV/us from 0.46 V, 2 ns steps, stopped once above is up.
stop when v(above) > 1.5
tran 2n 14u 0 2n
if vecmax(v(above)) < 1.5
  echo "sensing_trip: above never rises on the fast ramp"
  quit 1
end
let vpp_fast = 0.46 + 40e3 * time[length(time) - 1]

* Slow ramp at 10 mV/us, the rate of the sweep bench, so the lag of about
* 20 mV is the same in both. It starts 0.15 V below the fast reading, which
* reads 55 to 75 mV high at the corners and crossings, so above is still low
* at 5 us and rises 3 to 5 us later.
let vpp_slow = vpp_fast - 0.15
alterparam vpp_start = $&vpp_slow
alterparam rate = 10e3
reset
delete all
stop when v(above) > 1.5
tran 1n 25u 0 1n
if vecmax(v(above)) < 1.5
  echo "sensing_trip: above never rises on the slow ramp"
  quit 1
end

* 1 us more, twelve cycles of valley ripple, for the chatter check
let t_end = time[length(time) - 1] + 1u
delete all
stop when time > $&t_end
resume
wrdata sensing_trip.dat v(vdd) v(xt) v(above)
.endc
.end
