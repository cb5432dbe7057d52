* ----------------------------------------------------------------------------
* clock.spice    buffered 1 MHz low-frequency clock
* ----------------------------------------------------------------------------

.subckt diaxtal_clock clk vdd vss
Vsrc raw vss PULSE(0 {vdd} 100n 5n 5n 495n 1u)
Xbuf raw vss vss vdd vdd clk sky130_fd_sc_hd__buf_1
.ends
