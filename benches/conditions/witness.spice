* ----------------------------------------------------------------------------
* witness.spice    bench temperature witness on a supply of its own
* ----------------------------------------------------------------------------

* Two equal diode-connected NMOS at 1 uA and 10 nA. Their difference is
* n Ut ln(100), 157, 193 and 252 mV at -40, 27 and 125 C within 0.3 mV over
* the tt, ss and ff models, so a run at one temperature shows which
* temperature it ran at. W 10 L 4 keeps the mismatch of the difference near
* 1 mV, about 2 K. The supply is DC, so an operating point after a power-up
* transient still reads it.
.subckt diaxtal_witness high low
Vwit  supply 0   {vdd}
Ihigh supply high 1u
Ilow  supply low  10n
Xhigh high high 0 0 sky130_fd_pr__nfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xlow  low  low  0 0 sky130_fd_pr__nfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends
