# mazelin datasheet

mazelin is a fifth-order elliptic switched-capacitor low-pass filter, the voice-band anti-alias filter of an automotive hands-free audio chip. It passes 100 to 3400 Hz and attenuates 5 kHz by at least 32 dB, from one supply of 1.62 to 1.98 V over -40 to 125 C. It is a hard macro for sky130A, designed at transistor level, with a power-down input, a self-timed wake-up and a 5-bit offset calibration at wake-up.

The signal path is a single-ended LDI ladder of five integrators, integ1 to integ5, clocked at 128 kHz and derived from a doubly terminated prototype. IN is sampled into integ1 and integ5 drives OUT. integ1 and integ5 are the lossy integrators of the two terminations, and each has half a unit capacitor less integrating capacitance, which corrects the damping error of the LDI transform. The integrators alternate between the two clock phases, so that the half-period delays of the ladder cancel. The blocks around the ladder are listed below.

| block | function |
|---|---|
| bias | beta multiplier with start-up and power-down, biases every OTA, the mid-rail buffer and the comparator, and raises BIAS_OK |
| mid-rail buffer | drives VCM, the reference of every switch, the trim DAC, the comparator and the next stage, with 20 pF of decoupling on chip |
| clock generator | two non-overlapping phases and their early phases from CLK, the integrators' reset until the first phase boundary after BIAS_OK |
| trim DAC | 5-bit capacitive charge into integ1, code 31 raises OUT |
| comparator | compares OUT with VCM during calibration |
| calibration logic | `mazelin_cal`, searches the trim code at wake-up and drives CODE and READY |

In use, IN is driven about mid-rail and CLK runs at 128 kHz. The next stage takes its mid-rail from VCM and samples OUT while CLK is low. PD is lowered to wake the macro, with CAL_EN high to calibrate the output offset or low to apply TRIM_IN, and OUT carries the filtered input once READY is high.

## Pins

| pin | direction | description |
|---|---|---|
| VDD | supply | supply, 1.62 to 1.98 V, shared by the analog blocks and the logic |
| VSS | supply | ground |
| IN | analog in | signal about mid-rail |
| OUT | analog out | filter output, held while CLK is low |
| VCM | analog out | buffered mid-rail for the next stage |
| CLK | digital in | clock, 128 kHz, 45% to 55% duty cycle |
| PD | digital in | power-down and logic reset, active high |
| CAL_EN | digital in | runs the offset calibration at wake-up when high |
| TRIM_IN[4:0] | digital in | trim code used when CAL_EN is low |
| CODE[4:0] | digital out | trim code in use |
| READY | digital out | wake-up, and the calibration where enabled, is done |

## Operation

### Power-down and wake-up

While PD is high every bias line is held at its off rail, the phases are stopped with both plates of every branch capacitor on VCM, and the integrators are held in reset. The calibration logic is held in reset as well. When PD falls the bias starts and raises BIAS_OK. The clock generator releases the integrators at the first phase boundary after BIAS_OK, synchronised to CLK. Without a clock the integrators stay in reset. Wake-up ends when the bias is within 5% of its final value and every integrator is within 10 mV of mid-rail. In the wake-up runs this comes before the release, and OUT follows IN from the release.

| step | event |
|---|---|
| PD high | biases off, phases stopped, branch capacitors on VCM, integrators and logic in reset |
| PD falls | bias starts, the mid-rail buffer follows, each OTA tracks VCM in reset |
| BIAS_OK rises | the clock generator waits for the next phase boundary of CLK |
| wake-up done | bias within 5%, every integrator within 10 mV of mid-rail, still in reset |
| first phase boundary after BIAS_OK | integrators released, phases start, OUT follows IN |

### Calibration

The calibration logic, `mazelin_cal`, sets CODE. It is held in reset while PD is high or BIAS_OK is low, and leaves reset through a two-flop synchroniser clocked by CLK. On leaving reset it latches CAL_EN and keeps it until the next reset. With CAL_EN high it shorts the input branch to VCM, enables the comparator and searches the code from the MSB, 320 clocks a bit. Each bit is decided on the comparator's sample at the end of the held phase. The trial bit is cleared if OUT is above VCM, since code 31 raises OUT, so the search ends at the highest code at which OUT is not above VCM. The input is then reconnected, the comparator disabled, and READY rises 64 clocks later. With CAL_EN low CODE follows TRIM_IN and READY rises one clock after the release.

| state | entered | length | CODE | input and comparator | READY |
|---|---|---|---|---|---|
| reset | PD high or BIAS_OK low | while held, then two clocks | TRIM_IN | input connected, comparator off | low |
| start | second rising edge after the release | one clock | TRIM_IN | input connected, comparator off | low |
| search | CAL_EN high in start | 5 times 320 clocks | trial code, from 10000 | input on VCM, comparator on | low |
| reconnect | after the decision on bit 0 | 64 clocks | result of the search | input connected, comparator off | low |
| done | end of reconnect, or CAL_EN low in start | until the next reset | result of the search, or TRIM_IN | input connected, comparator off | high |

With CAL_EN high READY rises at the 1667th rising edge of CLK after BIAS_OK, about 13.0 ms, and with CAL_EN low at the third. READY does not rise without a clock.

| rising edges of CLK after BIAS_OK | step |
|---|---|
| 1 and 2 | two-flop synchroniser |
| 3 | start, CAL_EN latched |
| 4 to 1603 | five bits of 320 clocks |
| 1604 to 1667 | reconnection, 64 clocks, READY at the last |

Lowering CAL_EN after READY leaves CODE as it is. PD high or BIAS_OK low returns every output of the logic to its reset state at once, and the next wake-up searches again.

### Output timing

integ5 holds OUT while CLK is low and transfers while CLK is high, so OUT is valid while CLK is low and a next stage samples it then. During calibration the comparator samples OUT against VCM as CLK rises, at the end of the held phase.

| CLK | integ5 | OUT |
|---|---|---|
| low | holds | valid, to be sampled by the next stage |
| rising | ends the held phase | sampled against VCM by the comparator during calibration |
| high | transfers | moving, not to be sampled |

## Operating conditions

| parameter | minimum | typical | maximum | unit |
|---|---|---|---|---|
| Supply, VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 125 | C |
| CLK frequency | | 128 | | kHz |
| CLK duty cycle | 45 | 50 | 55 | % |
| Load on OUT and on VCM | | 5 | | pF |

Every bench of the signoff run drives CLK at 50% duty through a kit buffer, IN through 1 kOhm, and OUT and VCM each into 5 pF. The filter deck was also run at 45% and 55% duty at ss_cold and ff_hot outside CI, as recorded in the design notes.

## Electrical characteristics

The figures come from the signoff run of `signoff/mazelin.toml` at commit `cd0f0bc`, which finished on 2026-12-26 with the verdict PASS. Typical figures are at tt, and minimum and maximum are over the corners below unless the conditions name fewer. Where a limit of the specification bounds a figure, the line under it gives that bound and the corners at which the run met it. A stretch target is printed and gates no sign-off. The conditions end with what was simulated: the real-number model with the block parameters of its corner, the schematic, or the schematic with every integrator extracted from its layout.

| corner | process | VDD (V) | temperature (C) |
|---|---|---|---|
| tt | tt | 1.8 | 27 |
| ss_hot | ss | 1.62 | 125 |
| ss_cold | ss | 1.62 | -40 |
| ff_cold | ff | 1.98 | -40 |
| ff_hot | ff | 1.98 | 125 |

| parameter | conditions | minimum | typical | maximum | unit |
|---|---|---|---|---|---|
| Gain at 2 kHz | tones of 300 mV peak at 2 and 5 kHz together, IN through 1 kOhm, fit of 256 held samples, schematic with every integrator extracted | 0.00370 | 0.00820 | 0.0101 | dB |
| | guaranteed bound, met at every corner | -0.5 | | 0.5 | dB |
| Attenuation at 5 kHz below the gain at 2 kHz | the same tones and fit, schematic with every integrator extracted | 37.2 | 37.6 | 37.7 | dB |
| | guaranteed bound, met at every corner | 32 | | | dB |
| Passband ripple, 100 to 3400 Hz | block parameters of the corner, model | 0.0832 | 0.0838 | 0.0865 | dB |
| | guaranteed bound, met at every corner | | | 0.15 | dB |
| Output offset after trim | CAL_EN high, OTA and comparator offsets from mismatch, largest magnitude of 20 mismatch samples a corner, model | | 2.06 | 2.08 | mV |
| | guaranteed bound, met at every corner | | | 8 | mV |
| Output offset before trim | the same samples before the search, largest magnitude of 20 mismatch samples a corner, model | | 9.37 | 9.99 | mV |
| Output noise, rms, 100 to 3400 Hz | estimate from the kT/C of every switched branch and each OTA's .noise counted in band only, without the noise that sampling folds into the band, schematic | 58.9 | 67.3 | 78.5 | uV |
| | stretch target, met at every corner by this estimate, not guaranteed | | | 100 | uV |
| Supply current, active | the tones of the gain row, CLK running, at tt only, schematic with every integrator extracted | | 198 | | uA |
| | guaranteed bound, met at tt only | | | 260 | uA |
| Supply current, power-down | PD high, logic included, the largest of CLK running, stopped high and stopped low, at ff_hot only, schematic with every integrator extracted | | | 3.57 | uA |
| | guaranteed bound, met at ff_hot only | | | 10 | uA |
| Wake-up time | from the fall of PD to the bias within 5% and every integrator within 10 mV of mid-rail, after 10 us of power-down, PD released at four phases of CLK a quarter period apart, no mismatch, schematic with every integrator extracted | 2.41 | 3.85 | 5.74 | us |
| | guaranteed bound, met at every corner | | | 20 | us |
| Wake-up time with calibration | CAL_EN high, from the fall of PD to READY, model | 13.0 | 13.0 | 13.0 | ms |
| | stretch target, met at every corner, not guaranteed | | | 15 | ms |

## Verification

The same run checks the blocks, the model against the transistors and the calibration logic against the rows below. A limit set by the specification is one of its rows, and a limit set by the design is a check of `signoff/mazelin.toml` itself. The worst value is the one closest to its limit, at the corner given, and a row with no limit gives its range.

| check | limit | worst | unit | where | simulated | limit set by | status |
|---|---|---|---|---|---|---|---|
| phase margin of each OTA with its switched load | at least 60 | 64.905 | deg | ff_hot | schematic with every integrator extracted | specification | met |
| phase margin of the mid-rail buffer with its switched load | at least 60 | 92.745 | deg | ss_hot | schematic | specification | met |
| bias start-up to within 5% of its final current | at most 20 | 2.0387 | us | ss_cold | schematic | specification | met |
| model against transistors, gain at 2 kHz, both from the filter bench's stimulus | at most 0.1 | 0.0141 | dB | ss_hot | model against schematic with every integrator extracted | specification | met |
| self-checking bench of the calibration logic | at most 0 | 0 | | tt | RTL in Icarus | specification | met |
| outputs unknown after reset | at most 0 | 0 | | tt | RTL in Icarus | specification | met |
| setup slack at the slow and fast corners, 5% derate | at least 0 | 19.089 | ns | tt | OpenROAD flow | specification | met |
| hold slack at the slow and fast corners, 5% derate | at least 0 | 0.125 | ns | tt | OpenROAD flow | specification | met |
| violations after detailed routing | at most 0 | 0 | | tt | OpenROAD flow | specification | met |
| comparator decides high at +1 mV | at least 1 | 1 | | tt | schematic | design | met |
| comparator decides low at -1 mV | at least 1 | 1 | | tt | schematic | design | met |
| comparator decides high at +10 mV | at least 1 | 1 | | tt | schematic | design | met |
| comparator decides low at -10 mV | at least 1 | 1 | | tt | schematic | design | met |
| comparator decision, strobe to output | at most 1000 | 3.9453 | ns | ss_cold | schematic | design | met |
| comparator output changes only after the strobe, the earliest of its decisions | at least 0 | 0.5044 | ns | ff_cold | schematic | design | met |
| comparator supply current while enabled, its bias current included | at most 20 | 10.708 | uA | ss_cold | schematic | design | met |
| comparator supply current while disabled, leakage alone | at most 0.1 | 0.0091937 | uA | ff_hot | schematic | design | met |
| comparator output low while disabled | at least 1 | 1 | | tt | schematic | design | met |
| decision held high as charge, ten periods after its strobe, above half the supply | at least 0.4 | 0.77185 | V | ss_hot | schematic | design | met |
| decision held low as charge, ten periods after its strobe, below half the supply | at least 0.4 | 0.80613 | V | ss_hot | schematic | design | met |
| decision held high as charge, ten periods after its strobe, transistor mismatch | at least 0.4 | 0.89357 | V | ff_hot sample 14 | schematic | design | met |
| decision held low as charge, ten periods after its strobe, transistor mismatch | at least 0.4 | 0.98339 | V | ff_hot sample 19 | schematic | design | met |
| trim DAC charge per cycle at code 31, positive raises OUT | at least 0 | 37.967 | fC | ff_hot | schematic | design | met |
| trim DAC charge per cycle by which code 0 lowers OUT | at least 0 | 39.973 | fC | ff_cold | schematic | design | met |
| trim DAC unit capacitance from the charge of one code, 57 fF drawn | at least 42.75, at most 71.25 | 46.258 | fF | ff_hot | schematic | design | met |
| trim DAC weight of the MSB in units, 16 within a quarter step | at least 15.75, at most 16.25 | 16.171 | | ff_hot | schematic | design | met |
| trim DAC full scale in units, 31 within half a step, 1.6% of each of its steps | at least 30.5, at most 31.5 | 31.417 | | ff_hot | schematic | design | met |
| trim DAC error of the step from code 15 to code 16, in units | at most 0.25 | 0.074565 | | ff_hot | schematic | design | met |
| trim DAC shift while the logic searches, half a step down, in steps | at least 0.4, at most 0.6 | 0.55583 | | ff_hot | schematic | design | met |
| comparator threshold in the core, OUT rising through VCM | at most 1 | 0.2399 | mV | ff_cold | schematic with every integrator extracted | design | met |
| comparator threshold in the core, OUT falling through VCM | at most 1 | 0.1949 | mV | ss_hot | schematic with every integrator extracted | design | met |
| comparator decision reversals beyond one each way on the ramp | at most 0 | 0 | | tt | schematic with every integrator extracted | design | met |
| comparator decisions against the sign of OUT - VCM beyond 1 mV on the ramp | at most 0 | 0 | | tt | schematic with every integrator extracted | design | met |
| falls of the clock generator's run after release, threshold bench | at most 0 | 0 | | tt | schematic with every integrator extracted | design | met |
| OUT rising over the last two clocks of code 31 in the core, input shorted | at least 0.5 | 2.3674 | mV | ss_cold | schematic with every integrator extracted | design | met |
| OUT falling over the last two clocks of code 0 after code 31 in the core, input shorted | at least 0.5 | 6.7697 | mV | ss_cold | schematic with every integrator extracted | design | met |
| comparator decisions against the sign of OUT - VCM beyond 1 mV in the core | at most 0 | 0 | | tt | schematic with every integrator extracted | design | met |
| comparator decisions high with OUT above VCM by 1 mV in the core | at least 1 | 27 | | ss_cold | schematic with every integrator extracted | design | met |
| comparator decisions low with OUT below VCM by 1 mV in the core | at least 1 | 6 | | tt | schematic with every integrator extracted | design | met |
| falls of the clock generator's run after release, trim bench | at most 0 | 0 | | tt | schematic with every integrator extracted | design | met |
| step of OUT a trim code, model with the trim charge of the corner | at least 2, at most 2.5 | 2.0805 | mV | ss_hot | model | design | met |
| comparator input offset with transistor mismatch, from the comparator deck of the calibration bench | at most 1 | 0.5803 | mV | ss_cold, sigma of 20 samples | schematic | design | met |
| OTA input offset of integ1 in its integrator, transistor mismatch | at most 1.2 | 0.7965 | mV | ss_cold, sigma of 20 samples | schematic with every integrator extracted | design | met |
| OTA input offset of integ2 in its integrator, transistor mismatch | at most 1.5 | 0.67792 | mV | ss_cold, sigma of 20 samples | schematic with every integrator extracted | design | met |
| OTA input offset of integ3 in its integrator, transistor mismatch | at most 1.5 | 0.75284 | mV | ss_cold, sigma of 20 samples | schematic with every integrator extracted | design | met |
| OTA input offset of integ4 in its integrator, transistor mismatch | at most 1.5 | 0.54116 | mV | ss_cold, sigma of 20 samples | schematic with every integrator extracted | design | met |
| OTA input offset of integ5 in its integrator, transistor mismatch | at most 1.5 | 0.62098 | mV | ss_cold, sigma of 20 samples | schematic with every integrator extracted | design | met |
| BIAS_OK static trip point in percent of the same sample's final current, transistor mismatch | at least 20, at most 80 | 68.767 | % | ss_cold, 3sigma of 20 samples | schematic | design | met |
| falls of the clock generator's run latch while PD is not requested, filter bench | at most 0 | 0 | | tt | schematic with every integrator extracted | design | met |
| falls of the clock generator's run latch while PD is not requested, wake-up bench | at most 0 | 0 | | tt | schematic with every integrator extracted | design | met |
| falls of the clock generator's run latch while PD is not requested, power-down bench | at most 0 | 0 | | ff_hot | schematic with every integrator extracted | design | met |
| non-overlap gap between the two phases, main and VCM lines | at least 20 | 31.065 | ns | ff_cold | schematic | design | met |
| lead of each early phase's fall over its main phase's fall | at least 5 | 9.2136 | ns | ff_cold | schematic | design | met |
| early phases rise with or after their main phases | at least 0 | 1.5664 | ns | ff_cold | schematic | design | met |
| every line at its power-down level, from power-up and on entry during p2 | at least 1 | 1 | | tt | schematic | design | met |
| no VCM line drops on power-down entry | at least 1 | 1 | | tt | schematic | design | met |
| reset release after BIAS_OK, in clock periods, BIAS_OK while CLK is high | at least 0.5, at most 1.5 | 1.359 | | ss_hot | schematic | design | met |
| reset release after BIAS_OK, in clock periods, BIAS_OK while CLK is low | at least 0.5, at most 1.5 | 0.8414 | | ff_cold | schematic | design | met |
| the resets stay closed without a clock | at least 1 | 1 | | tt | schematic | design | met |
| clock generator supply current while running | at most 3 | 1.3078 | uA | tt | schematic | design | met |
| falls of the run latch while PD is not requested, 4 ms alone with the whole-core time steps | at most 0 | 0 | | tt | schematic | design | met |
| the 4 ms run released once and still runs its phases at the end | at least 1 | 1 | | tt | schematic | design | met |

Every row of both tables is met in this run.

## Characteristic curves

![magnitude response of the model](plots/model_response.png)

*Magnitude response of the model at tt, ss_hot, ss_cold, ff_cold, ff_hot. The open circles are the filter bench on the schematic with every integrator extracted, at 2 kHz and 5 kHz at each corner.*

![passband of the model](plots/model_passband.png)

*Passband of the model from 100 to 3400 Hz at each corner. The dashed lines are the highest passband gain, 0.039 dB, and 0.15 dB below it, the ripple limit.*

![wake-up with calibration in the model at tt](plots/model_wakeup_tt.png)

*Wake-up with calibration in the model at tt, OUT from VCM and CODE against the time after PD falls.*

![offsets of the calibration samples](plots/calibration_offsets.png)

*Output offset after trim against the offset before trim in the model, 20 mismatch samples at each of tt, ss_hot, ss_cold, ff_cold, ff_hot. The codes found range from 11 to 20.*

## Layout

Each integrator is drawn by its own script in `layout/`, checked for DRC and LVS and extracted by its own configuration in the same CI run, and every bench above that holds an integrator simulates all five extracted.

| integrator | area | configuration |
|---|---|---|
| integ1 | 55521 um2 | `signoff/integ1.toml`, PASS |
| integ2 | 52586 um2 | `signoff/integ2.toml`, PASS |
| integ3 | 69303 um2 | `signoff/integ3.toml`, PASS |
| integ4 | 52586 um2 | `signoff/integ4.toml`, PASS |
| integ5 | 58743 um2 | `signoff/integ5.toml`, PASS |

![layout of the five integrators](plots/integrators_layout.png)

*Layout of integ1 to integ5, left to right, drawn by `layout/integ1.tcl` to `layout/integ5.tcl` and plotted by `make layout-plot`.*

## Source of the figures

This datasheet is generated by `scripts/datasheet.tcl` (`make datasheet`) from the signoff run of `signoff/mazelin.toml` at commit `cd0f0bc`, which finished on 2026-12-26 with the verdict PASS. Every figure, table row and curve comes from that run and the runs of the integrators' configurations beside it, except the layout plot, which is committed and not made by the run.
