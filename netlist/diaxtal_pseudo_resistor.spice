* ----------------------------------------------------------------------------
* diaxtal_pseudo_resistor.spice    long-channel feedback element XT to XTB
* ----------------------------------------------------------------------------

.subckt diaxtal_pseudo_resistor a b vdd vss

* five NMOS in series, gates on the supply
* 0.5/100 in all: 1 to 8 Mohm over the corners, so the self-bias settles in microseconds
* L 20 is the longest binned length of nfet_01v8. At W 0.42 that bin has no
* operating point at ss and -40 C, so W is 0.5.
XM1 a  vdd n1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2 n1 vdd n2 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM3 n2 vdd n3 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM4 n3 vdd n4 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5 n4 vdd b  vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
