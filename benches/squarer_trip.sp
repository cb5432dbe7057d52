Squarer self-bias trip error from a slow sine at XT
* ----------------------------------------------------------------------------
* squarer_trip.sp    main stage trip against the replica level
* ----------------------------------------------------------------------------

.include benches/conditions/pins.spice
.include benches/conditions/reference.spice
.option num_threads=1

* ----------------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------------

.param vpp   = 0.5
* With a slow ramp at its input the main stage's output lags by its own
* output pole, so each edge moves by the input slope times that lag: 9 mV at
* 50 kHz and 1 mV at 10 kHz. At 5 kHz the coupling network has cut the slope
* far enough that it is 0.2 to 0.3 mV (edge_offset_mv), and the mean of the
* two edges cancels most of that.

* The coupling network passes the slope of XT, so the input swings 19 to
* 27 mV about the trip level and the stage switches where that swing meets
* the trip error. For an error up to 0.85 of the swing, 16 mV at ff_hot and
* beyond the limit, both edges fall between 0.05 and 0.95 of the first
* period, after the start-up of the coupling network, so only that window
* is run. A larger error leaves a measure without its edge and voids the run.
.param fslow = 5e3
.param tread = {0.05 / fslow}
.param tstop = {0.95 / fslow}

Vdd    vdd    0      {vdd}

* bias as the DAC makes it: reference diode and nbias copy
Xref   pbias  diaxtal_reference
XMref  pbias  pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMnsrc nbias  pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMndio nbias  nbias 0   0   sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* slow sine through its source resistance and the pin network
Vsrc   src    0      SIN(0.45 {vpp/2} {fslow})
Rsrc   src    board  100
Xpin   xt     board  diaxtal_pin
Camp   xt     0      0.4p

* ----------------------------------------------------------------------------
* Squarer, replica loop closed as in the core
* ----------------------------------------------------------------------------

Xsq    xt sq trip trip pbias nbias vdd 0 diaxtal_squarer
Xbuf   sq 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_1
Xload  clk 0 0 vdd vdd clk_load sky130_fd_sc_hd__clkbuf_4
Cwire  clk    0      50f

.save v(sq) v(xsq.in) v(trip)
* The input moves slowly and the stage switches only twice, so the step
* ceiling is 0.5 us and the truncation control places the points at the
* edges. Both figures stay within 0.01 mV of a 10 ns ceiling at every corner.
.tran 10n {tstop} 0 0.5u

* ----------------------------------------------------------------------------
* Measures, first period
* ----------------------------------------------------------------------------

* the stage output falls as the input rises through the trip, and rises as
* it falls
.meas tran in_up     find v(xsq.in) when v(xsq.stage)={vdd/2} td={tread} fall=1
.meas tran trip_up   find v(trip)   when v(xsq.stage)={vdd/2} td={tread} fall=1
.meas tran in_down   find v(xsq.in) when v(xsq.stage)={vdd/2} td={tread} rise=1
.meas tran trip_down find v(trip)   when v(xsq.stage)={vdd/2} td={tread} rise=1

.meas tran trip_error_mv  param='500 * ((in_up - trip_up) + (in_down - trip_down))'
.meas tran edge_offset_mv param='500 * ((in_up - trip_up) - (in_down - trip_down))'

.end
