Squarer clock start from a supply ramp
* ----------------------------------------------------------------------------
* squarer_startup.sp    clock start after power-up
* ----------------------------------------------------------------------------

.include benches/conditions/pins.spice
.include benches/conditions/reference.spice
.option num_threads=1
.option trtol=1

* temperature witness and supply, checked in the post-processing
.include benches/conditions/witness.spice
Xwit witness_high witness_low diaxtal_witness

* ----------------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------------

.param fxt = 12e6

* supply and reference ramp together over 1 us
Vdd    vdd    0      PWL(0 0 1u {vdd})
Xref   iref   diaxtal_reference_ramp

* bias from the DAC at code 31, the start-up code
Xdac   iref vdd vdd vdd vdd vdd idac pbias nbias vdd 0 diaxtal_dac
Ridac  idac   0      40k

* 0.5 V peak to peak at XT from the start
Vsrc   src    0      SIN(0.45 0.25 {fxt})
Rsrc   src    board  100
Xpin   xt     board  diaxtal_pin
Camp   xt     0      0.4p

* ----------------------------------------------------------------------------
* Squarer and its load
* ----------------------------------------------------------------------------

Xsq    xt sq trip trip pbias nbias vdd 0 diaxtal_squarer
Xbuf   sq 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_1
Cw_sq  sq     0      10f
Xload  clk 0 0 vdd vdd clk_load sky130_fd_sc_hd__clkbuf_4
Cwire  clk    0      50f

.save v(clk) v(xsq.in) v(trip) v(vdd) v(witness_high) v(witness_low)

.control
set wr_singlescale
set wr_vecnames
tran 1n 25u 0 uic
let in   = v(xsq.in)
let trip = v(trip)
wrdata startup.dat v(clk) in trip v(vdd)
let vsupply_end = v(vdd)[length(time) - 1]
set supply_end = "$&vsupply_end"
op
let witness_dv = v(witness_high) - v(witness_low)
let vsupply = $supply_end
wrdata witness.op witness_dv vsupply
.endc

.end
