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
coupled input has settled. The bench waits 10 us, three time constants of
the 2.5 Mohm and 1 pF input, and prints the drift of the input mean over
its window (row ``duty_settled``). The sign-off tool took the drift of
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
