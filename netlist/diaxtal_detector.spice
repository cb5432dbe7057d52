* ----------------------------------------------------------------------------
* diaxtal_detector.spice    XT valley and mean followers
* ----------------------------------------------------------------------------

.subckt diaxtal_detector xt valley replica pbias nbias vdd vss

* ----------------------------------------------------------------------------
* Valley follower
* ----------------------------------------------------------------------------

* W/L 67 at L 0.3, own well on the source
* L 0.15 would leave only 0.1 V of Vsg at ff and 125 C, too low for the
* comparator inputs, while L 0.3 still keeps the pull-up in saturation at
* ss, 1.7 V and -40 C with the XT mean of code 31.
XMv    vss   xt    valley valley sky130_fd_pr__pfet_01v8 W=20 L=0.3 ad=5.8 as=5.8 pd=40.6 ps=40.6
* half a pbias unit, 0.6 uA in simulation: 0.38 V/us of slew on the hold capacitor
XMvsrc valley pbias vdd vdd     sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* hold, 1.57 pF
XCv    valley vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* ----------------------------------------------------------------------------
* XT mean filter
* ----------------------------------------------------------------------------

* 0.95 Mohm and 1.57 pF, 1.5 us: 3 mV of 12 MHz ripple at 0.36 V amplitude
XRf1 xt   lp1  vss sky130_fd_pr__res_high_po w=0.35 l=340
XRf2 lp1  lp2  vss sky130_fd_pr__res_high_po w=0.35 l=340
XRf3 lp2  xt_lp vss sky130_fd_pr__res_high_po w=0.35 l=340
XCf  xt_lp vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* ----------------------------------------------------------------------------
* Replica follower
* ----------------------------------------------------------------------------

* Kept identical to the valley follower, capacitor included, because both are
* interdigitated in the layout and the comparator reads their difference.
XMr    vss   xt_lp replica replica sky130_fd_pr__pfet_01v8 W=20 L=0.3 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMrsrc replica pbias vdd vdd     sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCr    replica vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------

Cw_xt      xt      vss 20f
Cw_xt_lp   xt_lp   vss 10f
Cw_valley  valley  vss 15f
Cw_replica replica vss 15f
.ends
