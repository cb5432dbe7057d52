* sensing_trip.sp    trip amplitude under a one-way XT amplitude ramp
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

* 12 MHz about 0.37 V, amplitude ramped up from 5 us to 35 us at the slope
* of the sweep bench, 0.55 to 0.85 V peak to peak at XT after the source
* impedance. The falling trip is left to the sweep bench.
.param f_xt = 12e6
.param vpp_lo = 0.570
.param vpp_hi = 0.881
Bsrc src 0 V = 0.37 + 0.5*(vpp_lo + (vpp_hi - vpp_lo)*max(0, min((time - 5u)/30u, 1)))*sin(2*pi*f_xt*time)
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

.control
set wr_singlescale
set wr_vecnames
tran 1n 35u 0 1n
wrdata sensing_trip.dat v(vdd) v(xt) v(above)
.endc
.end
