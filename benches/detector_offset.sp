detector_offset: follower offset at equal DC inputs
* ----------------------------------------------------------------------------
* detector_offset.sp    valley against replica output with XT at DC
* ----------------------------------------------------------------------------

.include benches/conditions/reference.spice
.option num_threads=1

* XT mean under oscillation at code 31, from the startup bench: 0.44 V at
* ff_hot, 0.46 V at tt and 0.50 V at ss_cold. The offset moves by under
* 0.01 mV between 0.44 and 0.50 V, so one level serves every corner.
.param xt_dc = 0.47

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

Vdd vdd 0 {vdd}

* reference diode and nbias copy as in the DAC
Xref pbias diaxtal_reference
XMref  pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMnsrc nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMndio nbias nbias 0 0     sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* XT drive
* ----------------------------------------------------------------------------

* held at the mean through 200 ohm, with the board capacitor of the pin
Vxt  src 0 {xt_dc}
Rsrc src xt 200
Cxt  xt  0  17.8p

* ----------------------------------------------------------------------------
* Detector
* ----------------------------------------------------------------------------

* The comparator is left out. Its inputs reach only gates and a filter
* capacitor, which draw no current at DC, so the outputs are the same.
Xdet xt valley replica pbias nbias vdd 0 diaxtal_detector

.control
op
let offset_mv = 1000 * (v(valley) - v(replica))
echo "offset_mv = $&offset_mv"
.endc
.end
