* ----------------------------------------------------------------------------
* diaxtal_comparator.spice    amplitude comparator with a resistor offset
* ----------------------------------------------------------------------------

.subckt diaxtal_comparator valley replica above pbias nbias vdd vss

* ----------------------------------------------------------------------------
* Valley ripple filter
* ----------------------------------------------------------------------------

* 0.5 Mohm and 1 pF, 0.5 us
* The held valley carries a 21 mV sawtooth at 12 MHz, which made the output
* toggle within a cycle near the falling trip. The replica needs no filter.
XRin valley valley_f vss sky130_fd_pr__res_high_po w=0.35 l=540
XCin valley_f vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ----------------------------------------------------------------------------
* Input pair with the offset resistor
* ----------------------------------------------------------------------------

* The resistor joins the two sources and the 2 uA tail sits on the valley
* side only, so the replica device carries exactly the resistor current. That
* current is compared in the fold with one pbias copy, and the trip is at
* replica - valley = I R. The tail current only sets the valley device's
* Vgs, so its mismatch enters as n Ut ln of the current error.
* Each input device has its body on its own source, in an isolated p-well
* (deep n-well), so the 0.2 V between the sources adds no body effect.
* W/L 40 at L 1: weak inversion, Vgs near 0.4 V at 125 C for the lowest valley
XMin_r fold  replica  src_r src_r sky130_fd_pr__nfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XMin_v vdd   valley_f src_v src_v sky130_fd_pr__nfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
* 205 kohm, set so that XT trips at 0.70 V peak to peak at tt
XRoff  src_r src_v vss sky130_fd_pr__res_high_po w=0.35 l=220

* tail, two nbias units
XMt1 src_v nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt2 src_v nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Folded output
* ----------------------------------------------------------------------------

* one pbias copy against the replica device, the resistor current
* Four strings of four reference units in series: the same device as the
* reference diode, so the copy tracks it over the corners, at 16 times its
* area against mismatch. A single W 32 L 8 device moved the trip against
* tt by +14 % at ss_cold and -12 % at ff_hot, because its threshold does not
* follow that of the L 2 diode.
XMfa1 fa1  pbias vdd  vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMfa2 fa2  pbias fa1  vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMfa3 fa3  pbias fa2  vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMfa4 fold pbias fa3  vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMfb1 fb1  pbias vdd  vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMfb2 fb2  pbias fb1  vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMfb3 fb3  pbias fb2  vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMfb4 fold pbias fb3  vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMfc1 fc1  pbias vdd  vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMfc2 fc2  pbias fc1  vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMfc3 fc3  pbias fc2  vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMfc4 fold pbias fc3  vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMfd1 fd1  pbias vdd  vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMfd2 fd2  pbias fd1  vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMfd3 fd3  pbias fd2  vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMfd4 fold pbias fd3  vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
* The cascode gate is pbias itself. At L 0.25 its Vsg is well below that of
* the L 2 units, which holds the fold node near vdd and keeps the copy
* saturated with no bias branch of its own.
XMc  out1 pbias fold fold sky130_fd_pr__pfet_01v8 W=8 L=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
* W/L 1/16 of an nbias unit, about 60 nA: pulls out1 low once the replica
* device takes the whole copy. Being small, it moves the trip by about 5 %
* of I R and adds little mismatch.
XMo  out1 nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Hysteresis
* ----------------------------------------------------------------------------

* About 0.1 uA taken from the valley source while above is asserted. It adds
* to the valley device's current and lowers the trip by n Ut ln of the current
* ratio, a few millivolts.
* narrow nbias device for the small current, minimum switch below it
XMh  hys  nbias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMhs src_v above hys vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Output inverters
* ----------------------------------------------------------------------------

* out1 falls at the trip, so three stages give above its sense
* long first stage to limit the crossover current while out1 moves slowly
XMi1n trip  out1   vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMi1p trip  out1   vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi2n above_b trip vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMi2p above_b trip vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi3n above above_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMi3p above above_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Weak keeper from above_b onto trip, a latch with the second stage. out1
* moves under 1 mV/ns at the trip, and without it a few millivolts of kick
* on out1 made above bounce for 1 to 2 ns. At L 4 the first stage overcomes
* it once out1 is clear of its threshold.
XMkn trip above_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkp trip above_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=4 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends
