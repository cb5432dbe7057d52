* ----------------------------------------------------------------------------
* diaxtal_amplifier.spice    current-starved inverter between XT and XTB
* ----------------------------------------------------------------------------

.subckt diaxtal_amplifier xt xtb idac vdd vss

* NMOS gain device, four fingers
* W/L 40 at L 1: moderate inversion at 31 uA, near 0.48 mS at 125 C and 0.66 mS at -40 C
XMn1 xtb xt vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMn2 xtb xt vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMn3 xtb xt vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMn4 xtb xt vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* PMOS fed from the DAC, own well on its source
* L 0.15 has the lowest |Vt| of pfet_01v8. W 160 puts it in weak inversion at
* 31 uA, which leaves the DAC its compliance at 1.7 V and -40 C.
XMp1 xtb xt idac idac sky130_fd_pr__pfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMp2 xtb xt idac idac sky130_fd_pr__pfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMp3 xtb xt idac idac sky130_fd_pr__pfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMp4 xtb xt idac idac sky130_fd_pr__pfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMp5 xtb xt idac idac sky130_fd_pr__pfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMp6 xtb xt idac idac sky130_fd_pr__pfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMp7 xtb xt idac idac sky130_fd_pr__pfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMp8 xtb xt idac idac sky130_fd_pr__pfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6

.ends
