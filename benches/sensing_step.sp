* sensing_step.sp    detector tracking of an XT step as at a code change
.include benches/conditions/reference.spice
.option num_threads=1

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

Vdd  vdd     0 {vdd}
Vdet vdd_det 0 {vdd}

* DAC at code 10 (01010), its output into 50 kohm
Xref iref diaxtal_reference
Xdac iref 0 vdd 0 vdd 0 idac pbias nbias vdd 0 diaxtal_dac
Rdac idac 0 50k

* ----------------------------------------------------------------------------
* XT drive
* ----------------------------------------------------------------------------

* At 10 us, in 0.5 us, the amplitude falls from 0.72 to 0.65 V peak to peak at
* XT and the mean from 0.37 to 0.35 V. The source values are 3.6 % larger to
* make up for the source impedance.
.param f_xt = 12e6
.param step_at = 10u
.param step_len = 0.5u
Bsrc src 0 V = (0.37 - 0.02*max(0, min((time - step_at)/step_len, 1))) + 0.5*(0.746 - 0.073*max(0, min((time - step_at)/step_len, 1)))*sin(2*pi*f_xt*time)
Rsrc src xt 200
Cxt  xt  0  17.8p
Camp xt  0  0.4p

* ----------------------------------------------------------------------------
* Detector and its load
* ----------------------------------------------------------------------------

Xdet xt valley replica pbias nbias vdd_det 0 diaxtal_detector
Xcmp valley replica above pbias nbias vdd 0 diaxtal_comparator
Cw_above above 0 10f
Xbuf above 0 0 vdd vdd buf_out sky130_fd_sc_hd__buf_1
Cbuf buf_out 0 5f

.save v(vdd) v(xt) v(valley) v(replica)

.control
set wr_singlescale
set wr_vecnames
tran 1n 24u 0 1n
wrdata sensing_step.dat v(vdd) v(xt) v(valley) v(replica)
.endc
.end
