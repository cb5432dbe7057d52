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
