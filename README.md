<!-- ----------------------------------------------------------------------------
README.md    diaxtal, self-calibrating 12 MHz crystal oscillator
----------------------------------------------------------------------------- -->

# diaxtal

diaxtal is a self-calibrating 12 MHz Pierce crystal oscillator macro on SKY130 for automotive and industrial microcontrollers. It runs from 1.7 to 1.9 V and from -40 to 125 C. A current-starved CMOS inverter drives the crystal between the pins XT and XTB, and a 5-bit PMOS current DAC sets its bias current. After power-up the macro starts the crystal at full current (code 31). A successive-approximation calibrator then searches for the lowest code that still holds the XT amplitude above a threshold of 0.70 V peak to peak, and keeps it. A squarer turns XT into the output clock. The amplifier, pseudo-resistor, DAC, detector, comparator and squarer are drawn in Magic and signed off on their extracted netlists.

```
              iref (1 uA sunk by the bench)
                 |
           +-----v------+  pbias, nbias to every block
           |    dac     |-----------------------------+
           | 31 x 1 uA  |                             |
           +-----+------+                             |
      code[4:0]  | idac (PMOS source, no bypass)      |
   +-------------+                                    |
   |       +-----v------+        +-------------+      |
   |  XT o-+ amplifier  +-o XTB  |   squarer   |      |
   |    |  +------------+   |    | AC coupled  +--> clkbuf --> clk_out
   |    |                   |    +------^------+
   |    +--[ pseudo_resistor ]--+       | XT
   |    |                               |
   |    +--> detector: valley, replica of mean --> comparator --> above
   |                                       (offset: Iref copy in res_high_po)
   +--- calibrator (SystemVerilog SAR, low-frequency clock) <-- above
```

## 1. Results

The figures below come from `.ci/run` in a clean clone of commit 8bbd01b on 8 cores, which ran `signoff run` on every configuration in `signoff/` and exited 0 after 12 minutes. The main configuration `signoff/diaxtal.toml` ended SIGNOFF OPEN, with its one failed row on the pending list, and each drawn block's own configuration, the comparator's included, ended SIGNOFF PASS. That clone did not sit beside the locked limits that the project's copies are compared with, so its lock check printed not applicable. In the column Source, "extracted core" means that the six drawn leaves were simulated as Magic extracted them, with their wiring capacitance, while the kit's standard cells were simulated from their schematics (signoff therefore prints such rows as met on the schematic). "Extracted block" means the block alone, extracted. "Model" means the real-number model against the transistors at the same corner, "logic" the calibrator around the model in Icarus, and "flow" the routed calibrator. The worst value over the corners and samples is given, and the locked rows of the specification come first.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| margin_max, code 31, real crystal (.ac) | at least 5 x rk | 10.063 x rk (10.063 to 14.227) | tt temp=125 | extracted core | met |
| margin_locked, locked code, real crystal (.ac) | at least 2 x rk | 4.324 x rk (4.324 to 4.852) | ff_hot | extracted core | met |
| amplitude_locked, XT after calibration | at least 0.5, at most 1 V | 0.656 V (0.656 to 0.703) | ss_cold | extracted core, whole circuit | met |
| supply_current after calibration (tt) | at most 60 uA | 22.9 uA | tt | extracted core, whole circuit | met |
| duty_cycle, 20 mismatch samples | at least 45, at most 55 % | 46.526 % (46.526 to 52.075) | ff_hot vpp=0.5 sample 17 | extracted core | met |
| frequency_shift, codes 8, 16, 31 | at most 10 ppm | 3.229 ppm (0.387 to 3.229) | ss_cold | extracted core | met |
| model_amplitude, model against transistors, scaled arm | at most 15 % | 7.72 % (0.84 to 7.72) | ss_cold | model | met |
| model_code, model against transistors, scaled arm | at most 1 LSB | 1 LSB (0 to 1) | ss_cold | model | met |
| calibrates_typical | at least 1 | 1 | tt | extracted core, whole circuit | met |
| calibrates | at least 1 | 1 at every corner | | extracted core, whole circuit | met |
| frequency_error on the scaled arm | at most 1 % | 0.178 % (0.060 to 0.178) | ss_cold | extracted core, whole circuit | met |
| loop_phase_margin, amplifier and squarer loops | at least 60 deg | 90.9 deg (90.9 to 104.8) | ff_hot temp=125 | extracted core | met |
| startup_time to 0.5 V peak to peak on the scaled arm | at most 50 us | 10.83 us (10.33 to 10.83) | tt | extracted core | met |
| logic_bench, failed cases of the logic bench | at most 0 | 0 of 15 |  | logic | met |
| logic_reset, unknown outputs after reset | at most 0 | 0 |  | logic | met |
| flow_setup_slack, slow and fast corners, 5 % derate | at least 0 ns | 13.44 ns | slow | flow | met |
| flow_hold_slack, slow and fast corners, 5 % derate | at least 0 ns | 0.158 ns | fast | flow | met |
| flow_violations, routing and antenna | at most 0 | 0 |  | flow | met |
| margin_20mhz (stretch) | at least 3 x rk | 6.734 x rk | ss_cold | extracted core | met (stretch) |
| duty_cycle_spread, 3 sigma of 20 samples (project) | at least 45, at most 55 % | 45.546 % (45.546 to 52.762) | ss_cold vpp=0.5, 3sigma of 20 samples | extracted core | met |
| margin_locked_drift, -40 to 125 C at the held code (project) | at least 2 x rk | 3.334 x rk (3.334 to 4.324) | ss_cold | extracted core | met |
| threshold_mismatch, 20 samples (project) | at least 0.55, at most 0.83 V | 0.733 V (0.651 to 0.733) | ff_hot sample 5 | extracted core | met |
| threshold, trip amplitude (project) | at least 0.55, at most 0.83 V | 0.710 V (0.681 to 0.710) | ff_hot | extracted core | met |
| clock_start, clk_out steady from power-up on the scaled arm (project) | at most 50 us | 10.45 us (9.77 to 10.45) | tt | extracted core | met |
| squarer_clock_start, squarer alone (project) | at most 50 us | 8.33 us (6.99 to 8.33) | ss_cold | extracted core | met |
| duty_settled, input drift in the duty window (project) | at least -1, at most 1 mV | 0.332 mV (0.224 to 0.332) | tt | extracted core | met |
| replica_tracking after a code step (project) | at most 6 us | 3.25 us (2.42 to 3.25) | ss_cold | extracted detector and comparator | met |
| comparator_range, highest common mode (project) | at least 1.5 V | 1.598 V | ss_cold | extracted comparator | met |
| swing_code31, settled XT at code 31 (project) | at least 0.84 V | 1.172 V (1.172 to 1.388) | ff_hot | extracted core | met |
| xtb_valley, lowest XTB at code 31 (project) | at least 0.05 V | -0.0536 V (-0.0536 to -0.0442) | ss_cold | extracted core | missed, pending |
| dac_full_scale, code 31 into the amplifier (project) | at least 30 LSB | 30.22 LSB (30.22 to 30.95) | ss_cold | extracted core | met |
| resistor_noise, res_high_po noise in .noise over 4kT/R (project) | 0.9 to 1.1 | 1.000 at every corner | | schematic resistor | met |

The calibration locked at every corner of that run, as listed in the table below (bench `calibration`, extracted core, whole circuit on the scaled arm, then .ac on the real crystal at the locked code, and the model at the same corner). Every search took the same number of waits and raised `done` at 289.1 us.

| Corner | Code | XT | Supply current | Margin at the code | Lowest margin, -40 to 125 C | Model's code | Model's XT | Model's trips, rising and falling |
|---|---|---|---|---|---|---|---|---|
| tt | 10 | 0.679 V | 22.9 uA | 4.56 | 3.66 | 10 | 0.673 V | 0.696, 0.670 V |
| ss_cold | 9 | 0.656 V | 21.1 uA | 4.85 | 3.33 | 10 | 0.707 V | 0.671, 0.646 V |
| ff_hot | 12 | 0.703 V | 27.7 uA | 4.32 | 4.32 | 12 | 0.710 V | 0.699, 0.669 V |

With the real crystal (Lk 24 mH, `wait_log2` = 10 at 32.768 kHz) the model locked on the same code as on the scaled arm at each corner. It calibrated in 281 ms at tt and ss_cold and in 344 ms at ff_hot, where the check at code 11 failed and the code was raised to 12 (figure `calibration_time_ms`, model).

Four planted faults were caught in the same run, as listed in the table below. Each is a patch of a copy, and its first lines say that it is a deliberate test bug.

| Fault | Slip | Caught by |
|---|---|---|
| `amplifier_narrow_nmos` | the amplifier's NMOS narrowed, in the layout script and the schematic | row margin_max, 4.07 x rk (ss_cold, 125 C) |
| `dac_unit_open` | one unit of the code-16 group drawn without its drain contact | LVS of the DAC configuration |
| `dac_unit_short` | one unit of the code-8 group drawn at L 1, in the layout script and the schematic | row dac_dnl of the DAC configuration, 1.34 to 1.85 LSB |
| `calibrator_short_wait` | the wait timer one bit short | row logic_bench, 15 of 15 cases failed |

The DAC fault that moves a figure of the model was also run through the model's own block runs outside CI, at tt: the model's lock moved from code 10 to code 8 (design notes, note 46). It is not aimed at the calibration bench, which would rerun at every corner.

## 2. Blocks

Every analog leaf is one hand-written SPICE subcircuit in `netlist/`, on nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po. `netlist/diaxtal_core.spice` joins the leaves and places the sky130_fd_sc_hd__clkbuf_1 output buffer after the squarer. It carries estimates of 5 to 25 fF for the wires between the leaves (xt, xtb, idac, pbias, nbias, valley, replica and above) and of 10 fF for the route to the buffer, which the assembled macro's extraction will replace. The buffer is a kit cell, so it stays with the standard cells rather than inside a drawn analog leaf. The leaves are listed in the table below, with the area and wiring capacitance of each drawn block from the same run.

| Cell | Ports | Design | Area | Wiring |
|---|---|---|---|---|
| diaxtal_amplifier | xt xtb idac vdd vss | NMOS gain device, W/L 40 at L 1, and a PMOS of W 160 at L 0.15 in weak inversion, in its own well on the DAC node, with no bypass | 552 um2 | 99 fF |
| diaxtal_pseudo_resistor | a b vdd vss | Five nfet_01v8 of W 0.5 and L 20 in series with their gates on vdd, about 1.3 Mohm with XT at 0.45 V | 296 um2 | 35 fF |
| diaxtal_dac | iref code4..code0 idac pbias nbias vdd vss | Reference diode and 31 PMOS units of 1 uA (W 8, L 2) in binary segments with series switches, pbias and nbias outputs | 2,860 um2 | 443 fF |
| diaxtal_detector | xt valley replica pbias nbias vdd vss | PMOS valley follower (W 40, L 0.45) with a 1.57 pF hold capacitor, matched follower on the XT mean through a 1.5 us low-pass | 6,189 um2 | 342 fF |
| diaxtal_comparator | valley replica above pbias nbias vdd vss | NMOS pair whose sources are joined by a 205 kohm res_high_po, the replica device's current compared in a folded node with one pbias copy of 16 reference units, small hysteresis from the valley side, and a weak keeper (L 4) that latches the decision stage | 7,908 um2 | 509 fF |
| diaxtal_squarer | xt out gate trip pbias nbias vdd vss | 1 pF coupling into a current-limited NMOS stage biased from a non-switching replica stage, whose input (gate) and output (trip) are joined in the core | 4,655 um2 | 240 fF |

The calibrator is `rtl/diaxtal_calibrator.sv`. It runs in ngspice through d_cosim with Verilator, from the wrapper `rtl/diaxtal_calibrator_cosim.sv`, and `benches/conditions/calibrator.spice` places it with its bridges and one sky130_fd_sc_hd__buf_1 per code bit. The wrapper prints one line each time the code, `done` or `fail` changes. The calibrator's ports are listed in the table below.

| Port | Width | Direction | Description |
|---|---|---|---|
| clk | 1 | in | Low-frequency clock, 1 MHz in the benches |
| rst_n | 1 | in | Asynchronous reset, sets code 31 |
| above | 1 | in | Comparator output, synchronised by two flip-flops |
| wait_log2 | 4 | in | Wait per trial is 2^wait_log2 clock cycles (5 in the benches) |
| code | 5 | out | DAC code |
| done | 1 | out | Search finished on a code that holds |
| fail | 1 | out | No amplitude held in the start-up window, or code 31 failed its check |

A wait passes when the synchronised `above` is high on each of its last four cycles. The start-up window is four waits. Each trial clears one bit from the MSB down and keeps it cleared only if its wait passes, and a failed trial restores the bit and waits once more. A check wait after the LSB raises the code by one if it fails. `fail` is set, and `done` stays low, if code 31 fails its check.

## 3. Layout

Each drawn block is one Magic Tcl script in `layout/`, which places the kit's own device generators and wires them by hand. `make layout` writes the GDS under `build/gds/`. The matching that each block needs is listed in the table below.

| Block | Arrangement |
|---|---|
| diaxtal_amplifier | NMOS as one four-finger device in a p-tap ring on vss, which collects the charge that XTB injects below ground, PMOS as eight single-finger devices in one well on idac with an n-tap above and below the row |
| diaxtal_pseudo_resistor | Five devices in a row with one substrate tap strip |
| diaxtal_dac | 9 by 7 array of W 8, L 2 units with a ring of dummies, the LSB unit at the centre and each segment placed symmetrically about it, the reference diode and the nbias source beside the centre, an n-tap ring around the array |
| diaxtal_detector | The followers split in halves in wells of their own, placed dummy, A, B, B, A, dummy, between the three equal MIM capacitors and the three snaked filter resistors |
| diaxtal_comparator | Input pair split in halves, placed dummy, replica, valley, valley, replica, dummy in one deep n-well, each half in an isolated p-well of its own tied to its source, the 16 units of the fold copy in a 4 by 4 Latin square with dummy columns so that its four strings share one centroid, the offset and filter resistors as snakes |
| diaxtal_squarer | Main gain device in two halves on either side of the replica device, with dummies, loads in one row with the replica pair in the middle, the snaked 2.5 Mohm resistor under the capacitors, the trip reference on met3 and met2 clear of the stage track |

The picture below shows the six blocks side by side. It is made by `make figures` from the GDS.

![Drawn core](doc/figures/drawn_core.png)

Each block has a configuration of kind analog, `signoff/diaxtal_BLOCK.toml`, with DRC in the kit's KLayout deck and Magic's full rules, LVS by netgen, extraction, and one row on the block alone with 20 fixed-seed mismatch samples at each corner. The rows are listed in the table below.

| Block | Row | Limit | Worst of 60 samples (or 180) | Reason |
|---|---|---|---|---|
| amplifier | gm at the trip point with the code-31 current from the DAC, -40 to 125 C | at least 226 uS | 456 uS (tt, 125 C) | margin 5 over rk at code 31, with gm_crit 45 uS |
| pseudo-resistor | small-signal resistance at rest and with XTB at either extreme | at least 0.9 Mohm | 1.30 Mohm (ss_cold) | its loss across the pins stays under 0.1 rk |
| dac | worst DNL over the 32 codes at the amplifier's code-31 voltage | at most 0.5 LSB | 0.28 LSB (ss_cold) | lock stays under 1.0 V peak to peak, steps stay monotonic |
| detector | valley minus replica at equal DC inputs | within 10.5 mV | 4.25 mV (ss_cold) | half of the 3 % of the threshold given to follower matching |
| comparator | replica minus valley at which above rises | 198.5 to 263 mV | 206.4 mV (ff_hot) | I R of 0.23 V with the comparator's lines of the threshold budget: resistor corner, reference copy and offset |
| squarer | input level of the stage's crossing less the replica trip | within 15 mV | -8.96 mV (ff_hot) | the trip-error share of the 45 to 55 % duty budget |

Each of these configurations ended SIGNOFF PASS in the run named in section 1, with no DRC violation and an LVS match. The two planted faults of the DAC were caught in the same run (section 1).

## 4. Benches

The benches are ngspice decks in `benches/`, with the bench conditions that they include in `benches/conditions/`. The calibration bench is the script `tools/calibration.py`, which writes and runs its own decks. Every deck's post-processing goes through `tools/measure.py`. The benches of the main configuration are listed in the table below.

| Bench | What it runs |
|---|---|
| margin | .ac at code 31, real crystal, motional arm replaced by a test current, at -40, 27 and 125 C |
| margin20 | the same with the 20 MHz crystal |
| pulling | .ac at codes 8, 16 and 31 over -40, 27, 125 C and 1.7, 1.9 V, frequency where the loop reactance cancels, gm of a second amplifier at the same code, and a diode of the bench that shows each temperature step |
| stability | loop gain of the amplifier's self-bias loop (broken at its gate) and of the squarer's replica loop (opened between its ports trip and gate), code 31, motional arm open |
| startup | power-up at code 31 on the scaled arm, 60 us |
| squarer_startup | the squarer alone from power-up with 0.5 V peak to peak at XT |
| duty | XT driven by a sine of 0.5 and 1.0 V peak to peak through the pin network, started at its peak from the operating point at its mean, squarer with its buffer and load, 20 mismatch samples |
| calibration | whole circuit from a supply ramp on the scaled arm with the calibrator in d_cosim, until one wait after `done`, then .ac on the real crystal at the locked code, at the corner's temperature and at -40, 27 and 125 C, and the phase-noise estimate of `tools/phase_noise.py` at the locked code and amplitude (.noise across the crystal pins, and from 10 Hz to 1 MHz of the DAC current and the XT bias); the duty of clk_out and the second harmonic at XT in the locked window; beside the transient, the model's block runs at the same corner, then the calibrator around the model in Icarus on the scaled arm and on the real crystal (section 4.1) |
| dac | DAC current and headroom at codes 1 and 31 into the self-biased amplifier |
| sensing | detector and comparator with a slowly growing and falling XT amplitude, trip amplitudes and follower levels |
| trip | the rising trip alone, found on a fast ramp from 0.46 V and read on a slow ramp from 0.15 V below it, 20 mismatch samples |
| tracking | detector with a step of XT amplitude and mean as at a code change |
| common_mode | comparator alone over its input common mode |
| resistor_noise | .noise of one res_high_po against 4kT/R of its own resistance |
| logic | the calibrator around the model in Icarus, 15 self-checking cases and the reset test (`tools/logic_bench.py`), once |
| flow | the calibrator through the stock OpenROAD flow for sky130hd at the slow and fast corners with a 5 % derate (`flow/run_flow.sh`), once |

The scaled arm keeps rk (12 ohm) and C0 (4 pF) of the real crystal, with Lk 31.8 uH (Q 200 at 12 MHz) and Ck 9.62 pF, so its envelope settles in microseconds. The real crystal is Lk 24 mH, Ck 7.368 fF, rk 12 ohm and C0 4 pF. Each pin has a 1.5 pF pad, a 1 nH and 0.1 ohm lead, 1.0 pF of pin and trace, and a 15 pF board capacitor with 0.2 ohm. The reference is 1 uA sunk from iref with 100 Mohm and 1 pF. The clock is 1 MHz with 5 ns edges through a sky130_fd_sc_hd__buf_1. The output is loaded by one sky130_fd_sc_hd__clkbuf_4 input and 50 fF.

The real-number model `rtl/diaxtal_model.sv` follows the crystal's envelope A (XT peak to peak) as dA/dt = A (Rn(I, A) - rk) / (2 Lk), where Rn is the negative resistance that the amplifier presents to the motional arm at DAC current I. The comparator output rises when the lagged amplitude passes the rising trip and falls below the falling trip. The model takes its parameters from block runs that the calibration bench makes at its own corner, beside the transistor transient, as listed in the table below. No parameter is typed in.

| Parameter | Block run (`tools/diaxtal/model.py`) |
|---|---|
| DAC current at each code | .op of the DAC into the self-biased amplifier through a probe |
| Rn against amplitude at codes 8 and 18 | whole macro with pins, C0 of the crystal file and the real DAC, a 12 MHz sine current between the board pins in place of the motional arm, one record a code from its own operating point: 3 us at 0.04 V peak to peak for the small-signal value, then stairs near 0.50, 0.62, 0.74 and 0.86 V held 12 to 25 us so that the bias of XT settles; Rn = -Re(V1/I1) of the fundamentals over the last 3 us of each stair |
| XT mean against amplitude | the same records, at the DAC current where Rn equals rk |
| Rising and falling trips | detector and comparator with XT ramped from 0.39 to 1.02 V at 30 and 10 mV/us about the XT mean of the Rn records, each edge extended to a slope of zero |
| Detector lag | the trip record, delay of `above` after a step of amplitude |
| Start amplitude | the crystal's thermal energy, kT in Lk |

The calibrator's own RTL then runs around the model in Icarus (`benches/calibration_model.sv`), first on the scaled arm with the bench's clock and wait, to compare the locked code and amplitude with the transistors', and then on the real crystal with `wait_log2` = 10 at 32.768 kHz for the calibration time. The bias of XT keeps the amplitude's history for 12 to 35 us, so Rn depends on how the amplitude was reached. Six schedules were tried (design notes, notes 41 and 55), and the held stairs still leave the model one code high at ss_cold.

The logic bench `tools/logic_bench.py` compiles the calibrator with the model and the self-checking testbench `benches/logic/diaxtal_logic_tb.sv`, whose 15 cases run on the model parameter files in `tests/cases/logic/`. Each case checks the code held in every wait and the cycle at which `done` or `fail` rises. A second calibrator is driven with unknown and random inputs through reset, and every unknown output bit after reset is counted. The flow script `flow/run_flow.sh` runs the stock OpenROAD flow under `$FLOW_HOME` on the calibrator for sky130hd with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty files, a 5 % derate on cell and net delays, and a 20 ns clock, the 50 MHz limit of the calibrator's clock and 50 times the 1 MHz bench clock. `tools/flow_report.py` reads the slack, the routing and antenna violations, the cell count, area and power from the flow's final reports.

## 5. Set-up and use

The project needs the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice 45 with d_cosim, Verilator, Icarus Verilog, Magic, netgen and KLayout, the stock OpenROAD flow under `$FLOW_HOME` (with python3-yaml), Python 3 with numpy, pytest and matplotlib, and the sign-off tool `signoff`. `signoff` is the project's sign-off: it runs every bench at the corners of the locked limits and judges each figure, and for a drawn block it also runs DRC, LVS and extraction. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

On a fresh machine two commands do all the set-up. The first runs the main job, the calibration of the whole circuit at typical (tt, 1.8 V, 27 C). It first extracts the drawn leaves (`signoff extract`, seconds) and prints the netlist that each leaf came from. It then prints the calibrator's code as each trial is decided and then the locked code, amplitude, supply current and margins, and it fails if the search does not lock:

    make calibrate

The second builds what the tests need and passes them (the tests of the measurement code and of the flow report reader in pytest, the calibrator's lint and its own testbench in Icarus, and the logic bench around the model with the tests of its reader):

    make test

`make sim BENCH=margin CORNER=ss_cold` runs one bench at one corner, `make signoff` runs every configuration side by side and prints each verdict, `make crossings` runs the crossings of the ranges outside CI, `make flow` runs the OpenROAD flow alone, `make logic-bench` the logic bench, `make figures` redraws the layout picture, `make curves` runs the margin against code and redraws its plot, `make curve-figures CURVE_RUN=...` redraws the other plots from a sign-off run, and `.ci/run` does all of it from a clean clone.

## 6. CPU time

Each ngspice run uses one thread. `.ci/run` in the clean clone named in section 1 took 12 minutes of wall time (721 s) and 88 CPU-minutes (5,280 s of user and system time of all its processes, from `/usr/bin/time`). All seven configurations run at once on 8 cores, and the six block configurations run at a lower priority (`nice`). The times below are the wall time of each run in that clone, from the run folder's first file to its last, so a run that waited for a core counts its wait too. A run of the main configuration is close to its CPU time, while a block run mostly waited: each block run takes 0.15 to 2.2 CPU-s alone (design notes, note 50).

| Configuration | Bench | Runs | Each | Total |
|---|---|---|---|---|
| diaxtal | calibration, with the model's block runs and the phase-noise estimate | 3 | 671 to 678 s | 34 min |
| diaxtal | duty | 123 | 8 to 18 s | 27 min |
| diaxtal | trip | 60 | 8 to 9 s | 8.7 min |
| diaxtal | startup | 3 | 138 to 160 s | 7.4 min |
| diaxtal | sensing | 3 | 50 to 52 s | 2.6 min |
| diaxtal | flow | 1 | 144 s | 2.4 min |
| diaxtal | squarer_startup | 3 | 37 to 39 s | 1.9 min |
| diaxtal | common_mode | 3 | 28 s | 1.4 min |
| diaxtal | tracking | 3 | 15 s | 0.7 min |
| diaxtal | pulling | 3 | 13 to 15 s | 0.7 min |
| diaxtal | margin, stability | 18 | 1 to 2 s | 0.6 min |
| diaxtal | logic | 1 | 14 s | 0.2 min |
| diaxtal | dac, margin20, resistor_noise | 7 | 0 to 1 s | 0.1 min |
| diaxtal_comparator | offset | 60 | 23 to 64 s | 30 min |
| diaxtal_amplifier | amplifier_gm | 180 | 0 to 20 s | 15 min |
| diaxtal_dac | dac_dnl | 60 | 7 to 22 s | 10 min |
| diaxtal_squarer | trip | 60 | 4 to 11 s | 5.7 min |
| diaxtal_detector | detector_offset | 60 | 1 to 11 s | 3.2 min |
| diaxtal_pseudo_resistor | pseudo_resistor | 60 | 0 to 13 s | 2.1 min |

The calibration transient is the longest run and sets the wall time. The model's block runs at the same corner, about 4.4 CPU-minutes, run in a thread beside it, so they add no wall time (design notes, note 55). The duty bench starts its sine at a peak and settles in 2 us rather than 8 (note 48), and the trip bench finds the trip on a fast ramp and reads it on a short slow one (note 54). Run alone on an idle core, a duty run fell from 14.5 to 8.0 CPU-s and a trip run from 19.8 to 9.3 CPU-s. The faults rerun their rows in copies: the amplifier fault the margin bench, the logic fault the logic bench, and the DAC faults the DAC configuration's LVS and DNL row.

## 7. Open items

Everything that is not met stands in `signoff/pending`, which CI prints. Three items are open. The lowest XTB at code 31 is out of reach with this amplifier, as analysis and three attempts show (design notes, note 16). At the crossings with low or high resistors, run outside CI by `make crossings`, the trip follows the resistor corner (0.550 and 0.878 V), and at ff_hot_high the model locks two codes below the transistors (design review, section 5). The assembled macro, with its modes and high drive range, is not built yet, so its locked limits are copied but no configuration includes them. The comparator's hysteresis is booked in the threshold budget, which puts the lock between 0.56 and 0.88 V peak to peak (design review, section 9). The model's Rn is read on held stairs whose bias has not fully settled, so its amplitude at ss_cold is 7.7 % high and its code one high (note 55). The datasheet is `doc/datasheet.md`, the design notes are in `doc/design_notes.rst`, and the review of the plan with the run that covers each case is in `doc/design_review.rst`.
