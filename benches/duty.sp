Squarer duty cycle from a 12 MHz sine at XT
* ----------------------------------------------------------------------------
* duty.sp    squarer duty cycle at 12 MHz
* ----------------------------------------------------------------------------

.include benches/conditions/pins.spice
.include benches/conditions/reference.spice
.option num_threads=1
* Tight truncation control puts enough points on the clk_out edges that a
* 1 ns step reads the duty cycle within 0.08 % of a 0.1 ns one (0.5 V at tt
* and ss_cold), in a fifth of the time. A drive that changes shape moves the
* 1 ns figure by up to 0.06 %, because the points fall differently on the
* edges.
.option trtol=1

* temperature witness and supply, checked in the post-processing
.include benches/conditions/witness.spice
Xwit witness_high witness_low diaxtal_witness

* ----------------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------------

.param vpp      = 0.5
.param fxt      = 12e6
* The deck starts from its operating point. A sine that starts at its mean
* moves the input mean by A / (w tau) through the coupling (2.5 Mohm and
* 1.0 pF, 3.3 us at ss_cold), which takes 8 us to decay. A cosine start has
* no such step, so only the pin network and the first edges need to settle.
.param tsettle  = 2u
.param twindow  = 3u
.param tstop    = {tsettle + twindow}
.csparam tsettle = {tsettle}
.csparam tstop   = {tstop}

* supplies, squarer on its own ammeter
Vdd    vdd    0      {vdd}
Vsq    vdd    vdd_sq 0

* bias from the DAC at code 10, idac near the amplifier's source voltage
Xref   iref   diaxtal_reference
Xdac   iref 0 vdd 0 vdd 0 idac pbias nbias vdd 0 diaxtal_dac
Ridac  idac   0      130k

* sine through its source resistance and the pin network
* The operating point is taken at the mean, and the cosine starts at its peak.
Bsrc   src    0      V = 0.45 + (time > 0 ? {vpp}/2*cos(2*pi*{fxt}*time) : 0)
Rsrc   src    board  100
Xpin   xt     board  diaxtal_pin
* amplifier gate load on XT
Camp   xt     0      0.4p

* ----------------------------------------------------------------------------
* Squarer and its load
* ----------------------------------------------------------------------------

Xsq    xt sq trip trip pbias nbias vdd_sq 0 diaxtal_squarer
Xbuf   sq 0 0 vdd_sq vdd_sq clk sky130_fd_sc_hd__clkbuf_1
Cw_sq  sq     0      10f
Xload  clk 0 0 vdd vdd clk_load sky130_fd_sc_hd__clkbuf_4
Cwire  clk    0      50f

.save v(xt) v(clk) v(xsq.in) v(trip) v(pbias) v(nbias) i(vsq) v(vdd) v(witness_high) v(witness_low)

.control
set wr_singlescale
set wr_vecnames
tran 1n $&tstop $&tsettle
let in    = v(xsq.in)
let trip  = v(trip)
let idd   = i(vsq)
wrdata duty.dat v(xt) v(clk) in trip v(pbias) v(nbias) idd
op
let witness_dv = v(witness_high) - v(witness_low)
let vsupply = v(vdd)
wrdata witness.op witness_dv vsupply
.endc

.end
