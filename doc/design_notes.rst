.. ----------------------------------------------------------------------------
.. design_notes.rst    design failures met and their fixes
.. ----------------------------------------------------------------------------

==========================
diaxtal design notes
==========================

Each note gives a failure that was met while the leaves were designed, its
cause and the fix that was taken. Figures are from the schematic, by
``signoff sim`` at the corner named.

1. PMOS threshold and amplifier headroom
========================================

The budget assumed a PMOS source-gate voltage near 0.75 V at ss_cold. A
diode-connected pfet_01v8 of W/L 80 at 31 uA measured 1.06 V (tt), 1.19 V
(ss_cold) and 0.87 V (ff_hot) at L 0.5, and 0.79, 0.99 and 0.52 V at L 0.15.
With the NMOS trip point near 0.69 V, the inverter and the DAC cannot carry
31 uA at ss_cold and 1.7 V.

The amplifier PMOS was moved to L 0.15, the lowest threshold of the device,
in its own well on the DAC node. At ss_cold the DAC still runs out of
compliance at code 31 (bench ``dac``: 26.1 uA at code 31, 76 mV between the
DAC node and the supply). The margin at code 31 is not limited by this,
because gm per unit current is highest in the cold. The shortfall is kept
as an open case in the design review table (R8).

2. Pseudo-resistor with no operating point
==========================================

nfet_01v8 at W 0.42 and L 20, the longest binned length, gave no operating
point at ss and -40 C (gmin and source stepping both failed), while W 0.5 at
the same length converged at once. The pseudo-resistor uses five devices of
W 0.5 and L 20 in series.

3. Steered DAC current
======================

The first DAC steered each off segment to ground, so the supply current was
32 uA at every code (bench ``osc``, code 10, tt). Off segments now float up
to the supply behind a series switch, and the current follows the code
(11 uA at code 10).

4. Switch leakage at ff and 125 C
=================================

With L 0.15 switches, the off segments leaked through their switches and
code 1 gave 1.63 uA at ff_hot. Switches at L 0.5 give 1.01 uA.

5. Reference into an unpowered mirror
=====================================

A fixed 1 uA sunk from ``iref`` before the supply is up drives ``iref`` to
-100 V through its 100 Mohm source resistance, and the transient operating
point failed at ss_cold. Power-up benches use ``diaxtal_reference_ramp``,
whose current ramps with the supply, and start from zero (``uic``).

6. Parameters in ngspice control blocks
=======================================

Braces are not evaluated in ``.control`` lines, so ``stop when v(done) >
{vdd/2}`` compared against a node named ``vdd/2``. The calibration script
writes the number into the deck.

7. nbias left open
==================

The first DAC netlist drained its nbias copy into a node of its own, not into
the NMOS diode, so nbias sat at 0 V and every nbias sink in the macro carried
no current. The squarer was dead and the comparator had no tail. The copy now
drains into nbias, and the diode carries 1 uA.

8. Comparator level shift
=========================

The planned comparator put a follower of its own ahead of the offset resistor
and then an NMOS pair, which stacks two gate-source voltages below inputs that
sit near 0.9 to 1.3 V, and does not fit at 1.7 V. The offset resistor now
joins the sources of the input pair, and the 2 uA tail hangs on the valley
side, so the resistor carries 1 uA at balance and the trip is at
replica - valley = I R. The input devices have their bodies on their own
sources in an isolated p-well, because the 0.2 V between the sources would
otherwise add about 0.3 I R of body effect.

9. Valley follower conduction error
===================================

The valley follower read short by about 0.12 V against the 72 mV of the
budget at tt. The offset resistor was set to 205 kohm rather than 280 kohm,
which puts the trip at 0.703 V peak to peak at tt.

10. Comparator glitch on the valley ripple
==========================================

The held valley carries a 21 mV sawtooth at 12 MHz. Near the falling trip at
ff_hot it made ``above`` glitch twice (about 18 and 60 ns). A 0.5 Mohm and
1 pF filter on the valley input inside the comparator removed the glitches.

11. Hysteresis current
======================

Hysteresis fed into the fold node gave 17 mV, because the narrow pbias
devices carried 61 nA rather than the 26 nA expected. The hysteresis current
(about 0.12 uA) now goes into the replica-side source, where it moves the
trip by n Ut ln of the current ratio, 2 to 5 mV.

12. Squarer load and bias ripple
================================

A cascoded load spread the duty cycle over 47.9 to 53 % across the corners,
and a full-size replica put the squarer at 7.3 uA, so both were dropped. The
rail-to-rail output put 6 to 7 mV of ripple on pbias and 16 to 30 mV on
nbias. Local RC filters (200 kohm and 0.5 pF on pbias, 500 kohm and 0.5 pF on
nbias) bring that to under 1 mV and 2.5 mV.

13. Duty bench settling
=======================

A duty bench that measures 3 us after its operating point reads before the
coupled input has settled. The bench first waited 10 us, three time
constants of the 2.5 Mohm and 1 pF input, and prints the drift of the input
mean over its window (row ``duty_settled``). The wait is now 8 us (note 37). The sign-off tool took the drift of
0.02 mV as a figure lacking its prefix, so the bench lists it in
``as_printed``.

14. Verilator co-simulation in ngspice
======================================

ngspice's ``vlnggen`` names its products after the first source that ends in
``.v``, so with SystemVerilog sources it writes ``.so`` in the working folder,
and it exits with 0 when Verilator fails. ``mk/logic.mk`` renames the library
and checks that it exists. A reading of ngspice's Verilator shim (not changed
here) found three faults that the design avoids rather than mends: the
Verilator context is freed when the set-up function returns, the previous
output is held in one static variable, so two d_cosim instances of one
library would interfere, and an inout input bit is never set to 1. The
benches place one calibrator instance and use inputs and outputs only. A
library that fails to load is only a message in ngspice, so the calibration
script checks that the library exists before it runs.

15. DAC compliance at code 31
=============================

At ss_cold the DAC gave 26.5 LSB at code 31 into the amplifier, with 77 mV
left between the DAC node and the supply, because the amplifier PMOS of
W 24 at L 0.15 needed about 0.95 V of source-gate voltage at 31 uA. The
PMOS was widened in two steps, which moves it towards weak inversion and
lowers that voltage by n Ut ln of the width ratio. Bench ``dac`` on the
schematic at ss_cold gave the figures in the table below.

.. list-table::
   :header-rows: 1

   * - PMOS width
     - Code 31
     - Headroom
   * - 24 um (first cut)
     - 26.5 LSB
     - 77 mV
   * - 96 um
     - 29.8 LSB
     - 129 mV
   * - 160 um (kept)
     - 30.2 LSB
     - 153 mV

The wider PMOS left the margin at code 31 and the frequency shift as they
were (bench ``margin`` 10.06 worst, bench ``pulling`` 3.17 ppm at ss_cold,
both schematic). Its eight single-finger devices are drawn with an n-tap
above and below the row, because a p-diffusion of 20 um would otherwise lie
more than 15 um from a tap (rule LU.3).

16. XTB below ground at code 31
===============================

The plan asks for XTB above 0.05 V at code 31, and the first cut dipped to
-0.057 V (ss_cold) and -0.044 V (ff_hot), bench ``startup`` on the
schematic. Two more changes were tried. With the PMOS at W 160 (note 15) the
lowest XTB was -0.056 V at ss_cold. With the NMOS halved to W/L 20, which
raised the DC level of XT at ff_hot from 0.572 to 0.623 V, it was -0.042 V at
ff_hot, while the margin at code 31 fell from 10.1 to 8.5 and the settled
amplitude rose from 1.17 to 1.30 V peak to peak. The NMOS change was not
kept.

The cause is the drive at code 31. About twice the 31 uA of DC current is
available as fundamental current, while the crystal at 0.41 V peak needs
only 45 uS times 0.41 V, near 18 uA. The swing therefore grows until XTB
bottoms and the NMOS enters triode at the XT peak, which clamps XTB a few
tens of millivolts below ground at every corner. A margin of 5 at ss,
1.7 V and 125 C needs 226 uS, and with at most 1/(n Ut), near 22 per volt,
of gm per unit current that takes at least 10.1 uA at code 31. A swing that
does not clip at ff_hot, where the XT mean is 0.46 V, allows at most about
9.2 uA of DC current in deep class C. The two bounds leave no current that
meets both, so the row is out of reach with this architecture (the NMOS-side
starving of the plan changes that analysis and was not tried). Extra
capacitance on XTB does not help, because XTB still bottoms. The row stays
pending with its best figure of -0.042 V. At that level the drain junction
does not conduct.

17. Guard rings and gate contacts of long devices
=================================================

With the generator's guard ring, the L 20 pseudo-resistor devices had source,
drain and gate on li1 alone inside an li1 ring, so no terminal could leave
the ring without met1, and Magic refused an mcon drawn over part of a
generated li1 strip (a contact may not partially overlap a subcell). The
devices are drawn without guard rings, which gives met1 on every terminal,
and one substrate tap strip of the block's own serves the row.

18. Vias in Magic
=================

A via1 drawn at the cut size of 0.15 um failed Magic's rule via.1a plus
2 via.4a, because Magic draws a via as its metal overlap and cuts it itself.
Vias are drawn at 0.26 by 0.32 um, with met1 and met2 extended by 0.03 um
in one direction for via.5a and met2.5.

19. Alternating gate contacts
=============================

A pfet_01v8 of L 0.15 with several fingers gets its gate contacts on
alternate sides, whatever ``botc`` says, so the fingers' gates are not joined
on one side. The amplifier PMOS is drawn as single-finger devices with their
contacts on top.

20. Progress lines held in a pipe
=================================

The calibrator's progress lines reached the console of ``make calibrate``
only at the end of the 20-minute transient, because ngspice's standard
output is block-buffered into a pipe. ngspice runs under ``stdbuf -oL``.

21. Temperature witness
=======================

With the amplifier's own threshold no longer probed, bench ``pulling`` shows
that a temperature step took effect by a diode-connected NMOS of the bench.
At 1 uA it moved by only 0.10 V from -40 to 125 C, so a required move of
0.1 V failed by a hair. At 100 nA it moves by 0.14 V, and 0.05 V is
required.

22. Follower offset at the planned sizes
========================================

With W 20 L 0.3 followers and W 4 L 2 pull-ups, 300 mismatch samples of
bench ``detector_offset`` at tt gave a sigma of 4.1 mV on the schematic and
4.25 mV extracted, so three sigma (12.7 mV) exceeded the 10.5 mV that the
threshold budget leaves the followers, and the fixed 20 samples on the
layout reached 11.9 mV. The followers and their pull-ups both contribute.
The followers are now W 40 L 0.45, drawn as two halves of W 20 in wells of
their own, and the pull-ups W 11 L 4, which still carry 0.59 uA (0.37 V/us
on the hold capacitor). Sigma fell to 2.19 mV over 300 samples. Both
follower outputs rose by 27 to 60 mV, and the pull-up headroom at ss_cold
fell from 0.25 to 0.23 V. The trip amplitude stayed at 0.687 to 0.703 V over
the corners (bench ``sensing``, schematic).

23. Length of a snaked resistor
===============================

The resistor generator counts the turns of a snake in its length, while the
extraction counts only the straight fingers. Snakes drawn with ``l 9.03``
extracted at 307 um each, and LVS failed on the series chain of the mean
filter (921 against 1,020 um). Fingers of 10 um extract at 340.1 um, as in
the schematic.

24. Taps of the DAC array
=========================

The first drawn DAC had n-tap strips only above and below its unit array,
and Magic's full rules found 90 places where p-diffusion lay more than
15 um from an n-tap (LU.3). Tap strips on both sides now close a ring
around the array.

25. Code inverters at L 0.5
===========================

At L 0.15 the code inverters' gate and drain contacts could not be wired
side by side on met1. The inverters are drawn at L 0.5 with the same widths,
which only slows the code edges, against a wait of 32 us.

26. Mismatch samples at one corner
==================================

A row with ``samples = 20`` and no ``corners`` key ran its samples at tt
alone. Every mismatch row now names the three corners.

27. Abutting guard rings in the squarer
=======================================

Generated devices placed with their guard rings touching were refused by
Magic, because the ring contacts of two subcells overlapped. The rings now
stand 0.3 um apart and are joined by li1 and the rails.

28. Top plate of the coupling capacitor
=======================================

The met3 via of net ``in`` came 1.13 um from the coupling capacitor's top
plate, against the 1.34 um of rule capm.11. The capacitor was moved by
0.5 um. The schematic now names the top plate first (``XCc in xt``), as the
extraction does, so the bottom plate and its substrate capacitance sit on XT
and the ``Cw_plate`` estimate is gone.

29. Short snakes in the squarer filters
=======================================

A snaked resistor extracts about 3 um shorter than its fingers add up to,
so the 215 um filter resistor came out at 212.0 um, outside the 1 %
tolerance of LVS. The fingers are drawn longer (l 36.33 and 45.23), which
extracts at 214.5 and 540.0 um.

30. Trip bench speed
====================

At 50 kHz the main stage's output lagged the input, which put 9 mV on each
edge of bench ``squarer_trip``. At 5 kHz the delay adds 0.2 to 0.3 mV
(figure ``edge_offset_mv``).

31. Calibration transient on the drawn core
===========================================

The first clean-clone run with every block drawn reached only code 11 of the
search (cycle 128 of about 350) after 28 minutes, so the calibration alone
would have taken over an hour at each corner, against 18 to 21 minutes for
the first schematic. The first 20 us of that transient at tt were timed
outside CI, one ngspice run a variant, as listed in the table below.

.. list-table::
   :header-rows: 1

   * - Netlist
     - CPU time
     - Time points
   * - first schematic (PMOS W 24, old detector)
     - 85 s
     - 33,000
   * - as drawn, schematic
     - 132 s
     - 40,700
   * - as drawn, extracted
     - 176 s
     - 39,200
   * - as drawn, extracted, KLU solver
     - 139 s
     - 38,300

The wider amplifier PMOS costs most of the rise (90 s with the old
amplifier and everything else as drawn), and the larger detector followers
add time points. The extracted wiring adds about a third. The KLU solver
gives the same amplitude to 0.2 mV after 20 us (the XT mean over that last
2 us, while the amplitude still grows, moved by 25 mV) and saves a fifth, so
the calibration transient uses it. Gear integration saved more but moved the XT
mean by over 0.1 V, and a 2 ns step limit saved a tenth, so neither was
taken. The CI run is therefore near an hour rather than the 30 minutes
aimed at.

32. Duty cycle on the drawn squarer
===================================

With the squarer drawn and 10 fF estimated for the route to the clock
buffer, the clean-clone run stopped at 28 minutes gave a duty cycle of
44.15 % in its worst sample (ff_hot, 1.0 V peak to peak) and 43.0 % at three
sigma (ss_cold, 1.0 V), both under the 45 % of the specification. The
current-limited stage had to drive the route, the buffer and about 80 um of
its own wiring at 4 uA, so its rise and fall delays differed by about 3 ns
and moved with mismatch (sigma 0.9 to 1.3 %). An output inverter was added
inside the squarer, where the extraction covers it. With a balanced inverter
(NMOS W 0.84, PMOS W 1.68) the sigma fell to 0.4 to 0.75 %, but the mean
moved to 53.5 % at 1.0 V, because the stage rises more slowly than it falls
through the long track. The inverter's NMOS is now four times its PMOS
(W 1.68 and 0.42), which lowers its threshold on the stage's swing. Bench
``duty`` with 20 samples at each corner (``signoff sim``, extracted core)
then gave means of 48.3 to 48.5 % at 0.5 V and 50.8 to 51.0 % at 1.0 V, and
three sigma from 45.8 to 52.6 %.

33. Amplitude after a temperature drift at the held code
========================================================

The code found at one temperature is held while the die moves. Bench
``startup`` was run on the scaled arm at a fixed code, with each corner's
process and supply and the code it locked on in the earlier calibration runs
(tt 11, ss_cold 10, ff_hot 12), at the other ends of the temperature range
(``signoff sim`` with ``--at code`` and ``--at temp``, extracted core,
outside CI). The settled XT amplitude is listed in the table below.

.. list-table::
   :header-rows: 1

   * - Corner and code
     - Temperature
     - XT amplitude
     - Start-up to 0.5 V
   * - tt, code 11
     - -40 C
     - 0.753 V
     - 19.8 us
   * - tt, code 11
     - 125 C
     - 0.720 V
     - 27.8 us
   * - ss_cold, code 10
     - 125 C
     - 0.706 V
     - 31.1 us
   * - ff_hot, code 12
     - -40 C
     - 0.762 V
     - 17.8 us

The amplitude stays inside 0.5 to 1.0 V peak to peak after the drift, and
the oscillator still starts at the held code. These runs start from power-up
at the held code, which shows the steady amplitude but not the transient of
the drift itself.

34. Spread of the trip amplitude with mismatch
==============================================

Row ``threshold_mismatch`` (bench ``trip``, 20 samples at each corner, in
the clean-clone run of commit 3f8f58c) gave trip amplitudes from 0.60 to
0.83 V, a sigma near 9 %, against the 3 % for follower matching and 2 % for
comparator offset that the threshold budget books. In sample 11 at every
corner ``above`` was already high at the 0.55 V start of the ramp, so that
run measured nothing and the row fails. The drawn followers contribute at
most 4.3 mV (row ``follower_offset``), so the spread most likely comes from
the comparator, whose trip is set by the offset current through its 205 kohm
resistor. That current is set by small nbias and pbias units (W 4 L 4 and
W 8 L 2) inside the comparator. A hand estimate of 3 to 4 % of current
mismatch in each such unit gives about 7 % of threshold spread, near what
was seen; the contributions were not simulated one by one. The comparator is still a
schematic, and its current sources need more area, or the offset current a
copy that is matched to the resistor's own current. This is open, and the
row stands in ``signoff/pending``.

35. Time step of the calibration transient
==========================================

The calibration transient held the wall time of CI near 40 minutes, and
finished only near the limit when every core was busy. Its log showed the
cause: ngspice lowers trtol from its default of 7 to 1 for the whole circuit
as soon as an XSPICE A device is present, and the calibrator's bridges and
d_cosim instance are such devices. The analog circuit was therefore solved
with a truncation tolerance seven times tighter than any other transient of
the project. The control variable ``xtrtol`` restores the default. The
transient deck of the clean-clone run at tt (extracted core) was run in
full outside CI with and without it, four ngspice runs side by side, as
listed in the table below.

.. list-table::
   :header-rows: 1

   * - trtol
     - Time
     - Iterations
     - Code sequence
     - Lock
   * - 1 (XSPICE default)
     - 1,731 s
     - 2.60 M
     - 31 15 7 15 11 9 11 10 11
     - code 11, 0.7206 V, 24.80 uA
   * - 7 (``set xtrtol=7``)
     - 820 s
     - 1.38 M
     - 31 15 7 15 11 9 11 10 11
     - code 11, 0.7208 V, 24.79 uA

Every code change fell at the same time to 0.1 us, and ``done`` rose at
321.10 us in both. The first 20 us at ss_cold and ff_hot gave the same XT
amplitude to 0.08 %. A tighter reltol (2e-3 and 3e-3) was also tried and
saved less (23 % and 35 % of the iterations) for a larger change at ss_cold
(0.55 % after 20 us), so it was not taken. The dummy devices of the DAC
ring cost about a tenth of the time and stay.

The five block configurations now run at a lower priority beside the main
one (``nice``), so the calibration transients keep their cores while the
mismatch runs of the blocks fill the rest.

36. Supply current averaged over samples
========================================

The comparison above showed the locked supply current at 24.8, 31.3 and
27.4 uA for reltol 1e-3, 2e-3 and 3e-3, although the circuit and its code
were the same. The calibration and start-up benches took the mean of the
current's samples over the last 10 us (5 us for start-up), and ngspice puts
most of its time points at the clock edges, where the current peaks, so the
mean followed the time step rather than the charge. Both now integrate the
current over whole 12 MHz periods (``waveform.mean_over_periods``, the
average that the duty bench already used, moved from the squarer's
post-processing into the shared waveform code). The three runs then agree
at 24.80 to 24.81 uA. A test with ten points in the low half of each period
and a hundred in the high half fails the sample mean (50.4 uA against 40).
The supply current of the clean-clone run of commit 3f8f58c was never
recorded, because its calibration did not finish, so no published figure
changes.

37. Bench run times
===================

Three benches took most of the mismatch CPU time, and each was shortened
with its figures compared against the old deck through ``signoff sim`` at
the three corners and on four mismatch samples at tt, as listed in the
table below. Times are for one run on a loaded machine (load 4 to 7 of 8),
so they vary by about a third.

.. list-table::
   :header-rows: 1

   * - Bench
     - Change
     - Time a run
     - Largest change of a figure
   * - ``trip`` (squarer)
     - step ceiling 0.5 us in place of 10 ns
     - 9.5 to 13 s, now 0.6 to 1.0 s
     - 0.0008 mV of trip_error_mv and edge_offset_mv
   * - ``dac_dnl``
     - code sources altered in place, no reset between operating points
     - 4.3 to 6.8 s, now 0.7 to 1.1 s
     - none to six digits
   * - ``duty``
     - settle 8 us in place of 10 us
     - 15 % fewer iterations
     - 0.040 % of duty cycle, input drift 0.27 mV at most

A drive whose amplitude rose smoothly over 0.5 us, with 5 us of settling,
saved 39 % of the duty bench's iterations and agreed within 0.035 % on the
nominal runs, but one mismatch sample moved by 0.056 %, over the 0.05 %
allowed, so the sine was kept. The cause is the 1 ns step itself: against a
0.1 ns step it reads the duty cycle 0.07 to 0.08 % low at 0.5 V (tt and
ss_cold), mostly by placing the falling clock edge 70 to 120 ps early, and
any change of the drive's shape moves where the points fall on the edges.
With a 0.1 ns step the smooth drive matched the settled sine within
0.003 %. The deck's comment on the step, which claimed 0.01 %, was corrected.

The main configuration's trip bench runs at a 1 ns step ceiling, one point
a nanosecond with no truncation limit, so a 2 ns ceiling would halve it.
With 4 samples at tt and ss_cold (``signoff sim``) the 2 ns ceiling raised
every trip amplitude by 3.5 to 6.8 mV, while a 0.5 ns ceiling at tt lowered
them by 1.6 to 1.7 mV against 1 ns, because the valley follower is read on
the sharp bottom of each cycle. The 1 ns ceiling, within 0.25 % of 0.5 ns,
was kept.

38. Threshold spread from a current difference
==============================================

The trip amplitude spread of note 34 was traced by moving one device's
threshold by 5 mV at a time on the schematic at tt. In the first comparator
the resistor current at the decision was the tail (two nbias units) less
the fold current (two pbias units less one nbias unit), so the DAC's nbias
chain entered with a weight of 12 to 14 mV of trip difference per mV of
threshold, and each comparator unit with 4 to 5. That predicted 25 mV of
sigma in the trip difference, about 55 mV peak to peak at XT, against the
59 mV seen. The replica device now drains into the fold, where its current
is compared with one pbias copy, and the tail on the valley side only sets
the valley device's Vgs. The DAC's reference diode (XMref) is now the
largest term, about 3 mV per mV, then the copy in the fold, 1.75 mV of
sigma in all. Bench ``trip`` with 20 samples at each corner (``signoff
sim``, extracted leaves, schematic comparator) gave the ranges in the table
below.

.. list-table::
   :header-rows: 1

   * - Comparator
     - tt
     - ss_cold
     - ff_hot
   * - first, two pbias units in the fold
     - 0.618 to 0.807 V, sigma 8.4 %, sample 11 high at the start
     - not run
     - not run
   * - copy of W 16 L 4, resistor l 308
     - 0.651 to 0.743 V, sigma 3.4 %
     - 0.630 to 0.740 V, sigma 4.1 %
     - 0.663 to 0.743 V, sigma 2.9 %
   * - copy of 16 reference units, resistor l 220 (kept)
     - 0.673 to 0.725 V, sigma 2.3 %
     - 0.644 to 0.705 V, sigma 2.8 %
     - 0.680 to 0.726 V, sigma 2.1 %

The comparator draws 2.08 uA at tt (bench ``sensing``), against 3.06 uA
before. The output has a third inverter, because out1 now falls at the trip.

39. Long copy that does not track the reference
===============================================

A single W 32 L 8 copy in the fold moved the static trip by +14 % at
ss_cold and -12 % at ff_hot against tt, because its threshold does not
follow that of the L 2 reference diode over the corners. The copy is four
strings of four W 8 L 2 units, the reference diode's own device at 16 times
its area, which follows it within 1 to 3 %.

40. Hysteresis on the new decision node
=======================================

With the replica device on the decision node, current fed into the replica
source would raise the trip rather than lower it. The hysteresis current,
about 93 nA from a narrow nbias device, is now taken from the valley source
while ``above`` is asserted. It is about 4 mV of trip difference on a slow
ramp at tt. On the sensing sweep the falling trip is 7.0 % below the rising
one (0.651 against 0.700 V at tt), against 4.7 % before, most likely because
out1 falls slowly on its 60 nA sink. This was not mended. The
``static_hysteresis_mv`` of bench ``common_mode`` (1.07 mV at tt, -0.58 mV
at ss_cold) no longer reads the hysteresis, because its extrapolation
assumes a delay that grows with the square root of the ramp rate, which the
slower output does not follow. No row uses that figure.

The wider hysteresis shows in the lock. ``make calibrate`` at tt on the
extracted leaves (commit b97c833) held code 10, because after the step from
code 11 the amplitude settled at 0.678 V, between the falling and rising
trips, and ``above`` stayed high. The first comparator had locked on code
11 at 0.721 V (the same deck at commit 3f8f58c, note 35). The lock is still
inside the 0.5 to 1.0 V of row ``amplitude_locked`` and the margin at the
code is 4.57, but it now lies up to the hysteresis below the rising trip,
which the threshold budget did not book. The start-up benches also take
about 1 us longer than before (``make crossings``, design review section
5), most likely because the copy of 16 units adds gate capacitance to pbias.

41. Rn of a current-driven macro depends on the amplitude's history
===================================================================

The model's Rn against amplitude is read on the whole macro with pins, C0
and the real DAC, a 12 MHz sine current in place of the motional arm
(``tools/diaxtal/model.py``). The figures below come from its block decks,
run outside CI at tt, ss_cold and ff_hot with the headers and extracted cells
of the clean-clone run of e0943a4, and are compared with the lock of the
whole circuit in that run.

A current ramp from zero gave an Rn that depended on the ramp's rate and
direction. At code 10 and tt, Rn fell through rk at 0.57 V peak to peak on a
40 us rising ramp and at 0.63 V on an 80 us one, while the whole circuit
locked code 10 at 0.678 V. Held at one current after a larger amplitude,
Rn kept rising for 40 us (code 11 at 0.671 V: 6.6 to 12.0 ohm). The bias of
XT keeps the history of the amplitude for 15 to 20 us, and a ramp that
starts at the operating point drags the mean of XT down from 0.58 V.

Five schedules were tried, as listed in the table below (model's locked
code and amplitude). The fifth is kept. It meets both model rows at every
corner and costs 4.5 CPU-minutes a corner (trip record 91 s, Rn record
178 s).

.. list-table::
   :header-rows: 1

   * - Schedule
     - tt, code and V
     - ss_cold
     - ff_hot
   * - whole circuit, run of e0943a4
     - 10, 0.678
     - 9, 0.654
     - 12, 0.703
   * - 1. mean of a rising and a falling 15 us ramp, codes 10, 31, 5
     - Rn = rk at 0.63 V at code 10
     - not run
     - not run
   * - 2. falling 20 us ramps from 1.25 V, codes 23, 15, 11, 7, 2 ns step
     - 10, 0.717
     - 12, 0.873
     - 10, 0.682
   * - 3. falling 35 us ramps from 0.95 to 0.45 V, codes 13 and 9, 2 ns
     - 12, 0.696
     - 10, 0.686
     - 16, 0.700
   * - 4. as 3 with 1 ns, longer holds at the top, trips as seen on ramps
     - 12, 0.728
     - 10, 0.713
     - 17, 0.740
   * - 5. as 4 with 30 us ramps to 0.50 V, trips from two slopes
     - 10, 0.678
     - 10, 0.716
     - 12, 0.674

Three causes were found on the way:

1. The curves of schedule 2 dip below rk between 0.5 and 0.66 V at the
   lower codes, so the model's amplitude collapsed after a failed trial and
   the search climbed to code 12 at ss_cold.
2. A 2 ns step read Rn up to 1 ohm low near rk. At code 9 and tt, Rn fell
   through rk at 0.567 V with 2 ns, 0.635 V with 1 ns and 0.638 V with
   0.5 ns, so 1 ns is used.
3. Trips read on 22 mV/us ramps (0.727 V rising, 0.640 V falling at tt) are
   late by the detector's lag, and a raised code then could not bring
   ``above`` back, which locked the model high. Correcting them by a lag
   from a step of the amplitude narrowed the hysteresis to 12 mV, because
   the held valley follows a falling step at its slew rate, not as one
   pole. The trips are now read at 30 and 10 mV/us and extended linearly to
   a slope of zero: 0.691 and 0.670 V at tt, 0.664 and 0.648 V at ss_cold,
   0.696 and 0.671 V at ff_hot. These fall where the whole circuit's own
   decisions put them at every corner.

42. Squarer kept in the Rn record
=================================

A lighter record without the squarer and comparator, with 0.5 pF for the
squarer's input, ran six times faster, but its XT mean sat 0.06 V higher at
the same amplitude (0.456 against 0.394 V at 0.62 V peak to peak, code 10,
tt), so the whole macro is kept. A 4 ns step made the XT mean wander by
0.15 V.

43. DAC probe sharing the reference
===================================

A second DAC for the current table, placed in the Rn deck on the same iref
node, split the 1 uA reference with the macro's DAC, so both ran at half
current. The table now comes from its own deck with its own reference, the
DAC into the self-biased amplifier as in bench ``dac``. It also holds the
trip record, so the kit is loaded twice a corner, not three times.

44. Icarus crash on an indexed output argument
==============================================

Icarus 13 crashed (segmentation fault in vvp) when ``load()`` of the model
passed an array element indexed by an automatic loop variable as a task's
output argument. The reader now returns each number from a function.

45. Four-cycle waits decided on the previous code
=================================================

The logic bench found that at ``wait_log2`` of 2 or less the calibrator's
four-cycle wait took two of its four synchronised samples from before the
code change, because the synchroniser is two cycles deep. The start-up wait
at reset release never passed, and a raised check code always failed once,
so a search locked one code high (15 in place of 14). Short waits are now
stretched to eight cycles. The waits in use (``wait_log2`` 5 and 10) are
not affected.

46. Planted DAC unit at the wrong length
========================================

The fault ``dac_unit_short.patch`` draws one unit of the code-8 group at
L 1, in the layout script and the schematic alike. LVS still matches, and
the DAC configuration's DNL row reads 1.64 LSB at tt (``signoff sim`` on the
extracted DAC of a patched copy), so the unit gives 2.6 times its share.
Its drain and gate contacts move with the shorter device, because the
generator keeps the source edge of the device where it was.

With the patched DAC extracted, the model's own block decks at tt (run by
hand, schedule 5 of note 41) read 9.66 uA at code 8 against 8.0 uA, and the
model locked code 8 at 0.682 V in place of code 10 at 0.678 V. The fault
thus moves the model's lock by two codes, while ``model_code`` compares the
model with transistors that carry the same fault.

47. Flow raced under a parallel make
====================================

In the clean-clone run of commit 620b8fe the flow bench failed at once:
the stock flow's make asked for its floorplan SDC before the step that
writes it. ``make signoff`` runs the configurations with ``make -j``, whose
job server reached the flow's own make through MAKEFLAGS and ran its
targets side by side. ``flow/run_flow.sh`` now clears MAKEFLAGS and runs
the flow's make serially, and the flow's tools keep their threads through
NUM_CORES. Under ``make -j6`` the flow then finished in 168 s with the
figures of a plain run.

48. Duty bench started at the sine's mean
=========================================

The duty bench spent 8 us of its 11 us transient letting the squarer's
input mean settle. A sine that starts at its mean steps the charge on the
coupling network (2.5 Mohm and 1.0 pF, 3.3 us at ss_cold) by about
A / (w tau), which then decays. A first attempt started the sine at its
peak with a SIN source of phase 90 degrees. ngspice takes the operating
point with the source at its value at time zero, its peak, so the input
settled about 0.70 V with the trip offset by -78 mV, and the duty read 30
to 40 %. The source is now a B source that holds the mean until time zero
and is a cosine from then on, so the operating point sits at the mean and
the waveform starts at a peak with no step in the coupling network's
charge. The settling time is 2 us. At --samples 0 on the extracted leaves
(``signoff sim``, duty at vpp 0.5 and 1.0) the duty moved by at most
0.06 % at the three corners (48.468 and 50.859 % before, 48.406 and
50.807 % after at tt), and the input drift over the window rose from at
most 0.16 mV to at most 0.65 mV (ss_cold, 1.0 V), inside row
``duty_settled``'s 1 mV. Run alone on an idle core, a run fell from 14.5
to 8.0 CPU-s.

49. Squarer trip read in the first period
=========================================

The squarer's trip bench ran two periods of its 5 kHz sine and read the
edges in the second. Both edges are read in the first period now, which
cuts the transient from 400 to 190 us. The coupling network passes the
slope of XT, so the stage input swings about the trip level by 18.6 mV at
ff_hot, 22 mV at tt and 27 mV at ss_cold, and the stage switches where
that swing meets the trip error. A first window of 0.1 to 0.85 of the
period found both edges only for an error up to about 11 mV at ff_hot,
inside the 15 mV limit, and a larger error would have voided the run. The
window is now 0.05 to 0.95 of the period, which finds both edges for an
error up to 0.89 of the swing (16 mV at ff_hot). ``signoff run`` of the
squarer configuration gave the same worst figure, -8.9646 mV, with the old
and the new deck, and the saving is 5 CPU-s over its 60 runs.

50. Gain bench fed by the DAC
=============================

With the amplifier fed by the DAC at code 31 in place of an ideal 31 uA
source, the worst gm of row ``amplifier_gm`` fell from 478.6 to 455.6 uS
(tt, 125 C, sample 7) and the spread widened to 455.6 to 720.1 uS, because
the DAC's full-scale mismatch of about 5 % now reaches the amplifier. The
limit of 226 uS is still met by a factor of two. The DNL bench finds its
hold voltage the same way, from the amplifier at code 31 in the same deck,
and reads 0.525 to 0.536 V of headroom at tt, 0.148 to 0.159 V at ss_cold
and 1.003 to 1.015 V at ff_hot over the samples, where the old deck typed
in 0.530, 0.153 and 1.009 V. Its worst DNL did not move (0.2807 LSB).

The block configurations' run times in the CI table were wall times with
every configuration running at once, and mostly time spent waiting for a
core. Each of their runs takes 0.15 to 0.5 CPU-s, of which about 0.13 s is
the loading of the kit's models, so their five benches together take about
2 CPU-minutes and there is little to gain from shortening them.

51. Comparator output oscillation from wiring coupling
======================================================

On its first extraction the drawn comparator made ``above`` oscillate near
500 MHz at the trip, and the trip bench read 43 edges. The ``above`` bus
ran along the channel next to ``out1`` and coupled 1.96 fF onto it, which
closed a negative loop through the three inverters. Moving ``out1`` next
to vdd with pbias between them as a shield left 0.15 fF, which still gave
one bounce. The hysteresis devices now sit after the inverters, so
``above`` is wired only at the end of the row, and the extraction shows no
capacitance between ``above`` and ``out1``.

52. Output bounce at the comparator's trip
==========================================

``out1`` moves by under 1 mV/ns near the trip, so the first inverter
leaves its output close to the second stage's threshold, and a few
millivolts of kick on ``out1`` made ``above`` bounce for 1 to 2 ns. The
kick came from the first stage's own Miller capacitance, and in the layout
also from the wiring of note 51. The schematic alone failed the trip bench
at ff_hot with two edges. A weak keeper from above_b onto the first
inverter's output (NMOS W 0.42, PMOS W 0.84, both L 4) now forms a latch
with the second stage. No bounce was seen with it, even with the 1.96 fF of
coupling added back. The trip moved by under 0.3 mV at the three corners,
the keeper draws no current when settled, and the comparator still draws
2.08 uA at tt. With the keeper and the drawn wiring the falling trip of
the sensing sweep lies 8.4 to 9.0 % below the rising one, against 6.5 to
7.3 % on the schematic.

53. Static trip of the comparator
=================================

The comparator's own bench first swept the input difference with .dc. Near
the trip ngspice fell back to gmin stepping and landed on either branch,
so the bench read 0 mV of hysteresis at tt and -3.5 mV at ff_hot, and each
run took about 60 CPU-s. The bench now ramps the difference at 0.1 mV/us,
which reads the rising trip about 1.5 mV above its static value (4 mV at
1 mV/us), in 1.9 CPU-s a run.

The budget's I R of 0.28 V is not the design's. The valley follower reads
short by d = 0.12 V at tt rather than the 72 mV of the plan (note 9), so
I R is 0.35 - 0.12 = 0.23 V, and row ``trip_difference`` is centred there.
Over 20 samples its figure was 210.3 to 235.8 mV at tt, 209.7 to 240.2 mV
at ss_cold and 206.4 to 228.3 mV at ff_hot (``signoff run`` of the
comparator configuration), inside 198.5 to 263 mV.

54. Trip bench over the whole threshold range
=============================================

The trip bench ramped one way from 0.57 to 0.88 V, so it could not read
the trips at the passive crossings (0.544 and 0.870 V). It now ramps at
40 mV/us from 0.46 V with 2 ns steps and stops once ``above`` rises, which
reads 55 to 75 mV high. It then restarts 0.15 V below that edge at
10 mV/us with 1 ns steps, the old slope, so the lag of about 20 mV and the
figure do not move. The same mismatch sample is kept across the restart,
and the deck stops 1 us after the edge. Against the old deck the figure
moved by -0.07 to +0.18 mV over 20 samples at tt, and a run alone on an
idle core fell from 19.8 to 9.3 CPU-s. The new deck reads 0.550 V at ss_cold_low and 0.878 V at
ff_hot_high. Its output-chatter check now sees only about 12 cycles after
the edge, where the old deck saw the whole ramp.

55. Rn read on held amplitudes
==============================

The model's Rn curves were read on falling ramps, so the bias of XT still
carried the amplitude's history (note 41), and the curves at codes 9 and
13 did not reach the lock at code 18 of the ff_hot_high crossing. After a
step of amplitude the bias settles through the pseudo-resistor with a time
constant of 12 to 15 us, and of 20 to 35 us above 0.8 V peak to peak. Held
from the operating point at 0.676 V and code 9 at ss_cold, Rn rose from
5.3 to 11.5 ohm over 60 us, and at 0.856 V and code 18 at ff_hot_high from
5.8 to 11.8 ohm over 114 us.

Rn is now read on rising stairs near 0.50, 0.62, 0.74 and 0.86 V, held 25,
15, 12 and 23 us, in one record a code (8 and 18), each from the
operating point at its own code, over the last 3 us of each stair. Each
record begins with 3 us at 0.04 V, which gives the small-signal Rn (56 ohm
at code 9 and ss_cold, against 58 ohm from the margin at the code). A
first small level at 0.15 V read 30 % low, because the gain device already
compresses there. With the bias settled, Rn is linear in DAC current to
within 0.06 ohm between codes 8 and 18, so two curves suffice. C0 comes
from the crystal file. The trip record spans 0.39 to 1.02 V, about the XT
mean that the Rn records give at each amplitude (0.466 to 0.406 V at
ss_cold), where a typed-in 0.37 V stood before. The trip moves by only
1 mV for 80 mV of mean.

Three attempts were made at the ss_cold agreement, with the model's own
block decks run outside CI on the leaves extracted at the corner. Holds of 15
to 25 us left the model one code high (code 10 at 0.707 V against 9 at
0.654 V). Fitting each hold to an exponential to reach its end scattered
by 0.5 to 3 ohm, because at least two slow states move (the XT mean and
the XTB mean). Adding the squarer to the trip record, so that its load on
the shared bias lines is present, lowered the trips from 0.668 and 0.651
to 0.659 and 0.643 V, but cost 90 CPU-s more a corner and was not kept.
The transistors locked code 9 because after the failed code-8 trial the
comparator rose again at 0.650 to 0.653 V, while the model places the
rising trip at 0.667 V, so its check at code 9 fails. Both the Rn reading
(0.642 against 0.656 V at code 9) and the trip would have to be within
about 5 mV. Rows ``model_amplitude`` and ``model_code`` are met (8.0 % and
one code). At ff_hot_high, outside CI, the model locks code 16 against the
transistors' 18, because Rn at code 18 on the top stair reads 12.8 ohm
against about 11.9 ohm fully settled, which took a 114 us hold. The block
runs now take about 260 CPU-s a corner, against 170 s before.
