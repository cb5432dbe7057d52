* ----------------------------------------------------------------------------
* diaxtal_core.spice    leaves joined into the oscillator macro
* ----------------------------------------------------------------------------

.subckt diaxtal_core xt xtb iref code4 code3 code2 code1 code0 above clk_out vdd vss
Xdac  iref code4 code3 code2 code1 code0 idac pbias nbias vdd vss diaxtal_dac
Xamp  xt xtb idac vdd vss diaxtal_amplifier
Xfb   xt xtb vdd vss diaxtal_pseudo_resistor
Xdet  xt valley replica pbias nbias vdd vss diaxtal_detector
Xcmp  valley replica above pbias nbias vdd vss diaxtal_comparator

* The replica loop of the squarer is closed here, so a stability testbench
* can open it between gate and trip.
Xsq   xt sq trip trip pbias nbias vdd vss diaxtal_squarer

* The clock buffer is a kit cell and sits with the standard cells, not in
* the drawn squarer. Smallest clock buffer, near 1.3 uA into a clkbuf_4
* input and 50 fF.
Xbuf  sq vss vss vdd vdd clk_out sky130_fd_sc_hd__clkbuf_1

* ----------------------------------------------------------------------------
* Wire estimates between the leaves
* ----------------------------------------------------------------------------

* About 0.1 fF/um for a 1 um met2 route over the substrate, with the lengths
* of a floorplan that keeps the amplifier, pseudo-resistor, detector input and
* squarer coupling beside the pins and the DAC beside the amplifier. The bias
* lines reach every block. These go when the core is drawn and extracted.
Cw_xt      xt      vss 20f
Cw_xtb     xtb     vss 15f
Cw_idac    idac    vss 10f
Cw_pbias   pbias   vss 25f
Cw_nbias   nbias   vss 25f
Cw_valley  valley  vss 5f
Cw_replica replica vss 5f
Cw_above   above   vss 10f

* route from the squarer to the buffer, about 70 um of met1 and met2
Cw_sq      sq      vss 10f
.ends
