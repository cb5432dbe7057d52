* ----------------------------------------------------------------------------
* diaxtal_detector.spice    XT valley and mean followers
* ----------------------------------------------------------------------------

.subckt diaxtal_detector xt valley replica pbias nbias vdd vss

* ----------------------------------------------------------------------------
* Valley follower
* ----------------------------------------------------------------------------

* W/L 89 at L 0.45 in two halves, each in its own well on the source
* L 0.15 would leave only 0.1 V of Vsg at ff and 125 C, too low for the
* comparator inputs. The first cut at W 20 and L 0.3 gave 4.1 mV of offset
* sigma against the replica, so the area was tripled at nearly the same Vsg
* (0.80 V at tt, 0.97 V at ss_cold), which keeps the pull-up in saturation at
* ss, 1.7 V and -40 C with the XT mean of code 31.
XMva   vss   xt    valley valley sky130_fd_pr__pfet_01v8 W=20 L=0.45 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMvb   vss   xt    valley valley sky130_fd_pr__pfet_01v8 W=20 L=0.45 ad=2.9 as=5.8 pd=20.58 ps=41.16
* half a pbias unit, 0.59 uA in simulation: 0.37 V/us of slew on the hold
* capacitor. W 11 at L 4 carries the current of W 4 at L 2 with 5.5 times
* the area, which cuts its share of the offset.
XMvsrc valley pbias vdd vdd     sky130_fd_pr__pfet_01v8 W=11 L=4 ad=3.19 as=3.19 pd=22.58 ps=22.58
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

* Kept identical to the valley follower, capacitor included, because the
* comparator reads their difference. The halves are drawn A B B A between
* dummies tied to vdd, which LVS drops as shorted.
XMra   vss   xt_lp replica replica sky130_fd_pr__pfet_01v8 W=20 L=0.45 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMrb   vss   xt_lp replica replica sky130_fd_pr__pfet_01v8 W=20 L=0.45 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMrsrc replica pbias vdd vdd     sky130_fd_pr__pfet_01v8 W=11 L=4 ad=3.19 as=3.19 pd=22.58 ps=22.58
XCr    replica vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28

.ends
