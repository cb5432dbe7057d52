<!-- ----------------------------------------------------------------------------
README.md    diaxtal, self-calibrating 12 MHz crystal oscillator
----------------------------------------------------------------------------- -->

# diaxtal

diaxtal is a self-calibrating 12 MHz Pierce crystal oscillator macro on SKY130 for automotive and industrial microcontrollers. It runs from 1.7 to 1.9 V and from -40 to 125 C. A current-starved CMOS inverter drives the crystal between the pins XT and XTB, and a 5-bit PMOS current DAC sets its bias current. After power-up the macro starts the crystal at full current (code 31). A successive-approximation calibrator then searches for the lowest code that still holds the XT amplitude above a threshold of 0.70 V peak to peak, and keeps it. A squarer turns XT into the output clock.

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

The figures below come from `signoff run signoff/diaxtal.toml` on the schematic at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, high resistors and capacitors) and ff_hot (ff, 1.9 V, 125 C, low resistors and capacitors), made by `.ci/run` in a clean clone. Its verdict was SIGNOFF OPEN: every row that failed stands in `signoff/pending`. No block is drawn yet, so no figure comes from an extracted layout, and the model is not built, so none comes from the model. The worst value over the corners is given, and the locked rows of the specification come first.

| Row | Limit | Figure | Where | Source | Status |
|---|---|---|---|---|---|
| margin_max, code 31, real crystal (.ac) | at least 5 | 10.0 (10.0 to 14.9) | ss_cold at 125 C | schematic | met on the schematic, pending on the extracted core |
| margin_locked, locked code, real crystal (.ac) | at least 2 | 4.28 (4.28 to 5.24) | ff_hot | schematic | met |
| amplitude_locked, XT after calibration | 0.5 to 1.0 V | 0.685 V (0.685 to 0.703) | ss_cold | schematic, whole circuit | met |
| supply_current after calibration | at most 60 uA | 28.6 uA | tt | schematic, whole circuit | met |
| duty_cycle, with 20 mismatch samples | 45 to 55 % | 47.3 % (47.3 to 51.4) | ss_cold, 1.0 V, sample 11 | schematic | met on the schematic, pending on the extracted core |
| frequency_shift over temperature and supply, codes 8, 16, 31 | at most 10 ppm | 3.01 ppm | ss_cold | schematic | met |
| model_amplitude, model against transistors | at most 15 % | none | | model | pending, model not built |
| model_code, model against transistors | at most 1 LSB | none | | model | pending, model not built |
| calibrates_typical | done = 1 | 1 (code 11) | tt | schematic, whole circuit | met |
| calibrates | done = 1 | 1 (codes 10, 11, 12) | every corner | schematic, whole circuit | met |
| frequency_error on the scaled arm | at most 1 % | 0.176 % | ss_cold | schematic, whole circuit | met |
| loop_phase_margin, amplifier and squarer loops | at least 60 deg | 91.2 deg (91.2 to 104.7) | ff_hot at -40 C | schematic | met |
| startup_time to 0.5 V peak to peak | at most 50 us | 9.5 us | ss_cold | schematic | met |
| logic_bench, logic_reset | 0 | none | | logic | pending, not built |
| flow_setup_slack, flow_hold_slack, flow_violations | at least 0 ns, 0 | none | | flow | pending, not built |
| margin_20mhz (stretch) | at least 3 | 7.04 | ss_cold | schematic | met |
| clock_start, clk_out steady from power-up | at most 50 us | 9.34 us | ss_cold | schematic | met (project row) |
| squarer_clock_start, squarer alone | at most 50 us | 7.74 us | ss_cold | schematic | met (project row) |
| duty_settled, input drift in the duty window | -1 to 1 mV | -0.023 to 0.014 mV | | schematic | met (project row) |
| threshold, trip amplitude | 0.55 to 0.83 V | 0.687 to 0.703 V | | schematic | met (project row) |
| replica_tracking after a code step | at most 6 us | 3.17 us | ss_cold | schematic | met (project row) |
| comparator_range, highest common mode | at least 1.5 V | 1.598 V | | schematic | met (project row) |
| swing_code31, settled XT at code 31 | at least 0.84 V | 1.17 V | ff_hot | schematic | met (project row) |
| xtb_valley, lowest XTB at code 31 | at least 0.05 V | -0.057 V (-0.057 to -0.044) | ss_cold | schematic | pending (project row) |
| dac_full_scale, code 31 into the amplifier | at least 30 LSB | 26.5 LSB (26.5 to 30.9) | ss_cold | schematic | pending (project row) |

The calibration locked as listed in the table below (bench `calibration`, scaled arm, from a supply ramp with reset released at 2 us).

| Corner | Code | XT amplitude | Supply current | Frequency error | done at | Margin at the code |
|---|---|---|---|---|---|---|
| tt | 11 | 0.703 V | 28.6 uA | 0.163 % | 321 us | 4.91 |
| ss_cold | 10 | 0.685 V | 26.0 uA | 0.176 % | 289 us | 5.24 |
| ff_hot | 12 | 0.695 V | 33.0 uA | 0.132 % | 289 us | 4.28 |

## 2. Blocks

Every analog leaf is one hand-written SPICE subcircuit in `netlist/`, on nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po, with sky130_fd_sc_hd cells where a block names one. `netlist/diaxtal_core.spice` joins the leaves. The leaves are listed in the table below.

| Cell | Ports | Design |
|---|---|---|
| diaxtal_amplifier | xt xtb idac vdd vss | NMOS gain device, W/L 40 at L 1, and a PMOS at L 0.15 in its own well, fed at its source from the DAC with no bypass |
| diaxtal_pseudo_resistor | a b vdd vss | Five nfet_01v8 of W 0.5 and L 20 in series with their gates on vdd, 1 to 8 Mohm |
| diaxtal_dac | iref code4..code0 idac pbias nbias vdd vss | Reference diode, 31 PMOS units of 1 uA in binary segments with series switches, pbias and nbias outputs |
| diaxtal_detector | xt valley replica pbias nbias vdd vss | PMOS valley follower with a 1.57 pF hold capacitor, matched follower on the XT mean through a 1.5 us low-pass |
| diaxtal_comparator | valley replica above pbias nbias vdd vss | NMOS pair whose sources are joined by a 205 kohm res_high_po that carries 1 uA, folded output, small hysteresis |
| diaxtal_squarer | xt clk_out pbias nbias vdd vss | 1 pF coupling into a current-limited NMOS stage biased from a non-switching replica, into sky130_fd_sc_hd__clkbuf_1 |

The calibrator is `rtl/diaxtal_calibrator.sv`. It runs in ngspice through d_cosim with Verilator, from the wrapper `rtl/diaxtal_calibrator_cosim.sv`, and `benches/conditions/calibrator.spice` places it with its bridges and one sky130_fd_sc_hd__buf_1 per code bit. Its ports are listed in the table below.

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

## 3. Benches

The benches are ngspice decks in `benches/`, with the bench conditions in `benches/conditions/`. The calibration bench is the script `tools/calibration.py`, which writes and runs its own decks. Post-processing of the decks is in `tools/measure.py` and `tools/diaxtal/`. The benches are listed in the table below.

| Bench | What it runs |
|---|---|
| margin | .ac at code 31, real crystal, motional arm replaced by a test current, at -40, 27 and 125 C |
| margin20 | the same with the 20 MHz crystal |
| pulling | .ac at codes 8, 16 and 31 over -40, 27, 125 C and 1.7, 1.9 V, frequency where the loop reactance cancels |
| stability | loop gain of the amplifier's self-bias loop (broken at its gate) and of the squarer's replica loop, code 31, motional arm open |
| startup | power-up at code 31 on the scaled arm, 60 us |
| squarer_startup | the squarer alone from power-up with 0.5 V peak to peak at XT |
| duty | XT driven by a sine of 0.5 and 1.0 V peak to peak through the pin network, squarer with its load, 20 mismatch samples |
| calibration | whole circuit from a supply ramp on the scaled arm with the calibrator in d_cosim, until one wait after `done`, then .ac on the real crystal at the locked code |
| dac | DAC current and headroom at codes 1 and 31 into the self-biased amplifier |
| sensing | detector and comparator with a slowly growing XT amplitude, trip amplitude and follower levels |
| tracking | detector with a step of XT amplitude and mean as at a code change |
| common_mode | comparator alone over its input common mode |

The scaled arm keeps rk (12 ohm) and C0 (4 pF) of the real crystal, with Lk 31.8 uH (Q 200 at 12 MHz) and Ck 9.62 pF, so its envelope settles in microseconds. The real crystal is Lk 24 mH, Ck 7.368 fF, rk 12 ohm and C0 4 pF. Each pin has a 1.5 pF pad, a 1 nH and 0.1 ohm lead, 1.0 pF of pin and trace, and a 15 pF board capacitor with 0.2 ohm. The reference is 1 uA sunk from iref with 100 Mohm and 1 pF. The clock is 1 MHz with 5 ns edges through a sky130_fd_sc_hd__buf_1. The output is loaded by one sky130_fd_sc_hd__clkbuf_4 input and 50 fF.

## 4. Set-up and use

The project needs the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice 45 with d_cosim, Verilator, Icarus Verilog, Python 3 with numpy and pytest, and the sign-off tool `signoff`. `signoff` is the project's sign-off: it runs every bench at the corners of `signoff/diaxtal.limits.toml` and judges each figure. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

On a fresh machine two commands do all the set-up. The first runs the main job, the calibration of the whole circuit at typical, and prints the locked code, amplitude and supply current:

    make calibrate

The second builds what the tests need and passes them (the measurement code's tests in pytest, the calibrator's lint and its self-checking testbench in Icarus):

    make test

`make sim BENCH=margin CORNER=ss_cold` runs one bench at one corner, `make signoff` runs the whole sign-off, and `.ci/run` does all of it from a clean clone.

## 5. CPU time

Each ngspice run uses one thread. The times below are the wall time of each run in the `signoff run` that `.ci/run` made in a clean clone on 8 cores, where runs go side by side, so they are close to their CPU time. The whole of `.ci/run` took 21 minutes of wall time and 118 minutes of CPU.

| Bench | Runs | Each | Total |
|---|---|---|---|
| calibration | 3 | 18.1 to 20.7 min | 58 min |
| duty | 123 | 16 to 36 s | 46 min |
| startup | 3 | 122 to 130 s | 6.3 min |
| sensing | 3 | 49 to 59 s | 2.6 min |
| squarer_startup | 3 | 33 to 52 s | 2.0 min |
| common_mode | 3 | 23 to 29 s | 1.3 min |
| tracking | 3 | 12 to 16 s | 0.7 min |
| pulling | 3 | 7 to 10 s | 0.5 min |
| stability | 9 | 2 to 3 s | 0.3 min |
| margin | 9 | 1 to 2 s | 0.2 min |
| dac, margin20 | 4 | 1 to 2 s | 0.1 min |

## 6. Open items

Everything that is not met or not built yet stands in `signoff/pending`, which CI prints. The design notes are in `doc/design_notes.rst`, and the review of the plan with the run that covers each case is in `doc/design_review.rst`.
