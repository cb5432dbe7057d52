* ----------------------------------------------------------------------------
* diaxtal_core.spice    leaves joined into the oscillator macro
* ----------------------------------------------------------------------------

.subckt diaxtal_core xt xtb iref code4 code3 code2 code1 code0 above clk_out vdd vss
Xdac  iref code4 code3 code2 code1 code0 idac pbias nbias vdd vss diaxtal_dac
Xamp  xt xtb idac vdd vss diaxtal_amplifier
Xfb   xt xtb vdd vss diaxtal_pseudo_resistor
Xdet  xt valley replica pbias nbias vdd vss diaxtal_detector
Xcmp  valley replica above pbias nbias vdd vss diaxtal_comparator
Xsq   xt clk_out pbias nbias vdd vss diaxtal_squarer
.ends
