* ----------------------------------------------------------------------------
* diaxtal_dac.spice    5-bit PMOS current DAC and bias outputs
* ----------------------------------------------------------------------------

.subckt diaxtal_dac iref code4 code3 code2 code1 code0 idac pbias nbias vdd vss

* reference diode and bias filter
* 8/2 unit, W/L 4: near weak inversion at 1 uA, so Vdsat stays near 0.12 V
XMref iref iref vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
* keeps code switching kicks off the shared gate line, 46 kohm, 0.2 us with the unit gates
XRfilt iref pbias vss sky130_fd_pr__res_high_po w=0.35 l=50

* nbias copy
XMnsrc nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
* W/L 1 at 1 uA, gate near 0.6 V
XMndio nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The units, the reference diode and the nbias copy share one common-centroid
* array inside a ring of shorted dummies, which LVS drops and this netlist omits.

* segment 4, 16 units
XU4a  s4 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XU4b  s4 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XU4c  s4 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XU4d  s4 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XU4e  s4 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XU4f  s4 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XU4g  s4 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XU4h  s4 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XU4i  s4 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XU4j  s4 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XU4k  s4 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XU4l  s4 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XU4m  s4 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XU4n  s4 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XU4o  s4 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XU4p  s4 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6

* segment 3, 8 units
XU3a  s3 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XU3b  s3 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XU3c  s3 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XU3d  s3 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XU3e  s3 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XU3f  s3 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XU3g  s3 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XU3h  s3 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6

* segment 2, 4 units
XU2a  s2 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XU2b  s2 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XU2c  s2 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XU2d  s2 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6

* segment 1, 2 units
XU1a  s1 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XU1b  s1 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6

* segment 0, 1 unit
XU0a  s0 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6

* code inverters, minimum width
* L 0.5 leaves room for the gate and drain contacts side by side in the layout.
XIn4 cn4 code4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIp4 cn4 code4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIn3 cn3 code3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIp3 cn3 code3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIn2 cn2 code2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIp2 cn2 code2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIn1 cn1 code1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIp1 cn1 code1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIn0 cn0 code0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIp0 cn0 code0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* series switches, sized for under 15 mV at full segment current
* L 0.5 keeps the leakage of off switches at ff and 125 C well under one LSB.
* An off segment is left to float up to vdd rather than steered to ground,
* so the supply current follows the code.
XS4 idac cn4   s4 vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=33.2 ps=33.2
XS3 idac cn3   s3 vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
XS2 idac cn2   s2 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1 idac cn1   s1 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS0 idac cn0   s0 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
