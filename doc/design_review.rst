.. ----------------------------------------------------------------------------
.. design_review.rst    failing cases found in the plan and their cover
.. ----------------------------------------------------------------------------

=====================
diaxtal design review
=====================

1. Method
=========

The plan was read by reviewers who had only the specification and the plan.
They worked concrete cases through it step by step and reported faults that they
could show. The plan was fixed before design work started (cases R1 to R11).
A second reading of the plan gave cases S1 to S3, which were then checked by
simulation. Changes made while the leaves were designed were read once more
in the same way (cases C1 onwards).

Severity is high where a locked row or the main function fails, and medium
where margin is lost. Figures are from the schematic by ``signoff sim`` or
``signoff run`` at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C)
and ff_hot (ff, 1.9 V, 125 C), unless a run names another corner. Runs named
``outside CI`` were made once with the extra corners ss_hot (ss, 1.7 V,
125 C), ff_hot_low (ff, 1.7 V, 125 C) and ss_cold_low (ss, 1.7 V, -40 C,
low resistors and capacitors).

2. Cases from the first reading
===============================

The cases of the first reading are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its figure
   * - R1
     - XT rests near 0.47 V, so NMOS followers on XT and its replica sit
       near 0 V with no room for their sinks.
     - high
     - PMOS followers in their own wells, valley detection, NMOS pair in
       the comparator.
     - Bench ``sensing`` at every corner. Valley and replica outputs at the
       trip 0.904 and 1.134 V (tt), 1.076 and 1.322 V (ss_cold), 0.676 and
       0.892 V (ff_hot), follower currents 0.60 to 0.63 uA.
   * - R2
     - The XT mean moves at every trial, so a replica from the idle bias or
       a slow filter misreads a trial, and the valley can rise faster than
       the planned pull-up.
     - high
     - Replica gate fed through 0.95 Mohm and 1.57 pF (1.5 us). Pull-up of
       0.6 uA into 1.57 pF (0.38 V/us).
     - Bench ``tracking`` at every corner, a step of 0.72 to 0.65 V peak to
       peak with the mean 0.37 to 0.35 V. Replica settles within 5 mV in
       2.75 us (tt), 3.17 us (ss_cold), 2.42 us (ff_hot), valley in 0.50 to
       0.58 us, against a wait of 32 us.
   * - R3
     - A wait of 16 cycles decides before the envelope settles and keeps a
       code one too low.
     - high
     - Wait of 2^5 cycles at 1 MHz (6 tau0 of the scaled arm), check wait
       after the LSB with a raise by one code.
     - Logic testbench cases ``lock_code_8``, ``lock_code_16`` and
       ``lock_code_17`` (threshold 0.1 LSB above the amplitude of the code
       below) pass. Whole circuit: bench ``calibration`` locks on codes 11
       (tt), 10 (ss_cold) and 12 (ff_hot) at 0.703, 0.685 and 0.695 V peak
       to peak.
   * - R4
     - The offset current drawn from the replica node collapses a PMOS
       follower, and a valley follower reads short by 60 to 89 mV.
     - high
     - Comparator takes valley and replica on gates only. Its offset
       resistor joins the sources of its own input pair, so the offset
       current never reaches the detector. The resistor (205 kohm) was set
       with the measured conduction error of about 0.12 V.
     - Bench ``sensing`` at every corner. Trip 0.703 V (tt), 0.703 V
       (ss_cold), 0.687 V (ff_hot) peak to peak, follower currents equal
       within 1 % on both sides of the trip.
   * - R5
     - An empty hold capacitor reads as a large amplitude after power-up, so
       an edge-based start-up check passes with a dead crystal.
     - medium
     - Start-up uses the trial rule (above high on the last four cycles of
       a wait).
     - Logic testbench case ``startup_pulse_without_oscillation`` passes
       (fail at the end of the fourth wait). Bench ``calibration`` starts
       from a supply ramp with reset released at 2 us.
   * - R6
     - In class C the XT mean was expected to fall by nearly the amplitude,
       so a weak-inversion NMOS would top out below the threshold.
     - high
     - NMOS of W/L 40 at L 1 in moderate inversion, 31 uA full scale.
     - Bench ``startup`` at every corner, code 31. Settled swing 1.24 V
       (tt), 1.43 V (ss_cold), 1.17 V (ff_hot), 1.32 V at ss_hot and 1.21 V
       at ff_hot_low (outside CI), against 0.84 V needed (row
       ``swing_code31``). The XT mean stays at 0.46 to 0.53 V. The lowest
       XTB is -0.046, -0.057 and -0.044 V, so the plan's line of XTB above
       0.05 V is not met (row ``xtb_valley``, pending). The NMOS drain is
       then 50 mV below its body, far from junction conduction.
   * - R7
     - A PMOS pair on inputs shifted to 0.95 V needs 1.83 V of supply at
       ss_cold.
     - medium
     - NMOS input pair.
     - Bench ``common_mode``. Resolves from 0.80 V (ss_cold) and 0.64 V
       (ff_hot) up to 1.6 V, the end of the sweep. In use the valley input
       sits at 1.08 V (ss_cold) and 0.68 V (ff_hot).
   * - R8
     - At ss and -40 C the thresholds of a stacked inverter leave the DAC
       too little headroom, and code 31 delivers far less than 31 uA.
     - high
     - Amplifier PMOS at L 0.15, the lowest threshold of pfet_01v8, in its
       own well. DAC units W/L 4 at L 2.
     - Bench ``dac``, code 31 into the amplifier. 30.8 LSB (tt), 30.9 LSB
       (ff_hot), 30.8 LSB at ss_hot (outside CI), but 26.5 LSB at ss_cold
       with 77 mV between the DAC node and the supply. Still open (row
       ``dac_full_scale``, pending). The margin at ss_cold is not limited
       by it (bench ``margin``, 15.4 at code 31).
   * - R9
     - A bypass capacitor on the PMOS source doubles gm at code 31 and
       moves the loop reactance by 11.6 ppm.
     - high
     - No bypass capacitor. Pulling line of at most 0.8 mS at code 31.
     - Bench ``pulling``, codes 8, 16 and 31 over -40, 27, 125 C and 1.7,
       1.9 V. Highest gm 645 uS at code 31. Shift 0.46 to 2.98 ppm at tt.
   * - R10
     - The CPU time of CI was 142 CPU-minutes before the analog
       configurations.
     - medium
     - One long transient for each corner, in the calibration bench.
     - CPU time of every bench from the CI run, recorded in the README.
   * - R11
     - At code 8 one LSB is 12.5 % of the amplitude, so a model one code
       high is 15 % off.
     - medium
     - Threshold near 0.70 V so the lock sits near codes 8 to 14.
     - Bench ``calibration`` locks on code 11 at tt. The model is not built
       yet, so its comparison is on the pending list.

3. Cases from the second reading
================================

The cases of the second reading are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its figure
   * - S1
     - A squarer biased from its own output drifts towards the output's
       mean once it switches, to 44 % duty at ss_cold and 31 % at ff_hot,
       and a 3 us bench measures before the drift.
     - high
     - The input is biased through 2.5 Mohm from a matched replica stage
       that never switches. The duty bench waits 8 us (over two coupling time
       constants) and prints the drift of the input mean over its window.
     - Bench ``duty``. 48.1 to 50.2 % at 0.5 and 1.0 V peak to peak over
       the corners on the schematic; input drift within 1 mV (row
       ``duty_settled``, 0.17 mV nominal and 0.27 mV on samples with the
       8 us wait, design notes, note 37).
   * - S2
     - The swing line cannot close at ff_hot, and the planned fallback to a
       PMOS gain device would clip both followers at the supply.
     - high
     - None needed. The premise does not hold for this design, because the
       XT mean does not fall by the amplitude. The NMOS gain device is
       kept and the fallback is not used.
     - Bench ``startup`` at ff_hot: 1.17 V peak to peak with the XT mean at
       0.46 V (see R6).
   * - S3
     - The squarer's start-up is never shown, so a late or missing clock
       passes every row.
     - medium
     - The coupling and bias time constant is 2.5 us. The start-up benches
       report the time until clk_out toggles steadily at the XT frequency.
     - Bench ``startup`` (row ``clock_start``) and bench
       ``squarer_startup`` (row ``squarer_clock_start``), at every corner.
       8.6 us (tt), 9.3 us (ss_cold), 8.1 us (ff_hot) in the whole circuit.

4. Cases from the reading of the changes
========================================

The changes made while the leaves were designed (amplifier PMOS length,
series DAC switches, the comparator's offset pair in place of a follower and
shifted level, the squarer's replica bias, the calibration bench) were read
by one reviewer with only the specification, the plan and a list of the
changes. The cases are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its figure
   * - C1
     - At ss, -40 C with low resistors the trip is 0.569 V, and hysteresis
       and the plan's spreads can take the lock down to about 0.51 V. The
       opposite crossing (ff, 125 C, high resistors) may trip near 0.82 V
       and put the valley input below the comparator's range.
     - medium
     - Not fixed yet. The crossings are run outside CI and recorded here.
     - See section 5.
   * - C2
     - A search of 16 waits takes 545 us, near 28 minutes of CPU, and a
       search that ends in ``fail`` never reached the stop at ``done``.
     - medium
     - The transient now stops on ``done`` or on ``fail`` and is bounded at
       700 us (the 20 waits of the longest search). The extra wait after
       ``done`` is kept.
     - Calibration test ``test_fail_without_done``. CPU time in the README.
   * - C3
     - The pulling line of 0.8 mS gives about 5.4 ppm of gm term, not 3 ppm,
       and at ss, -40 C and 1.9 V the DAC delivers its full current.
     - low
     - None. The row is held by the bench itself, which sweeps both supplies
       and three temperatures at each process corner.
     - Bench ``pulling``, at most 3.01 ppm (ss_cold corner, all six
       conditions).
   * - C4
     - With a mismatch sigma near 0.9 % the worst corner reaches 45.4 % at
       3 sigma.
     - low
     - A project row holds three sigma about the mean (see V1).
     - Row ``duty_cycle_spread``: 45.80 % at worst (ss_cold, 0.5 V), clean-clone run of commit e0943a4.
   * - C5
     - The XTB and headroom lines fail at ss_cold, so a model that takes the
       DAC current as code times 1 uA would be 16 % off there.
     - low
     - The model, when built, takes the DAC current against code and corner
       from bench ``dac``.
     - Rows ``xtb_valley`` and ``dac_full_scale`` (pending).

5. Crossings outside CI
=======================

Each block's shortest bench is run outside CI by ``make crossings`` at three
crossings that the specification's ranges allow: ff_hot_low (ff, 1.7 V,
125 C, low resistors and capacitors), ss_cold_low (ss, 1.7 V, -40 C, low
resistors and capacitors) and ff_hot_high (ff, 1.9 V, 125 C, high resistors
and capacitors). The slow and cold case is the CI corner ss_cold. The
figures are listed in the table below, from ``make crossings`` at commit
fe3a023 on the extracted core (the six drawn leaves extracted, the kit
cells from their schematics), without mismatch samples. The run at commit
b97c833, before the comparator was drawn and the model's records were
changed, is given in brackets where a figure moved. That run read the trip
at the passive crossings from bench ``sensing``, because bench ``trip``
then ramped one way from 0.57 to 0.88 V.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Figure
     - ff_hot_low
     - ss_cold_low
     - ff_hot_high
   * - margin at code 31, at the corner's temperature
     - 10.05 (10.07)
     - 14.24 (14.27)
     - 10.06 (10.08)
   * - DAC code 31 into the amplifier
     - 30.9 LSB
     - 30.2 LSB
     - 31.0 LSB
   * - settled XT at code 31, lowest XTB
     - 1.21 V, -0.045 V
     - 1.38 V, -0.053 V
     - 1.18 V, -0.044 V
   * - start-up to 0.5 V, clk_out steady
     - 11.0 us (11.2), 10.3 us (10.5)
     - 10.8 us (10.1), 10.3 us (9.8)
     - 10.9 us (10.7), 10.7 us (10.5)
   * - trip amplitude
     - 0.710 V (0.705)
     - 0.550 V (0.544)
     - 0.878 V (0.870)
   * - duty at 0.5 V peak to peak
     - 48.6 % (48.7)
     - 48.1 % (48.3)
     - 48.2 % (48.4)
   * - calibration: code, XT, margin at the code, lowest over -40 to 125 C
     - not run
     - code 8, 0.583 V, 4.36, 2.98
     - code 18, 0.853 V, 6.27, 6.27
   * - model: code, XT
     - not run
     - code 8, 0.573 V
     - code 16, 0.832 V (no figure before)

Every block works at the crossings, and the whole circuit locks at both
passive crossings with its amplitude inside 0.5 to 1.0 V and margins above
2. The threshold follows the resistor corner, because the offset current is
the bench reference and does not track the resistor. The trip therefore
spreads from 0.550 to 0.878 V over the passive crossings, and lies above
the 0.83 V of the threshold rows at ff_hot_high. ``make crossings`` ran to
its end and exited 2, with two rows missed: ``xtb_valley`` (as at the CI
corners, design notes, note 16) and ``model_code`` at ff_hot_high, where
the model locks two codes low because its Rn at code 18 is read before the
bias settles (design notes, note 55). The crossings stay open in
``signoff/pending`` (key ``crossings``).

6. Cases from the reading of the first whole circuit and the drawn core
=======================================================================

The first whole circuit was read as netlists and calibration transients
(cases V1 to V4), and the work on the drawn core and the model was read by
one reviewer with the plan and the current design (cases W1 to W5). Figures
in this section come from the clean-clone run named in the README, on the
extracted core, unless a case names another run. The cases are listed in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its figure
   * - V1
     - The duty row passes its 20 samples, but three sigma about the mean
       came near 45.4 % at the worst corner before any layout parasitics.
     - medium
     - The squarer's trip error is held to 15 mV by a row of its own, and
       the duty spread has a row of its own.
     - Row ``duty_cycle_spread`` (3 sigma about the mean over 20 samples at
       every corner and amplitude): 45.80 % at worst (ss_cold, 0.5 V) and 52.54 % at best, met in the clean-clone run of commit e0943a4. Row ``duty_cycle``: worst sample 46.94 % (ff_hot, 0.5 V). Both missed (44.15 % and 43.0 %) before the squarer got its output inverter (design notes, note 32). Row ``trip_error`` of the
       squarer's configuration: -8.96 mV worst over 60 samples (ff_hot), met.
   * - V2
     - The code is held while the die heats, and gm at a fixed current
       falls, so a code locked cold loses margin hot (3.61 at ss_cold's
       code 10 at 125 C on the schematic).
     - low
     - None needed. The margin at the locked code is taken at -40, 27 and
       125 C inside the calibration bench.
     - Row ``margin_locked_drift`` (at least 2): 3.34 at worst (ss_cold's code 9), met in the clean-clone run of commit e0943a4.
   * - V3
     - Only the squarer had been through mismatch.
     - medium
     - Every drawn block has a configuration with one mismatch row of 20
       fixed-seed samples at each corner, and the trip amplitude has a short
       bench with 20 samples.
     - The five block configurations (README, section 3) and row
       ``threshold_mismatch``: 0.644 to 0.726 V over 60 samples, met in the clean-clone run of commit e0943a4 after the comparator's decision path was changed (design notes, notes 34 and 38). The five block rows are met.
   * - V4
     - Three scripts parsed bench output, and the bench conditions sat in
       a folder beside the decks with a near name.
     - low
     - ``tools/measure.py`` is the one post-processing entry point, and the
       conditions are in ``benches/conditions/``.
     - Every ``post`` line of ``signoff/diaxtal.toml``.
   * - W1
     - An extracted leaf is flat and renumbered, so benches that probe a
       device inside a leaf stop running once the layouts land.
     - high
     - No bench probes inside a leaf. ``pulling`` shows the temperature by a
       diode of its own and takes gm from a second amplifier in .ac,
       ``sensing`` reports the detector's supply current, and ``stability``
       opens the squarer's loop through its ports.
     - Benches ``pulling``, ``sensing`` and ``stability`` on the extracted
       core at every corner, clean-clone run of commit e0943a4: frequency shift 3.24 ppm (ss_cold), phase margin 90.9 deg (ff_hot, 125 C).
   * - W2
     - A circuit fault that patches only a schematic changes nothing once
       the leaf is drawn.
     - high
     - The amplifier fault patches the layout script and the schematic
       alike and rebuilds the layout.
     - Fault ``amplifier_narrow_nmos``: caught by row ``margin_max`` at 4.08 (ss_cold, 125 C) in the clean-clone run of commit e0943a4. An earlier run missed it, because its entry did not rebuild the layout and the copy simulated the unchanged amplifier.
   * - W3
     - The model follows its blocks, so its code row cannot catch a circuit
       fault, and a lock at codes 10 to 12 never uses the 16-unit group.
     - high
     - Fault ``dac_unit_short`` draws one unit of the 8-unit group at L 1 in
       the layout script and the schematic alike. LVS matches, and the DAC
       configuration's DNL row catches it in seconds at every corner. No
       fault aims at the calibration bench.
     - The faults check of ``signoff/diaxtal_dac.toml`` in the clean-clone
       run named in the README. Outside CI, the patched DAC read 1.64 LSB of
       DNL at tt, and the model's own block runs on it moved the model's
       lock at tt from code 10 to code 8 (design notes, note 46).
   * - W4
     - A voltage sine on XT fixes its DC level and loses the self-bias, so
       the model's Rn against amplitude would be off.
     - high
     - Rn is read with a 12 MHz sine current in place of the motional arm,
       with the whole macro, pins, C0 and the real DAC in place, on slow
       falling ramps after a hold at a larger amplitude, because the bias of
       XT keeps the amplitude's history for 15 to 20 us (design notes, note
       41).
     - Rows ``model_amplitude`` and ``model_code`` at every corner in the
       calibration bench of the clean-clone run named in the README. Five
       schedules were tried before both rows were met (design notes, note
       41).
   * - W5
     - The added mismatch runs and block configurations add CPU time.
     - medium
     - The trip amplitude has a one-way ramp bench of its own, the block
       configurations run beside the main one at a lower priority, no fault
       aims at the calibration bench, the calibration transient runs with
       ngspice's default truncation tolerance, and three benches were
       shortened (design notes, notes 35 and 37).
     - CPU table of the README: the clean-clone run of commit e0943a4 took 34 minutes. With the model's block runs beside the calibration transient, the clean-clone run of commit 9411e52 took 28 minutes.

7. Cases from the reading of the drawn core
===========================================

The changes made while the core was drawn (the clock buffer moved to the
core with the squarer's loop opened at its ports, the amplifier PMOS widened
to W 160, the larger detector followers, the XTB analysis and the margin
over temperature) were read by one reviewer with only the specification,
the plan and a list of the changes. The cases are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its figure
   * - D1
     - At ss_cold and code 31 the DAC has 153 mV at DC, under the plan's
       0.2 V, and the unbypassed PMOS source follows XT, so at each XT peak
       the DAC can leave saturation.
     - medium
     - Not fixed. Row ``dac_full_scale`` holds the DC current, and the
       startup bench prints the headroom left in oscillation.
     - Bench ``startup`` at ss_cold, clean-clone run of commit e0943a4: the DAC is left 0.68 mV of headroom in oscillation at code 31 (figure ``dac_headroom_v``), against 153 mV at DC, so it leaves saturation at the XT peaks.
   * - D2
     - The route from the squarer's current-limited output to the clock
       buffer is a core net that no extraction covers, and 10 fF of it
       moves the duty cycle by about 0.3 ns.
     - medium
     - A wire estimate of 10 fF on that net in the core and in the squarer
       benches.
     - Rows ``duty_cycle`` and ``duty_cycle_spread``, see V1.
   * - D3
     - The larger followers put the replica near 1.45 V at ss_cold, above
       the 1.4 V that the plan's comparator sweep reached.
     - low
     - None needed. The common-mode bench sweeps to the supply.
     - Row ``comparator_range`` (at least 1.5 V): 1.598 V (ss_cold).
   * - D4
     - The first record of ``xtb_valley`` gave the wrong cause: the swing
       line at ff_hot asks 0.79 to 0.81 V, not 0.84 V, and the row fails
       because code 31 overdrives the crystal.
     - low
     - The analysis in the design notes (note 16) was corrected. No current
       at code 31 meets both margin 5 at ss, 1.7 V, 125 C and an unclipped
       swing at ff_hot.
     - Row ``xtb_valley``, pending: -0.0548 V at ss_cold to -0.0442 V at ff_hot; -0.042 V was the best of the three attempts.

8. Cases from the reading of the model
======================================

The model, its block runs and its comparison with the transistors were read
by one reviewer with only the specification, the plan and the model's own
files, before its figures were used. The reading was of the model with
schedule 3 of note 41 in the design notes, and hand calculation only. The
cases are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its figure
   * - M1
     - The reviewed copy ran no trip record, yet read its DAC table and
       trips, and a reused folder kept an old compiled model.
     - high
     - The trip record runs beside the Rn record in every calibration run,
       and the model is compiled again for each run.
     - The calibration bench at every corner, clean-clone run named in the
       README.
   * - M2
     - A failed model run ended the bench before the transistors' figures
       were printed, so every calibration row failed with it.
     - high
     - The transistors' figures are printed first, and a failed model run
       still makes the bench exit non-zero.
     - Read in ``tools/calibration.py``. No failing model run was made.
   * - M3
     - No point of the Rn record is read with the bias of XT settled, and
       the two curves start from unequal histories, which tilts the
       interpolation in current.
     - high
     - Longer holds at the top before each ramp, and the ramp's end raised
       to 0.50 V. The bias is still not settled on the ramps. The model
       matches the whole circuit within one code at every corner, and the
       remaining offset is left in the figures.
     - Rows ``model_amplitude`` and ``model_code``. A settled reading of Rn
       on the whole circuit's own locked window, proposed by the reviewer,
       was not made.
   * - M4
     - A 2 ns step may read Rn low by a few per cent, up to 0.7 LSB.
     - medium
     - 1 ns step, within 0.2 ohm of 0.5 ns at tt.
     - Design notes, note 41.
   * - M5
     - Codes above 13 and code 31 are extended from the curves at codes 9
       and 13, and above 0.95 V the slope rests on two windows.
     - medium
     - Not fixed. The locks at the three corners lie between codes 9 and
       13. Code 31 takes part only in the start-up window, which it passes
       by a wide margin.
     - Calibration bench at every corner.
   * - M6
     - A falling step of amplitude is slew-limited in the valley hold, so a
       lag solved from it as one pole moves the trips the wrong way.
     - medium
     - The trips are read at two slopes and extended to zero. The step
       gives only the model's lag.
     - Design notes, note 41, cause 3.
   * - M7
     - Below the record's lowest amplitude Rn is held at about 18 ohm,
       where the small-signal value is near 63 ohm, so the real crystal's
       start-up at code 31 is slow.
     - low
     - Not fixed. The start-up passes the first 31 ms wait at every corner,
       so the calibration time is not changed by it.
     - Figure ``calibration_time_ms`` of the calibration bench.
   * - M8
     - The amplitude row cannot see a code error, because a lock one code
       off still sits near the threshold.
     - low
     - The code row holds the code, and the model's code is printed beside
       the transistors'.
     - Figures ``model_code`` and ``code`` of the calibration bench.

The logic bench around the model found one more case in the calibrator:
at ``wait_log2`` of 2 or less, two of the four samples that decide a wait
were taken before the code change, so a raised check code always failed
once and the lock came one code high. Short waits are now stretched to
eight cycles (design notes, note 45), and cases ``wait_shortest`` and
``check_raise_fast`` of the logic bench hold the sequence.


9. Cases from the reading of the built macro
============================================

The built macro was read as netlists, layout scripts, benches, model and
logic after the clean-clone run of commit 5099698, in three parts: layout
matching, benches and their figures, model and logic. The layout reading
found the matching claims of the drawn leaves true. The cases that needed
work are listed in the table below. Figures come from the clean-clone run
named in the README unless a case names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its figure
   * - X1
     - No test called ``pulling()``, ``margin()`` or ``stability()`` of
       ``tools/measure.py``. With the pulling lists cleared for each supply
       and the witness check deleted, every test still passed, while
       records of +2 ppm a temperature step and +12 ppm at 1.9 V read 4.0
       in place of 16.0 ppm.
     - high
     - Tests of the three figures: that known answer with the supply and
       temperature effects of either sign, unequal gm in either order, a
       witness that does not move, a supply other than the folder's,
       missing and garbled records, the 20 MHz arm of ``margin20`` and two
       stability records giving two figures.
     - ``tests/measure/test_bench_conditions.py``. The mutation above,
       applied to a copy of commit 09c69f1, made 9 of its tests fail, while
       all 181 measurement tests of that commit pass on the code (187 in
       the named run).
   * - X2
     - The datasheet gave at most 16 waits (0.5 s) for a search, while a
       search whose start-up takes four waits and whose trials all pass is
       checked from code 0 upwards: 4 + 5 + 32 = 41 waits.
     - high
     - The bound of 41 waits (1.28 s at ``wait_log2`` 10 and 32.768 kHz)
       is stated in the datasheet.
     - Case ``longest_search`` of the logic bench, which counts 41 waits
       before done.
   * - X3
     - The 1 kHz phase noise left out flicker noise. The .noise sweep
       covered 11.96 to 11.99 MHz only, and idac has no bypass, so the
       DAC's flicker noise moves the amplifier current.
     - high
     - A .noise from 10 Hz to 1 MHz of the DAC current and of the XT bias
       at the locked code, turned into frequency noise by df/dI and df/dV
       from the locked code and the next in the same run, and added to the
       estimate (formula in the datasheet, section 11).
     - The calibration bench at every corner, figures ``flicker_1khz_dbc``
       and ``pn_1khz_dbc``: -145.2, -144.9 and
       -152.0 dBc/Hz at tt, ss_cold and ff_hot, of which the flicker term
       gives -145.2, -144.9 and -152.6 dBc/Hz.
   * - X4
     - The phase-noise bench ran at code 10 and 0.68 V at every corner,
       while ss_cold and ff_hot lock at 9 and 12.
     - medium
     - The estimate runs inside the calibration bench, at the code and
       amplitude on which that corner's transient locked.
     - The calibration bench at every corner (datasheet, section 11).
   * - X5
     - The calibration script failed a run only on "error" and
       "failed!". The model's DAC loop kept the previous code's current
       after a failed op. ``dac_dnl.sp`` typed in its hold voltages.
     - medium
     - "simulation(s) aborted" and "timestep too small" also fail a run.
       ``destroy all`` before each op of the DAC loop. The DNL bench
       finds its hold voltages with the amplifier as the DAC's load.
     - ``test_log_failures_found`` in ``tests/measure/test_calibration.py``.
       Row ``dac_dnl`` of the DAC configuration: 0.281 LSB (ss_cold, sample 18),
       with 0.148 to 1.015 V of headroom found over the corners and samples.
   * - X6
     - margin, stability, duty, startup and squarer_startup never showed
       that the corner's temperature and supply took effect.
     - medium
     - The witness pair of ``benches/conditions/witness.spice`` and
       v(vdd) are printed by each deck and checked by
       ``tools/measure.py``, which fails the bench on a wrong supply (over 2 mV off) or a
       temperature more than 15 C from the corner's.
     - Figure ``witness_temp_c`` of the five benches. The witness reads
       -39.8, 27.0 and 124.8 C at the three corners in the duty bench.
   * - X7
     - ``above`` drove only an adc_bridge in the calibration bench. The
       core had no wire estimate between its leaves except on sq. The duty
       bench drives XT with a pure sine, so the second harmonic of the
       duty budget was assumed. ``amplifier_gm.sp`` fed the amplifier from
       an ideal 31 uA source.
     - medium
     - A sky130_fd_sc_hd__buf_1 input and 20 fF on ``above``. Estimates
       of 5 to 25 fF on xt, xtb, idac, pbias, nbias, valley, replica and
       above in ``netlist/diaxtal_core.spice``, which the assembled core's
       extraction will replace. The calibration bench prints the duty of
       the oscillating core and the second harmonic at XT. The gm bench
       is fed by the DAC at code 31.
     - Calibration bench: the core's duty is 49.21, 49.01 and 49.27 %
       at tt, ss_cold and ff_hot, against 49.46, 49.27 and 49.34 % for the
       duty bench's sine at the same amplitude, with 0.16, 0.16 and 0.05 %
       of second harmonic at XT (datasheet, section 5). Row ``amplifier_gm``: 455.6 uS (tt, 125 C, sample 7), against
       478.6 uS from the ideal source (design notes, note 50).
   * - X8
     - The model ran its start-up on Rn read at 0.50 V peak to peak, which
       its comment and the README called small-signal. The trip deck typed
       in an XT mean of 0.37 V.
     - low
     - Each Rn record begins with 3 us at 0.04 V peak to peak, which gives
       the small-signal Rn from its own record (56 ohm at code 9 and
       ss_cold, against 58 ohm from the margin at the code). The trip
       record takes its XT mean from the Rn records at each amplitude.
     - Rows ``model_amplitude`` and ``model_code``: 7.72 % and one code
       at ss_cold, 0.84 % and 1.00 % with no code error at tt and ff_hot.
   * - X9
     - The comparator's hysteresis (7 %) put the tt lock (0.678 V) below
       the rising trip (0.700 V), which the threshold budget did not book.
     - medium
     - Booked in the budget below. The lock lies between the falling trip
       and the rising trip plus one code, so the lock range is 0.56 to
       0.88 V peak to peak. The drawn comparator's hysteresis is 8.4 to
       9.0 % of the rising trip on the sensing sweep (design notes, note
       52).
     - Locks of the calibration bench: 0.679, 0.656 and 0.703 V at tt,
       ss_cold and ff_hot.
   * - X10
     - The amplifier's NMOS drains on XTB (down to -54 mV) had no guard
       ring. The squarer's stage and trip met2 ran 0.2 um apart for
       28 um. The DAC's code inverters reached vdd through about
       2.25 kohm of local interconnect.
     - low
     - A p-tap ring on vss around the amplifier's NMOS. The squarer's trip
       reference rises on met3 from the replica drain and runs on met2
       2.4 um clear of the stage track, so their coupling fell from 3.55 to
       0.77 fF in the extraction. A met1 link and via1 join the DAC
       inverters' rail to the vdd bus, which leaves 389 to 397 ohm from each
       inverter's PMOS source to the vdd pin (resistance extraction of a
       copy, against 2.0 kohm before). Each snake comment gives the lengths
       that the extraction reports for its own script.
     - DRC, LVS and the row of each block's configuration: SIGNOFF PASS for each of
       the six block configurations in the named run.
   * - X11
     - ``make calibrate`` in a fresh clone ran on the leaves' schematics,
       because nothing had been extracted.
     - low
     - The target runs ``signoff extract`` first and prints the netlist
       of each leaf.
     - ``make calibrate``, run in a fresh clone of commit 8bbd01b: it
       extracted the six drawn leaves, printed each leaf's extracted
       netlist, and locked code 10 at 0.679 V.
   * - X12
     - The worst margin at code 31 falls as 1/rk, and no document said
       which motional resistance the macro serves.
     - medium
     - The datasheet states the largest rk for a margin of 5 and of 2 at
       code 31.
     - Figure ``margin_max`` of the named run: 10.06 x rk at tt and 125 C,
       so rk up to 24.1 ohm for a margin of 5 and up to 60.4 ohm for a
       margin of 2 (datasheet, section 4).
   * - X13
     - The model's Rn fixture typed in C0 = 4 pF rather than reading the
       crystal file.
     - medium
     - C0 is read from ``benches/conditions/crystal.spice`` by the same
       reader as the benches', and a test gives the model a crystal file
       with another C0.
     - Rows ``model_amplitude`` and ``model_code``.
   * - X14
     - The model was one code high at ss_cold on the bench crystal, and
       four high on a crystal that no bench here uses, because Rn was read
       before the XT bias settled (case M3).
     - medium
     - Rn read on stairs held 12 to 25 us, each record from its own code's
       operating point. The bias is still not fully settled (0.1 to
       0.3 ohm at ss_cold), and the trips are read without the squarer's
       load on the bias lines, so the model stays one code high at ss_cold
       after three attempts (design notes, note 55). The held-out crystal
       was not rerun.
     - Rows ``model_amplitude`` and ``model_code``: 7.72 % and one code
       at ss_cold, 0.84 % and 1.00 % with no code error at tt and ff_hot.
   * - X15
     - ``make crossings`` exited 2. The trip bench's ramp could not reach
       the trips at the passive crossings, and at ff_hot_high the model's
       trip deck found no comparator edge, so the calibration bench failed
       although the transistors locked at code 18 (0.854 V).
     - medium
     - The trip bench ramps fast to find the trip and then reads it on a
       slow ramp from 0.15 V below, so it covers 0.46 to 1.02 V. The model's
       curves are at codes 8 and 18, and its trip record spans 0.39 to
       1.02 V.
     - ``make crossings`` at commit fe3a023 ran to its end and exited 2 on
       two missed rows, ``xtb_valley`` and ``model_code`` at ff_hot_high
       (the model locks code 16, the transistors 18). The trip bench reads
       0.550 and 0.878 V at the passive crossings, and the calibration bench
       ran at both (section 5). The crossings stay pending.

The threshold budget of the plan, with the hysteresis booked, is listed in
the table below. The lock lies at or above the falling trip, because a code
that is reached from above keeps ``above`` high until the amplitude falls
below it, and below the rising trip plus one code.

.. list-table::
   :header-rows: 1
   :widths: 50 25

   * - Contribution
     - Spread of the lock
   * - res_high_po corner and tc1 against d, ss_cold
     - +4.5 %
   * - res_high_po corner and tc1 against d, ff_hot
     - -4 %
   * - Reference copy mismatch and drain voltage
     - +-3 %
   * - Follower matching and valley ripple
     - +-3 %
   * - Comparator offset
     - +-2 %
   * - Comparator hysteresis (falling trip below the rising one)
     - 0 to -9 %
   * - Quantisation
     - 0 to +12 %
   * - Decision before the envelope settles
     - -0.3 %

With the hysteresis the lowest lock falls from 0.61 to 0.56 V peak to peak,
while the highest stays at 0.88 V, so every lock remains inside the 0.5 to
1.0 V of row ``amplitude_locked``. The locks of the named run are 0.679, 0.656 and 0.703 V at tt,
ss_cold and ff_hot, and ``make crossings`` locked at 0.583 and 0.853 V at
the passive crossings (section 5).
