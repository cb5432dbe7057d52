<!-- ----------------------------------------------------------------------------
datasheet.md    diaxtal datasheet
----------------------------------------------------------------------------- -->

# diaxtal datasheet

Self-calibrating 12 MHz Pierce crystal oscillator macro, SKY130, 1.7 to 1.9 V, -40 to 125 C.

## 1. Description

diaxtal drives a 12 MHz crystal between the pins XT and XTB and delivers a CMOS clock on clk_out. The amplifier is a current-starved CMOS inverter whose bias current is set by a 5-bit PMOS current DAC in steps of 1 uA. The macro starts the crystal at full current (code 31), which gives a negative-resistance margin of at least 10 times the crystal's motional resistance rk. A successive-approximation calibrator then searches for the lowest code that still holds the XT amplitude above a threshold of 0.70 V peak to peak, and keeps that code. After calibration the macro draws 22.9 uA at typical conditions, including the reference mirror and the output buffer.

The amplitude is sensed as the depth of the XT valleys below the XT mean. A valley follower with a hold capacitor and a matched follower on the filtered XT mean feed a comparator, whose offset is a copy of the reference current in a res_high_po resistor. An AC-coupled, current-limited inverter turns XT into the clock, followed by a sky130_fd_sc_hd__clkbuf_1.

## 2. Block diagram

The macro is built as shown below.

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

## 3. Pins

The analog core (`diaxtal_core`) and the calibrator (`diaxtal_calibrator`) have the pins listed in the table below. The signals code[4:0] and above join the two inside the macro.

| Pin | Direction | Description |
|---|---|---|
| XT | analog | Amplifier input, crystal terminal with its board capacitor C1 |
| XTB | analog | Amplifier output, crystal terminal with its board capacitor C2 |
| iref | analog in | Reference current, 1 uA sunk from the pin |
| clk_out | out | Clock output, sky130_fd_sc_hd__clkbuf_1 |
| clk | in | Low-frequency calibration clock |
| rst_n | in | Asynchronous reset, active low, sets code 31 |
| wait_log2[3:0] | in | Wait per trial, 2^wait_log2 clock cycles |
| done | out | Search finished on a code that holds |
| fail | out | No amplitude held in the start-up window, or code 31 failed its check |
| code[4:0] | internal | DAC code from the calibrator |
| above | internal | Comparator output, XT amplitude above the threshold |
| vdd, vss | supply | 1.7 to 1.9 V |

## 4. Operating conditions

The macro is specified over the conditions in the table below.

| Parameter | Value |
|---|---|
| Supply | 1.7 to 1.9 V |
| Temperature | -40 to 125 C |
| Reference current | 1.0 uA, source impedance 100 Mohm and 1 pF |
| Crystal | 12 MHz, Lk 24 mH, Ck 7.368 fF, rk 12 ohm, C0 4 pF (fs 11.968 MHz, Q 150,400) |
| Each crystal pin | 1.5 pF pad, 1 nH and 0.1 ohm lead, 1.0 pF pin and trace, 15 pF board capacitor with 0.2 ohm |
| Output load | One sky130_fd_sc_hd__clkbuf_4 input and 50 fF |
| Calibration clock | 1 MHz with 5 ns edges in the testbenches |

The worst margin at code 31 falls as 1/rk, since gm_crit grows with rk. From the worst margin_max of the run of section 5 (10.06 x rk at 12 ohm, extracted core), the macro keeps a margin of 5 for motional resistances up to 10.06 x 12 / 5 = 24.1 ohm and a margin of 2 up to 10.06 x 12 / 2 = 60.4 ohm, for a 12 MHz crystal with the pins and C0 above.

A wait must last at least five envelope time constants (2 Lk / rk) of the crystal in use. That is 20 ms for the crystal above, for example wait_log2 = 10 at 32.768 kHz. The testbenches use wait_log2 = 5 at 1 MHz with the scaled arm of section 7.

The corners at which every row of section 5 is judged are listed in the table below.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.7 V | -40 C | high |
| ff_hot | ff | 1.9 V | 125 C | low |

## 5. Characteristics

All figures in this section come from the clean-clone CI run of commit 8bbd01b (`.ci/run`, `signoff run signoff/diaxtal.toml`), which ended SIGNOFF OPEN with its one failed row on the pending list. In the column Source, "extracted core" means that the six drawn blocks were simulated as Magic extracted them, with their wiring capacitance, while the kit's standard cells were simulated from their schematics. "Model" rows compare the real-number model with the transistors at the same corner, "logic" rows come from the calibrator around the model in Icarus, and "flow" rows from the routed calibrator. The worst value over the corners, temperatures and mismatch samples is given.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| margin_max, code 31, real crystal (.ac), -40 to 125 C | at least 5 x rk | 10.06 x rk | tt, 125 C | extracted core |
| margin_locked, locked code, real crystal (.ac) | at least 2 x rk | 4.32 x rk | ff_hot | extracted core |
| amplitude_locked, XT after calibration | 0.5 to 1.0 V pk-pk | 0.656 V | ss_cold | extracted core, whole circuit |
| supply_current after calibration | at most 60 uA | 22.9 uA | tt | extracted core, whole circuit |
| duty_cycle, 20 mismatch samples, 0.5 and 1.0 V pk-pk at XT | 45 to 55 % | 46.53 % | ff_hot, 0.5 V, sample 17 | extracted core |
| frequency_shift, codes 8, 16 and 31, -40 to 125 C, 1.7 to 1.9 V | at most 10 ppm | 3.23 ppm | ss_cold | extracted core |
| model_amplitude, model against transistors | at most 15 % | 7.72 % | ss_cold | model |
| model_code, model against transistors | at most 1 LSB | 1 LSB | ss_cold | model |
| calibrates_typical, search settles on a code | done = 1 | 1 | tt | extracted core, whole circuit |
| calibrates, search settles on a code | done = 1 | 1 at every corner | | extracted core, whole circuit |
| frequency_error on the scaled arm | at most 1 % | 0.178 % | ss_cold | extracted core, whole circuit |
| loop_phase_margin, amplifier and squarer self-bias loops, -40 to 125 C | at least 60 deg | 90.9 deg | ff_hot, 125 C | extracted core |
| startup_time to 0.5 V pk-pk at XT, code 31, scaled arm (section 7) | at most 50 us | 10.83 us | tt | extracted core |
| logic_bench, self-checking bench around the model | 0 failures | 0 of 15 cases | | logic |
| logic_reset, unknown outputs after reset | 0 | 0 | | logic |
| flow_setup_slack, slow and fast corners, 5 % derate | at least 0 ns | 13.44 ns | slow | flow |
| flow_hold_slack, slow and fast corners, 5 % derate | at least 0 ns | 0.158 ns | fast | flow |
| flow_violations after the stock flow | 0 | 0 | | flow |
| margin_20mhz, 20 MHz crystal, code 31 (stretch) | at least 3 x rk | 6.73 x rk | ss_cold | extracted core |

The locked code and amplitude at each corner are shown below. The search locked on code 10, 9 and 12 at tt, ss_cold and ff_hot, and each margin at the locked code stays above 2 x rk.

![Locked code and amplitude at each corner](figures/lock_corners.png)

The duty cycle of clk_out over 20 mismatch samples at each corner is shown below, with XT driven by a sine of 0.5 and 1.0 V peak to peak through the pin network. A small XT amplitude gives the lower duty cycle.

![Duty cycle with mismatch](figures/duty_mismatch.png)

The duty testbench drives XT with a pure sine. The duty cycle of the oscillating core itself is read once at each corner in the calibration testbench, over the window after the lock, as listed in the table below beside the sine of the duty testbench at the same amplitude (`signoff sim` of bench duty at the locked amplitude, no mismatch, on the extracted leaves of commit 8bbd01b). The second harmonic at XT stays well under the 1 % that the duty budget allows, and the core's duty lies within 0.3 % of the sine's.

| Corner | Locked XT | Core's duty | Sine's duty | Second harmonic at XT |
|---|---|---|---|---|
| tt | 0.679 V | 49.21 % | 49.46 % | 0.16 % |
| ss_cold | 0.656 V | 49.01 % | 49.27 % | 0.16 % |
| ff_hot | 0.703 V | 49.27 % | 49.34 % | 0.05 % |

## 6. Calibration sequence

Reset sets code 31, at which the crystal starts. A wait passes when the synchronised comparator output above is high on each of its last four clock cycles. The start-up window is four waits and ends at the first wait that passes. If none passes, fail is asserted. On the crystal of section 4 the start-up was not simulated on transistors, and in the model (section 8, run of section 5) it ends within the first 31.25 ms wait at every corner.

The search then clears one bit at a time from the MSB down. A bit stays cleared only if the wait that follows passes, and a failed trial restores the bit and waits once more before the next trial. After the LSB a check wait runs at the result. If it fails, the code is raised by one and checked again, and fail is asserted if code 31 fails. Otherwise done is asserted and the code is held.

The calibration at tt is shown below (XT envelope as peak to peak per period, and the code and done against time). On the scaled arm every search of the run took the same number of waits and asserted done at 289.1 us.

The calibration time on the real crystal comes from the model (section 8), which runs the calibrator's RTL with the real crystal (Lk 24 mH, rk 12 ohm) and `wait_log2` = 10 at 32.768 kHz, 31.25 ms a wait. At tt and ss_cold the search took nine waits, a start-up wait, five trials, the recovery waits of the failed ones and the check, and asserted done 281 ms after the reset was released (figure `calibration_time_ms` of the run above, model). At ff_hot the check at code 11 failed on the real crystal and the code was raised to 12, so done came two waits later, at 344 ms. The longest search takes 41 waits (1.28 s at this clock): four start-up waits, five trials that all pass and clear the code to 0, and checks that fail at every code from 0 until code 31 holds. Case `longest_search` of the logic bench reaches that bound.

![Calibration at tt](figures/calibration_tt.png)

The margin against the DAC code is shown below, on the real crystal (.ac) at each corner's own temperature (solid) and as the lowest of -40, 27 and 125 C (dashed). It comes from `make curves` in the clean clone of commit 8bbd01b named in section 5, on the extracted core. The dotted lines mark 2 and 5 x rk. Every code from 6 up holds 2 x rk at every corner and temperature, the lowest being 2.23 x rk (ff_hot, 125 C).

![Margin against code](figures/margin_code.png)

## 7. Scaled arm

The real crystal's envelope settles with a time constant 2 Lk / rk of 4.0 ms, so a whole-circuit transient of the search on it would have to cover seconds of oscillation at 12 MHz. The whole-circuit transients therefore use a scaled motional arm, and every margin is taken by .ac on the real crystal. The scaled arm keeps rk and C0, because the locked amplitude depends on rk and the loading on C0, not on Lk. Its values are given in the table below.

| Element | Real crystal | Scaled arm |
|---|---|---|
| Lk | 24 mH | 31.8 uH |
| Ck | 7.368 fF | 9.62 pF |
| rk | 12 ohm | 12 ohm |
| C0 | 4 pF | 4 pF |
| Q at 12 MHz | 150,400 | 200 |
| Envelope time constant 2 Lk / rk | 4.0 ms | 5.3 us |

Ck of the scaled arm is set so that the loop reactance cancels at 12.000 MHz at tt. The oscillation on the scaled arm stays within 0.19 % of 12 MHz at every corner.

## 8. Model

The real-number model `rtl/diaxtal_model.sv` follows the crystal's envelope A, the XT peak to peak, as dA/dt = A (Rn(I, A) - rk) / (2 Lk). Rn is the negative resistance that the amplifier presents to the motional arm at DAC current I. The comparator output rises when the amplitude seen through the detector's lag passes the rising trip and falls below the falling trip. Every parameter comes from block runs at the same corner inside the calibration bench: the DAC current at each code into the amplifier, Rn against amplitude at codes 8 and 18 with a sine current in place of the motional arm and the crystal file's C0, read at a small-signal level and on stairs held until the bias of XT settles, the trips read at two ramp slopes about the XT mean of those records and extended to zero, and the detector's lag from a step. The model is compared with the transistors on the scaled arm, at each corner of the run of section 5, as listed in the table below.

| Corner | Transistors, code and XT | Model, code and XT | Amplitude error | Code error | Calibration time, real crystal (model) |
|---|---|---|---|---|---|
| tt | 10, 0.679 V | 10, 0.673 V | 0.84 % | 0 | 281 ms |
| ss_cold | 9, 0.656 V | 10, 0.707 V | 7.72 % | 1 | 281 ms |
| ff_hot | 12, 0.703 V | 12, 0.710 V | 1.00 % | 0 | 344 ms |

The bias of XT keeps the history of the amplitude for 12 to 35 us, so Rn depends on how an amplitude was reached. Rn is read on held stairs that start from each curve code's own operating point, and the bias is still not fully settled at their ends (0.1 to 0.3 ohm at ss_cold). With the trips read without the squarer's load on the shared bias lines, this leaves the model one code high at ss_cold.

## 9. Calibration logic

The calibrator is synthesisable SystemVerilog (`rtl/diaxtal_calibrator.sv`). Its logic bench runs it around the model in 15 self-checking cases (locks at low, middle and high codes, a crystal that never starts, a reset in mid-search, the shortest and the longest wait, the longest search, and the cases of the design review), each checking the code held in every wait, and a reset test with unknown and random inputs. Waits shorter than eight cycles are stretched to eight, so `wait_log2` below 3 acts as 3. The calibrator was taken through the stock OpenROAD flow for sky130hd at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, with a 5 % derate and a 20 ns clock, the 50 MHz limit of its clock input and 50 times the 1 MHz bench clock. The routed calibrator in the run of section 5 is described in the table below.

| Quantity | Value |
|---|---|
| Standard cells, without fill and taps | 232 |
| Cell area | 2,515 um2 |
| Core area | 5,238 um2 |
| Worst setup slack, slow corner | 13.44 ns |
| Worst hold slack, fast corner | 0.158 ns |
| Routing and antenna violations | 0 |
| Power at a 50 MHz clock, default switching activity, slow and fast corners | 156 and 225 uW |

The power is the flow's estimate at the 20 ns constraint clock. The calibrator runs at 32.768 kHz in the product, about 1,500 times slower, where its switching power is smaller by the same factor. Its power at that clock was not estimated.

## 10. Layout

The six analog blocks are drawn in Magic from the kit's device generators. The area and extracted wiring capacitance of each drawn block in the run of section 5 are listed in the table below.

| Block | Area | Wiring |
|---|---|---|
| diaxtal_amplifier | 552 um2 | 99 fF |
| diaxtal_pseudo_resistor | 296 um2 | 35 fF |
| diaxtal_dac | 2,860 um2 | 443 fF |
| diaxtal_detector | 6,189 um2 | 342 fF |
| diaxtal_comparator | 7,908 um2 | 509 fF |
| diaxtal_squarer | 4,655 um2 | 240 fF |
| Total of the drawn blocks | 22,461 um2 | |

The drawn blocks are shown side by side below (`make figures`, from the GDS of `make layout`).

![Drawn core](figures/drawn_core.png)

## 11. Phase noise (estimate)

ngspice has no periodic noise analysis, so the phase noise below is an estimate from .noise and is labelled as such. It is made inside the calibration testbench at each corner of the run of section 5, by the deck and post script of `tools/phase_noise.py`, on the extracted core with the real crystal's pins and C0, at the code and amplitude on which that corner's transient locked. The motional arm is replaced by a test current, as in the margin testbench. The res_high_po resistors were first shown to produce 4kT/R noise in .noise (`benches/resistor_noise.sp`, row `resistor_noise` of the same run).

The amplifier's noise is lumped into one source e_n in series with the motional arm, made of the open-circuit noise across the arm's terminals at the oscillation frequency and the thermal noise of rk. In oscillation the real parts of the loop cancel, so at an offset df the arm carries e_n / (2 Lk w_m), with w_m = 2 pi df. Half of that noise is phase noise. Flicker noise reaches the carrier as frequency noise instead. idac has no bypass, so the DAC's low-frequency current noise S_I moves the amplifier's bias and with it the loop frequency, and the amplifier's own flicker noise moves the XT bias, S_V. Both densities come from a .noise of 10 Hz to 1 MHz at the locked code, and the slopes df/dI and df/dV from the loop frequency at the locked code and the next, in the same run. The estimate is

    L(df) = e_n^2 / (4 Lk^2 w_m^2 Im^2) + S_xt / Vpk^2 + ((df/dI)^2 S_I + (df/dV)^2 S_V) / (2 df^2)

where Im is the peak motional current at the locked amplitude, found from the small-signal transfer from motional current to XT at the oscillation frequency. The first term equals Leeson's (2 F k T / P_m) (f0 / (2 Q df))^2, with P_m = Im^2 rk / 2 the power in rk and F = e_n^2 / (4 k T rk). The second is the flat part, the open-arm noise density at XT (S_xt) against the XT amplitude Vpk, which holds where the arm's reactance 2 Lk w_m is large against the pin network (from about 10 kHz). The third is the flicker term. The DAC's share of S_V is counted in both of its parts, so it errs high. The estimate assumes that the noise at the operating point holds in oscillation (stationary noise), and it leaves out the squarer and the output buffer. The results are listed in the table below, tt being the datasheet's figure.

| Quantity | tt | ss_cold | ff_hot |
|---|---|---|---|
| Code, XT amplitude | 10, 0.679 V | 9, 0.656 V | 12, 0.703 V |
| Oscillation frequency, real crystal | 11.972 MHz | 11.972 MHz | 11.972 MHz |
| Margin at the code | 4.56 x rk | 4.85 x rk | 4.32 x rk |
| Noise across the arm's terminals | 1.51 nV/sqrt(Hz) | 1.33 nV/sqrt(Hz) | 1.74 nV/sqrt(Hz) |
| Series noise with rk's own | 1.57 nV/sqrt(Hz) | 1.39 nV/sqrt(Hz) | 1.82 nV/sqrt(Hz) |
| Peak motional current | 667 uA | 645 uA | 689 uA |
| Crystal drive level | 2.67 uW | 2.50 uW | 2.85 uW |
| df/dI, DAC current | 1.82 Hz/uA | 1.92 Hz/uA | 0.73 Hz/uA |
| df/dV, XT bias | 0.41 Hz/mV | 0.45 Hz/mV | 0.16 Hz/mV |
| DAC current noise at 1 kHz | 19.1 pA/sqrt(Hz) | 18.1 pA/sqrt(Hz) | 21.5 pA/sqrt(Hz) |
| XT bias noise at 1 kHz | 170 nV/sqrt(Hz) | 160 nV/sqrt(Hz) | 189 nV/sqrt(Hz) |
| Flicker term at 1 kHz (estimate) | -145.2 dBc/Hz | -144.9 dBc/Hz | -152.6 dBc/Hz |
| Phase noise at 1 kHz (estimate) | -145.2 dBc/Hz | -144.9 dBc/Hz | -152.0 dBc/Hz |
| Phase noise at 10 kHz (estimate) | -171.5 dBc/Hz | -171.6 dBc/Hz | -174.7 dBc/Hz |
| Phase noise at 100 kHz (estimate) | -178.7 dBc/Hz | -179.7 dBc/Hz | -177.8 dBc/Hz |
| Flat part (estimate) | -178.8 dBc/Hz | -179.8 dBc/Hz | -177.8 dBc/Hz |

The flicker term sets the phase noise up to about 10 kHz. Without it the estimate at 1 kHz would be about 17 dB lower at tt.

## 12. Open items

What is not met stands in `signoff/pending`, and is listed in the table below with its reason.

| Item | Reason |
|---|---|
| xtb_valley (project row) | Missed, -0.054 V at ss_cold against at least 0.05 V. Out of reach after three attempts, because XTB bottoms at code 31, where the drive is about three times what the crystal needs |
| Crossings outside CI | The trip follows the resistor corner (0.550 V with low resistors at ss_cold, 0.878 V with high resistors at ff_hot), so the threshold rows miss at ff_hot_high, and the model locks two codes below the transistors there. The calibration still locked at 0.583 and 0.853 V |
| Assembled macro | The power-down, warm start, bypass and high drive range and the drawn core are not built yet |
