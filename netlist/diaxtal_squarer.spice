* ----------------------------------------------------------------------------
* diaxtal_squarer.spice    XT to output clock, replica biased
* ----------------------------------------------------------------------------

.subckt diaxtal_squarer xt out gate trip pbias nbias vdd vss

* coupling, 22.4 x 22.4, 1.0 pF
* over ten times the input node, so 93 % of XT reaches the gate
* The bottom plate is on xt, where its substrate capacitance does no harm,
* so the top plate comes first here.
XCc in xt sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* bias resistor from the replica, 2.5 Mohm
* 2.7 us with Cc: the clock runs within 8 us of power-up, and 12 MHz passes
XRb trip in vss sky130_fd_pr__res_high_po w=0.35 l=2700

* ----------------------------------------------------------------------------
* Main stage
* ----------------------------------------------------------------------------

* local bias lines
* The main stage switches rail to rail, so its load and every sink gate hang
* on RC-filtered copies of pbias and nbias to keep the kicks off the shared
* lines. 0.5 pF each, with 200 kohm (0.1 us) and 500 kohm (0.25 us).
XRfp pbias pm vss sky130_fd_pr__res_high_po w=0.35 l=215
XCfp pm    vdd    sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XRfn nbias nm vss sky130_fd_pr__res_high_po w=0.35 l=540
XCfn nm    vss    sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* gain device, trip set by its Vgs at the load current
* W/L 4 at 4 uA, near weak inversion for the most gm; L 1 for matching
* Drawn as two W 2 halves on either side of XRn, with dummies at the ends.
XMn  stage in sn vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sink, 8 nbias units at W 32 L 4
* Twice the load, so the falling edge slews at the 4 uA that is left and
* matches the rising one. It stays in triode at the trip.
XMs1 sn nm vss vss sky130_fd_pr__nfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.6 ps=32.6
XMs2 sn nm vss vss sky130_fd_pr__nfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.6 ps=32.6

* load, four pbias units, 4 uA
XMp1 stage pm vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMp2 stage pm vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMp3 stage pm vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMp4 stage pm vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6

* ----------------------------------------------------------------------------
* Replica stage
* ----------------------------------------------------------------------------

* Half the main stage at its current density, so it sits at the main
* stage's trip on 2 uA. Its output does not switch, so the input mean holds
* at the trip whatever the duty cycle.
XRn  trip gate rsn vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sink, 4 nbias units, twice the load as in the main stage
XRs  rsn nm vss vss sky130_fd_pr__nfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.6 ps=32.6
* load, two pbias units, 2 uA
XRp1 trip pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XRp2 trip pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6

* ----------------------------------------------------------------------------
* Output inverter
* ----------------------------------------------------------------------------

* The current-limited stage drives only these gates, so its slow edges see
* a few femtofarads and the route to the clock buffer hangs on a full-swing
* edge. The NMOS is four times the PMOS, which puts the inverter's threshold
* low on the stage's swing and centres the duty cycle against the slower
* rise of the stage.
XMon out stage vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMop out stage vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
