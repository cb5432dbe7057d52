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
* L 0.15 has the lowest |Vt| of pfet_01v8, which the headroom at 1.7 V and -40 C needs
XMp1 xtb xt idac idac sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMp2 xtb xt idac idac sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6

.ends
