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

* The resistor joins the two sources, and the tail of 2 uA sits on the valley
* side only, so at balance each device carries 1 uA and the resistor carries
* exactly one reference current. The trip is at replica - valley = I R.
* Each input device has its body on its own source, in an isolated p-well
* (deep n-well), so the 0.2 V between the sources adds no body effect.
* W/L 40 at L 1: weak inversion, Vgs near 0.4 V at 125 C for the lowest valley
XMin_r vdd   replica src_r src_r sky130_fd_pr__nfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XMin_v fold  valley_f src_v src_v sky130_fd_pr__nfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
* 205 kohm, set so that XT trips at 0.70 V peak to peak at tt
XRoff  src_r src_v vss sky130_fd_pr__res_high_po w=0.35 l=220

* tail, two nbias units
XMt1 src_v nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt2 src_v nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Folded output
* ----------------------------------------------------------------------------

* two pbias units into the fold node
XMf1 fold pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMf2 fold pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
* The cascode gate is pbias itself. At L 0.25 its Vsg is 0.2 to 0.35 V below
* that of the L 2 unit, which holds the fold node that far below vdd and keeps
* the fold sources saturated with no bias branch of its own.
XMc  out1 pbias fold fold sky130_fd_pr__pfet_01v8 W=8 L=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
* one nbias unit against the cascode current
XMo  out1 nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Hysteresis
* ----------------------------------------------------------------------------

* About 0.12 uA from two narrow pbias devices in series, into the replica
* source while above is asserted. It takes that much from the replica device,
* lowering the trip by n Ut ln of the current ratio, 3 to 5 mV over the corners.
* Fed into the fold, where the trip moves by 0.27 mV/nA, a current this small
* could not be copied from pbias.
XMh1 hys1 pbias vdd  vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMh2 hys2 pbias hys1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMhs src_r above_b hys2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Output inverters
* ----------------------------------------------------------------------------

* long first stage to limit the crossover current while out1 moves slowly
XMi1n above_b out1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMi1p above_b out1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi2n above above_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMi2p above above_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------

Cw_valley_f valley_f vss 5f
Cw_src_r   src_r   vss 5f
Cw_src_v   src_v   vss 5f
Cw_fold    fold    vss 5f
Cw_out1    out1    vss 3f
Cw_above_b above_b vss 3f
.ends
