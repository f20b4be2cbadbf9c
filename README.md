# mazelin

mazelin is a fifth-order elliptic switched-capacitor low-pass filter for SKY130, the voice-band
anti-alias filter of an automotive hands-free audio chip. It is a single-ended LDI ladder of
five integrators clocked at 128 kHz, with a 3400 Hz passband, power-down and a self-timed
wake-up. It is designed at transistor level on sky130A, from one 1.62 to 1.98 V supply, for
-40 to 125 C.

The ladder starts from a doubly terminated prototype. Its two lossy integrators lose Cu/2 of
integrating capacitance, which removes the imaginary part that the LDI damping branch adds,
and the integrators alternate between the two clock phases so that the half-period delays
cancel. Every capacitor is a whole number of 150 fF units of cap_mim_m3_1, Cu = 1.2 pF.

```
          cal_short                     trim DAC (5 bits, into integ1)
IN --o/ o--+--[branch]--> integ1 (V1, damped) <-> integ2 (I2) <-> integ3 (-V3) <-> integ4 (I4) <-> integ5 (V5, damped) --> OUT
                              \__________ C2 coupling _________/      \__________ C4 coupling _________/
vcm_buffer (mid-rail) --> every VCM switch, comparator, trim references    comparator (OUT against VCM) --> calibration logic
bias (beta multiplier, res_high_po) --> OTAs, vcm_buffer, comparator; BIAS_OK --> clockgen (integrator reset release)
CLK --> clockgen (non-overlapping phases, early phases, power-down clear state) --> every switch
```

## Getting started

```
make typ
make test
```

`make typ` runs the whole filter at transistor level at tt and plots its output into
`build/typ/filter_tt.png`. `make test` runs the script tests and then `signoff run` on every
configuration. Both first run `make packages`, which installs tcl, tcllib and gnuplot-nox
with apt-get where one is missing. Installing needs root, so on a fresh machine the first of
them is run as root. The other tools that the tests need are listed under Use.

## Results

Figures are from one `.ci/run` on a clean clone of commit cd0f0bc, at the five corners of the
locked limits, in which every configuration ended SIGNOFF PASS. `doc/datasheet.md` is
generated from the same run. Every bench that holds an integrator (the filter, wake-up,
power-down, OTA, OTA offset, core comparator and trim benches, and the model's block decks)
simulates all five extracted from their layouts. Model rows come from the real-number
model in `model/`, with the DC gain, settling, trim step and offsets that its block decks
measure at the same corner, and every other figure is on the schematics.

| row | limit | worst | corner | range over the corners | netlist |
|---|---|---|---|---|---|
| gain at 2 kHz | 0 +/- 0.5 dB | +0.010 dB | ff_cold | +0.004 to +0.010 dB | extracted |
| attenuation at 5 kHz | at least 32 dB | 37.23 dB | ss_hot | 37.23 to 37.74 dB | extracted |
| passband ripple, model | at most 0.15 dB | 0.087 dB | ff_hot | 0.083 to 0.087 dB | model, extracted |
| offset after trim, model, 20 samples a corner | at most 8 mV | 2.08 mV | ff_cold | 0.004 to 2.08 mV | model, extracted |
| offset before trim, model (stretch) | printed | 9.99 mV | | 0.009 to 9.99 mV | model, extracted |
| step of OUT a trim code, model | 2.0 to 2.5 mV | 2.08 mV | ss_hot | 2.08 to 2.41 mV | model, extracted |
| model against transistors, gain at 2 kHz, on the filter bench's run | at most 0.1 dB | 0.014 dB | ss_hot | 0.0097 to 0.014 dB | model, extracted |
| wake-up with calibration, model (stretch) | at most 15 ms | 13.02 ms | | 13.02 ms at every corner | model |
| active supply current | at most 260 uA at tt | 198 uA | tt | | extracted |
| wake-up after 10 us of power-down, four releases a quarter period apart | at most 20 us | 5.74 us | ss_cold | 2.23 to 5.74 us | extracted |
| power-down current, logic included | at most 10 uA at ff_hot | 3.6 uA | ff_hot | | extracted |
| OTA phase margin, every loop inside the core, both phases | at least 60 deg | 64.9 deg, integ4 | ff_hot | 64.9 to 104.6 deg | extracted |
| loop phase margin of each integrator alone, next stages lumped to mid-rail (`signoff/integN.toml`) | at least 60 deg | 61.9 deg, integ3 | ff_hot | 61.9 to 111 deg | extracted |
| mid-rail buffer phase margin | at least 60 deg | 92.7 deg | ss_hot | 92.7 to 94.1 deg | schematic |
| bias start-up | at most 20 us | 2.0 us | ss_cold | 1.08 to 2.04 us | schematic |
| BIAS_OK trip point, 3-sigma band of 20 samples | 20 to 80% of the final current | 68.8% | ss_cold | 36.3 to 68.8% | schematic |
| comparator offset, sigma of 20 samples | at most 1 mV | 0.58 mV | ss_cold | 0.55 to 0.58 mV | schematic |
| comparator threshold in the core | within 1 mV | 0.24 mV | ff_cold | 0.02 to 0.24 mV | extracted |
| OTA offset of integ1, sigma of 20 samples | at most 1.2 mV | 0.80 mV | ss_cold | 0.75 to 0.80 mV | extracted |
| OTA offset of integ2 to integ5, sigma of 20 samples | at most 1.5 mV | 0.75 mV | ss_cold | 0.50 to 0.75 mV | extracted |
| output noise, estimate from kT/C and each OTA's .noise in band only, without the noise that sampling folds into the band (stretch) | at most 100 uVrms | 78.5 uVrms | ff_hot | 58.9 to 78.5 uVrms | schematic |
| calibration logic bench, failures and unknowns after reset | 0 | 0 and 0 | | | RTL in Icarus |
| logic flow, setup and hold slack at slow and fast, 5% derate | at least 0 ns | 19.09 and 0.125 ns | | | OpenROAD |
| logic flow, violations after routing | 0 | 0 | | | OpenROAD |

The ideal response of the committed capacitor table, from `tclsh scripts/captable.tcl`, has
0.078 dB of ripple from 100 to 3400 Hz, +0.029 dB at 2 kHz, 37.9 dB of attenuation at 5 kHz
and 34.6 dB from 4590 Hz, with notches at 4758 and 6832 Hz. The same table without the Cu/2
correction has 0.163 dB of ripple.

![OUT over the fitted window at tt](doc/plots/filter_tt.png)

## Output timing

integ5 holds OUT while CLK is low and transfers while CLK is high. A next stage samples OUT
while CLK is low. During the transfer OUT moves by up to about 90 mV at the peaks of a
full-scale tone, and at the end of the transfer phase it stands within about 0.5 mV of the
level that it then holds (filter bench, figure `out_settling_mv`). The comparator samples
OUT against VCM as CLK rises, at the end of the held phase.

## Layout of the integrators

Every integrator is drawn by a Magic script of its own, `layout/integ1.tcl` to
`layout/integ5.tcl`, which gives only its ports, its switches and its capacitor array. Each
places the OTA of `layout/ota.tcl` (cell `ota`) and the switch of `layout/tgate.tcl` (cell
`tgate`), and draws its array with `layout/array.tcl`. The OTA's input pair and its mirror
load are each interdigitated ABBA between dummies. Each array is common-centroid, odd by odd
inside a ring of dummy units, with every group centred on the middle unit, and takes its group
counts from `netlist/capacitors.spice`. Every port is labelled on metal3 at the bottom edge of
the top cell.

| integrator | units | inner array | area | OTA phase margin in the core | loop phase margin alone |
|---|---|---|---|---|---|
| integ1 | 87 | 9 by 11 | 55,521 um2 | 75.0 to 96.3 deg | 84.6 to 102.0 deg |
| integ2 | 104 | 9 by 13 | 52,586 um2 | 77.7 to 99.3 deg | 85.9 to 108.2 deg |
| integ3 | 185 | 13 by 15 | 69,303 um2 | 65.9 to 84.7 deg | 61.9 to 77.6 deg |
| integ4 | 117 | 9 by 13 | 52,586 um2 | 64.9 to 104.6 deg | 78.1 to 111.1 deg |
| integ5 | 143 | 11 by 13 | 58,743 um2 | 78.1 to 90.0 deg | 74.2 to 86.0 deg |

Both phase margins are over the five corners and both phases, from the CI run of commit
cd0f0bc. The margin in the core is the ota bench's, with every integrator extracted in the
whole core and each loop broken between its summing node and its OTA by a voltage and a
current injection. The margin alone is that of `signoff run signoff/integN.toml`, with the
integrator's next stages lumped to an ideal mid-rail and the loop broken by a voltage source
at the OTA's input. It checks the drawn integrator by itself and is no figure of the filter.
The areas are from the same runs of `signoff/integN.toml`. `make pex` runs Magic's DRC, netgen's LVS against the
schematic and a capacitance-only extraction of every drawn integrator through its own
configuration. Every bench of `signoff/mazelin.toml` that holds an integrator simulates all
five extracted at every corner. The netlist that those benches simulate,
`build/pex/integN.spice`, is Magic's extraction with the fingers of each transistor merged into
one instance by `scripts/merge_fingers.tcl`, which reads the same figures in about 61% of the
time (design notes, Extracted ladder).

![integ5 layout](doc/plots/integ5_layout.png)

![the five integrators, integ1 on the left](doc/plots/integrators_layout.png)

## Sign-off

The project is signed off by `signoff`, a tool that the project needs and does not contain.
Only a run that ends in SIGNOFF PASS is signed off. There are six configurations.
`signoff run signoff/mazelin.toml` runs every bench at the five corners of
`signoff/mazelin.limits.toml`, and `signoff run signoff/integ5.toml` checks the drawn integ5
(DRC, LVS, extraction, its loop's phase margin and the planted layout fault) against
`signoff/integ5.limits.toml`. Both limits files are copies of the locked limits and are never
edited here. `signoff/integ1.toml` to `signoff/integ4.toml` check the other drawn integrators
in the same way, with the same five corners and a bar of 60 deg on their loop's phase margin,
written in each file since no locked limits cover them. `signoff/integ3.toml` also plants a
fault in the shared array script, which its LVS must catch. What is not met or not
built yet is listed, with its reason, in `signoff/pending`, which CI prints. On two cores CI took
82.3 minutes and 159 CPU minutes in the run of commit cd0f0bc, inside the aims of 90 minutes
and 210 CPU minutes. On eight cores it last took 31.1 and 44.7 minutes in two runs of an
earlier commit, against an aim of 30 minutes, as the row `ci_time` of that list says.

## Use

| command | what it does |
|---|---|
| `make packages` | tcl, tcllib and gnuplot-nox with apt-get, as root, each only where it is missing |
| `make test` | the script tests, then `signoff run` on every configuration |
| `make typ` | the whole filter at transistor level at tt, two tones of 300 mV at 2 and 5 kHz for 512 clocks, the fit of the last 256 held samples, then the model with the block parameters of tt on the same tones, and `build/typ/filter_tt.png` |
| `make netlists` | the xschem netlists of the leaf cells into `build/xschem/` |
| `make layout` | the layout of every integrator that has a script, `build/layout/integN.gds`, with Magic's log beside each |
| `make pex` | DRC, LVS and the extraction of every drawn integrator |
| `make layout-plot` | `doc/plots/integ5_layout.png`, and the drawn integrators side by side in `doc/plots/integrators_layout.png`, from the GDS with KLayout |
| `make captable` | the capacitor table, its netlists and `doc/capacitor_table.rst` |
| `make crossings` | outside CI, one short bench of each block at the crossings of the specification's ranges that the corners leave out |
| `make filter-10k` | outside CI, the filter with IN through 10 kOhm at every corner |
| `make filter-duty` | outside CI, the filter with CLK at 45% and 55% duty at ss_cold and ff_hot |
| `make wakeup-long` | outside CI, the wake-up deck with 64 clocks after each release at every corner, then the model's impulse response from a kick of each state |
| `make model` | the model bench at tt: its block decks, then the real-number model's ripple, gain at 2 kHz and wake-up with calibration |
| `make cal` | the calibration bench at tt, 20 mismatch samples, and each sample's code and offsets |
| `make flow` | the stock OpenROAD flow of `mazelin_cal` into `build/flow`, with its gate netlist as SPICE |
| `make datasheet` | `doc/datasheet.md` and its plots from the last `signoff run signoff/mazelin.toml`, named by the commit of the checkout, which must hold the files that the run read |

The test command is `make test`. It needs tclsh 8.6 with tcllib, GNU make, xschem, ngspice 45,
Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under
`FLOW_HOME`, gnuplot for `make typ` and `make datasheet`, signoff, and sky130A under `PDK_ROOT`.
`make packages`, on which `make typ`, `make test` and `make datasheet` depend, installs tclsh,
tcllib and gnuplot from Debian packages. The other tools must already be installed.

## Layout of the project

| path | contents |
|---|---|
| `design/prototype.txt` | the doubly terminated prototype |
| `scripts/` | capacitor table, netlisting, sine fit, bench scripts, the CPU time of a run by bench (`bench_cpu.tcl`) and the comparison of two runs (`compare_runs.tcl`) in Tcl, and the layout plot in Python, the language of KLayout's scripts |
| `xschem/` | leaf-cell schematics, the sources of the leaf cells, with the reason for each size beside its device |
| `netlist/` | integrators and core (hand-written SPICE), capacitor and load netlists (generated by `scripts/captable.tcl`) |
| `layout/` | the Magic scripts of the integrators, of their OTA and switch, and of the capacitor array |
| `rtl/` | the calibration logic `mazelin_cal` in SystemVerilog |
| `model/` | the real-number model of the filter in SystemVerilog, and its Icarus benches |
| `flow/` | the configuration, SDC and hooks of the stock OpenROAD flow of `mazelin_cal` |
| `benches/` | ngspice decks |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `crossings/` | the configuration of the crossings, outside CI |
| `doc/` | design review, design notes, capacitor table and plots |
| `tests/` | script tests, the logic's benches in `tests/logic/`, with their inputs and the patches of the planted faults in `tests/cases/` |
