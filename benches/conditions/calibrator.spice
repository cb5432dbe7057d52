* ----------------------------------------------------------------------------
* calibrator.spice    Calibration logic co-simulated through d_cosim
* ----------------------------------------------------------------------------

* The library is built by "make cosim". signoff replaces $ROOT with the
* project root in every deck it runs, so the default path holds from any run
* folder. A plain ngspice run must pass library= with an absolute path,
* because ngspice does not expand environment variables in model parameters.
*
* Place one instance in a circuit only. Every d_cosim instance of the same
* library shares the static state of the Verilator shim.
*
* The code outputs read 0 until the first rising clock edge. Verilator sees
* no reset edge when rst_n is low from time zero, so the asynchronous reset
* takes effect only when the clock samples it.

.subckt diaxtal_calibrator_cosim_inst clk rst_n above code4 code3 code2 code1 code0 done fail vdd vss
+ wait_log2=5 library="$ROOT/build/cosim/diaxtal_calibrator_cosim.so"

* ----------------------------------------------------------------------------
* Input bridges
* ----------------------------------------------------------------------------

* Levels between the thresholds read as unknown, which the Verilator shim
* ignores, so the band acts as a small hysteresis around vdd/2.
.model calibrator_input adc_bridge
+ in_low     = {0.45*vdd}
+ in_high    = {0.55*vdd}
+ rise_delay = 100p
+ fall_delay = 100p

Ainputs [clk rst_n above] [clk_d rst_n_d above_d] calibrator_input

* ----------------------------------------------------------------------------
* Wait length
* ----------------------------------------------------------------------------

Vwait3 wait3_level vss {vdd*(floor(wait_log2/8)%2)}
Vwait2 wait2_level vss {vdd*(floor(wait_log2/4)%2)}
Vwait1 wait1_level vss {vdd*(floor(wait_log2/2)%2)}
Vwait0 wait0_level vss {vdd*(wait_log2%2)}

Await [wait3_level wait2_level wait1_level wait0_level]
+ [wait3_d wait2_d wait1_d wait0_d] calibrator_input

* ----------------------------------------------------------------------------
* Calibration logic
* ----------------------------------------------------------------------------

* Pin 0 of each vector is the most significant bit of the packed port.
.model calibrator_logic d_cosim
+ simulation = {library}
+ delay      = 500p

Alogic [wait3_d wait2_d wait1_d wait0_d above_d rst_n_d clk_d]
+ [fail_d done_d code4_d code3_d code2_d code1_d code0_d] calibrator_logic

* ----------------------------------------------------------------------------
* Output bridges
* ----------------------------------------------------------------------------

.model calibrator_output dac_bridge
+ out_low   = 0
+ out_high  = {vdd}
+ out_undef = {0.5*vdd}
+ t_rise    = 1n
+ t_fall    = 1n

Acode [code4_d code3_d code2_d code1_d code0_d]
+ [code4_raw code3_raw code2_raw code1_raw code0_raw] calibrator_output
Aflags [done_d fail_d] [done fail] calibrator_output

* ----------------------------------------------------------------------------
* Code drivers
* ----------------------------------------------------------------------------

Xbuf4 code4_raw vss vss vdd vdd code4 sky130_fd_sc_hd__buf_1
Xbuf3 code3_raw vss vss vdd vdd code3 sky130_fd_sc_hd__buf_1
Xbuf2 code2_raw vss vss vdd vdd code2 sky130_fd_sc_hd__buf_1
Xbuf1 code1_raw vss vss vdd vdd code1 sky130_fd_sc_hd__buf_1
Xbuf0 code0_raw vss vss vdd vdd code0 sky130_fd_sc_hd__buf_1

.ends
