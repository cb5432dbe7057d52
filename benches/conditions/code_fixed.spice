* ----------------------------------------------------------------------------
* code_fixed.spice    fixed DAC code through the logic's output buffers
* ----------------------------------------------------------------------------

* one sky130_fd_sc_hd__buf_1 per bit stands for the calibrator's output cells
.subckt diaxtal_code_fixed code4 code3 code2 code1 code0 vdd vss code=31
Vb4 in4 vss {vdd*(floor(code/16)%2)}
Vb3 in3 vss {vdd*(floor(code/8)%2)}
Vb2 in2 vss {vdd*(floor(code/4)%2)}
Vb1 in1 vss {vdd*(floor(code/2)%2)}
Vb0 in0 vss {vdd*(code%2)}
Xb4 in4 vss vss vdd vdd code4 sky130_fd_sc_hd__buf_1
Xb3 in3 vss vss vdd vdd code3 sky130_fd_sc_hd__buf_1
Xb2 in2 vss vss vdd vdd code2 sky130_fd_sc_hd__buf_1
Xb1 in1 vss vss vdd vdd code1 sky130_fd_sc_hd__buf_1
Xb0 in0 vss vss vdd vdd code0 sky130_fd_sc_hd__buf_1
.ends
