Design notes
============

Each entry is a failure met while the design was built, with its cause and the fix that the
design now carries. Figures name the run that gave them.

Capacitor table
---------------

The ideal targets of the rounded table were reached on the fourth recorded search. Each run
was ``tclsh scripts/captable.tcl`` with the search settings of its time.

1. A coordinate search of the prototype and greedy single-unit moves reached 0.095 dB before
   rounding and 0.101 dB after it. Single-unit moves stall because one capacitor moves
   several loop ratios at once.
2. A Nelder-Mead search of the prototype and moves of one or two units at a time reached
   0.088 dB.
3. A Nelder-Mead search over every capacitor ratio reached 0.062 dB with exact values, but the
   rounded table came to 0.110 and 0.122 dB. The ratios that this search finds are sensitive,
   so rounding undoes the gain.
4. The Nelder-Mead prototype, a seeded random search of scale factors and summing-node levels
   on the rounded grid, and one- or two-unit moves, all under a penalty on any state whose
   peak gain exceeds 1.02, reached 0.078 dB with 34.5 dB from 4590 Hz and 38.0 dB at 5 kHz.
   Without the peak penalty the same search reached 0.066 dB, but I2 then peaked at 1.14,
   which would take its OTA past the linear swing at full input.

The table of the fourth search was later searched again after the script's own Nelder-Mead
gave way to tcllib's ``math::optimize::nelderMead``. The hand-written search had stopped
after 600 iterations short of a minimum, and tcllib's search accepts expansions and
contractions by other rules, so the two paths part within the first iterations. No step from
0.01 to 0.3, started from the fixed or the listed prototype, came back to the old scale
factor of V1 (0.5603), and every search ended between 0.533 and 0.542. The committed table is
the one that the script now writes with a step of 0.01, 636 units with 0.078 dB of ripple,
+0.029 dB at 2 kHz, 37.94 dB at 5 kHz, 34.55 dB from 4590 Hz and notches at 4758 and
6832 Hz, against 642 units with 0.078 dB, +0.028 dB, 38.01 dB, 34.51 dB and 4760 and 6923 Hz
before. Sixteen capacitors changed, three of them in integ5, whose array was drawn again.
With tcllib's linear algebra in every solve, ``make captable`` takes about 24 minutes
against 3 before, because each complex solve of the ladder takes about 1 ms against 62 us.

A first notch test took the geometric mean of both coupling capacitors of a resonator and
was 30 Hz off on the rounded table. The transmission zero of a resonator depends only on the
capacitors on its far side (the coupling into the far node, the branch into the far node and
the branch and integrating capacitor of the inductor integrator), and the test now uses that
formula.

Small branch capacitors round badly. Scaled to a peak gain of 1, the branches into integ4
came to 3 and 5 units, each with up to 15% of rounding error. Every summing node is now
raised in level until its smallest branch is at least one Cu, which costs area but leaves the
response unchanged. The table holds 636 units (95.4 pF) against the 85 pF of the first
estimate.

OTA
---

The whole filter showed 7.5 mV of output offset at tt with no mismatch (wakeup bench), close
to the 10 mV band of the wake-up row. The OTA had about 1 mV of systematic offset, up to
2.1 mV at ff_hot, because the mirror load ran at a different current density from the second
stage. The load is now 44/3, which leaves at most 0.14 mV at every corner, and the core's
output offset is 1.6 mV at tt.

The standard pfet_01v8 mirror load needed about 1.3 V of gate drive at 3 uA at tt and 1.4 V
at ss_cold, so the first stage collapsed at ss_cold. The load and the second stage are
pfet_01v8_lvt.

With mirrors of L = 2 the output sink carried 30 uA instead of 24, because its drain sits at
0.9 V against 0.64 V on the diode. The mirrors are now L = 3 with a 22x sink, for 34.8 uA in
all at tt.

The gain was 46 to 48 dB at ff_hot while the second-stage device ran at a far higher current
density than the load mirror, which left the mirror 0.18 V of drain voltage. The W/L ratios
are matched and the second stage is longer. Near the top of the swing the gain was 51 to 57
dB at ss_hot until the second stage was widened to 160/1.5.

A nulling resistor of 14 to 34 kOhm pulled the crossover out to 5 to 10 MHz, near the
resistor's own pole and the mirror pole, and the margin fell to 34 degrees at ss_cold with a
small load. The resistor is about 12 kOhm and the Miller capacitor 4.2 pF.

The offset sigma was 1.29 mV with a 40/2 input pair and a 16/2 load, because the
pfet_01v8_lvt matching coefficient in the kit is about twice that of the nfet. The pair is
60/2 and the load 16/3, for 0.92 mV in a 40-sample run at tt.

Bias and mid-rail buffer
------------------------

The beta multiplier rested at 32 nA at ss_cold while its mirrors were regular pfet_01v8,
which need about 1.33 V of gate drive at 1 uA there. Every mirror PMOS is pfet_01v8_lvt.

A single long start-up pull-up (W = 0.42, L = 20) stopped ngspice with a fatal model error at
ss, and L = 8 alone drew up to 2.4 uA. Four W = 0.42, L = 8 devices in series give about
0.35 uA.

The transient rested about 9% below the operating point and crept back over 100 us with the
default tolerances and trapezoidal integration. The bias and buffer benches run with
reltol = 1e-4 and Gear integration.

BIAS_OK first rose at about 1% of the current, because the detector compared the PMOS side
with the NMOS side while the start-up injection made them differ. It now depends on the NMOS
gate alone and trips near 87% of the final current. A detector of LVT devices pulled BIAS_OK
high at 0.1 to 0.3 V of supply at 125 C, so its PMOS mirror is of regular devices, which
starve at low supply. A half-width detector unit never tripped at ss_cold through the narrow
width effect, so the units are of full width. At ff_cold a glitch on BIAS_OK near 1.07 V of
supply came from the start-up step coupling through the replica, and a device now holds the
sense node low while the start-up injects.

With transistor mismatch, BIAS_OK never rose in 6 of 20 fixed-seed samples of the calibration
bench at ss_cold, and the integrators were never released. A mismatch testbench of the bias cell
alone, with every output loaded by an nfet_01v8 diode of W = 3, L = 3, forced NGATE down from
its operating point and read the current of the detector's NMOS copy where BIAS_OK fell. Over
20 samples this static trip point reached 139% of the final current at ss_cold and 107 to 113%
at tt, ss_hot and ff_cold, and BIAS_OK stayed low after power-down release in 4 samples at
ss_cold and in 1 at each of those three corners. A fit of the trip point against the threshold
offsets of the samples gave these contributions at ss_cold, as sigma in percent of the final
current.

.. list-table::
   :header-rows: 1

   * - pair
     - role
     - sigma before
   * - M1 and M2
     - PMOS mirror of the core, LVT
     - 13.0%
   * - M3 and M4
     - NMOS pair of the core
     - 7.4%
   * - M50 and M54
     - PMOS mirror of the detector
     - 9.5%
   * - M53 and M51
     - NMOS copies in the detector
     - 8.0%

The margin of the detector was 15% of a current whose delta VGS across R1 is about 55 mV at
ss_cold, so each millivolt of offset moved the trip point by 2 to 4%. The detector now runs at
four times the current, with M53 and M51 as four parallel copies of M3 and M4 and R2 as four
resistors in parallel, and M50 and M54 are W = 32, L = 8. The copies are parallel devices and
not fingers, because fingers change the model bin, and a first version with fingers tripped
well below its target. ngspice gives the copies of an m = 4 device one mismatch draw, so the
figures below take no credit for their averaging. This cut the detector's own sigma to 3.4%. The offsets of M1 to M4 move
the final current of the core itself, which no replica follows, so R2 was raised to 1.4 times
a quarter of R1 for a nominal trip point of 72% at ss_cold, 63% at tt and 57% at ff_hot. The
bias cell draws 16.2 uA at tt (bias bench), about 6 uA more than before, and BIAS_OK follows
the release after 1.04 us at ss_cold, where it took 0.68 us.

.. list-table::
   :header-rows: 1

   * - corner
     - static trip point, 20 samples
     - BIAS_OK after release
   * - tt
     - 49 to 80%, sigma 7.3%
     - 20 of 20
   * - ss_hot
     - 52 to 79%, sigma 6.4%
     - 20 of 20
   * - ss_cold
     - 51 to 98%, sigma 11.3%
     - 20 of 20
   * - ff_cold
     - 45 to 79%, sigma 8.0%
     - 20 of 20
   * - ff_hot
     - 48 to 68%, sigma 4.8%
     - 20 of 20

In the slow supply ramp BIAS_OK rises at 89 to 94% of the final current without mismatch (bias
bench, ff_cold and ss_cold), because the regular-Vt mirror of the detector starves until the
supply is near 1.1 to 1.4 V, and at 87 to 95% in every sample at all five corners. Near 0.6 V
of supply BIAS_OK stood up to 6 mV above the half-supply line of the bias bench in 4 samples at
ss_cold before the change and in 7 after it, and in 2 at ff_cold. The highest sample at ss_cold
trips at 98%, so the margin there is thin while M1 and M2 keep their size.

At ss_cold that trip point lay only 2.5 sigma below the final current, so about 0.6% of parts
would never raise BIAS_OK and never wake (review case C10), which 20 samples cannot show. The
``bias_trip`` bench now prints the static trip point of each sample as a percentage of that
sample's own final current, and the row bias_ok_trip holds its 3-sigma band over 20 samples
between 20% and 80% at every corner. The mirrors of the core and of the seven outputs went from
W = 4, L = 2 to W = 8, L = 4, four times the area at the same W/L. M3 went from 2/2 to 4/4, and
M4 from one device of eight fingers to eight separate 4/4 devices, which keeps the ratio of
eight and gives each unit its own mismatch draw. The start-up device M41 and the detector's
NMOS copies are built of the same 4/4 unit. R1 went from L = 280 to 264 to keep about 1 uA at
tt with the longer devices, and R2 to 1.8 times a quarter of R1, which sets the nominal trip
point near 50% of the final current, midway between the failure at 100% and the row's lower
limit.

.. list-table::
   :header-rows: 1

   * - corner
     - trip point before, 20 samples
     - 3-sigma band after, 20 samples
   * - tt
     - 49 to 80%, sigma 7.3%
     - 39.8 to 58.9%
   * - ss_hot
     - 52 to 79%, sigma 6.4%
     - 42.2 to 58.8%
   * - ss_cold
     - 51 to 98%, sigma 11.3%
     - 39.6 to 68.8%
   * - ff_cold
     - 45 to 79%, sigma 8.0%
     - 36.3 to 58.3%
   * - ff_hot
     - 48 to 68%, sigma 4.8%
     - 39.4 to 52.9%

The figures before are those of the table above, and the bands after are from the CI run of
commit 38cca83 on eight cores, named under CI run time. The bias start-up now reads 1.08 to
2.04 us over the five corners (bias bench), against 0.66 to 4.6 us before, and 1.37 to 1.84 us
at the three crossings against 0.32 to 0.51 us, far inside the 20 us of the row either way. The
bias cell draws 15.9 uA at tt, and BIAS_OK follows the release after 0.62 us at tt and 1.34 us
at ss_cold.

The divider was 0.8 mV off at ff_hot while its top PMOS switch had more resistance than the
bottom NMOS switch. The PMOS switch is W = 16 with four fingers.

Clock generator
---------------

The kit delay cell dlygate4sd3_1 stopped ngspice with a fatal model error at ss_cold and gave
only 0.23 ns at ff_cold. A starved inverter charging a MIM capacitor spread its delay 4.3
times from ff_cold to ss_cold. The non-overlap and early-phase delays are poly RC delays of
res_high_po and MIM, which spread about 1.6 times.

The first clock generator built from kit cells held 336 transistors, about half of the core,
and the filter bench took 7.4 minutes at tt. Own two-transistor drivers and set-reset release
stages bring it to 130, and the filter bench to 5.3 minutes at tt (one core).

The whole filter then took 27 minutes at ff_cold, where ngspice needed about 20 Newton
iterations a timepoint against 5 at tt. Every own NMOS driver at L = 0.15 and W above about
0.7 um made the kit model report non-convergence at fast and cold, which no simulator option
cured. The drivers are L = 0.18 at the same widths, for 6 iterations a timepoint at ff_cold.
Fingers are no way out, because the model bin is chosen by the total width and the model is
then evaluated outside it.

A kit flip-flop with its input tied high lost its first capture after reset at ss_cold, and a
negative-edge flip-flop captured on the wrong edge at ff_cold. The synchroniser is made of
reset latches with RC delays between them.

In a CI run with integ5 extracted, the run latch fell once in the filter deck at ss_hot, at
2.351 ms with IN through 1 kOhm, while PD was low. Every integrator was cleared and the filter
restarted, so the fit read -0.599 dB at 2 kHz. The same deck, rerun to 2.4 ms with the clock
generator's nodes saved, showed the second and third release stages, sync2 and run, both take
their other state in one step of about 1 ns at a rising edge of p2. PD, BIAS_OK and the
synchroniser's reset stayed steady and neither stage's set input was active. This is the
comparator's failure again (see below). Over a step of nanoseconds the few femtofarads of a
latch node barely enter the Newton matrix, so Newton solves the latch as a bistable DC problem
and may end in either state. Each of the two stages now takes its hold input through
res_high_po of 0.35/360 um and 200 fF of MIM, about 40 ns, so the hold input moves a few per
cent at most in a step of nanoseconds and the latch has one solution until it is set or reset.
Set and reset act on the other inputs and are not delayed. The filter deck at ss_hot then read
no fall of run, +0.029 dB at 2 kHz and 37.61 dB at 5 kHz, and the wake-up deck at ss_hot
2.37 us, each from ``signoff sim`` at ss_hot.

This generator was later replaced by one of own gates, under Clock generator that converges
below.

Comparator
----------

Regular-Vt PMOS loads pulled the preamplifier outputs to 0.31 V at ss_cold and the latch
never fired. LVT loads at W/L = 0.5 hold the outputs at 0.64 to 0.79 V there.

With the default time step the latch decided against a 22 mV preamplifier difference
(comparator deck at ff_cold, -1 mV decided high), and a 0.1 ns maximum step in that deck hid
it. The clock switch alone was the latch tail, and the whole decision took about 0.2 ns, one
time step. An implicit integrator that steps over a regenerative mode much faster than its
step damps that mode and can reverse it, so the step and not the input chose the outcome. The
tail then carried 4 uA from the bias mirror in series with the clock switch, which stretches
the decision to about 20 ns, and the deck then decided +-1 mV correctly at every corner with
its default step.

A bisection of the threshold still moved with the step (comparator_offset at tt). It read
0.60 mV with the default 5 ns maximum step and within 4 uV of zero with 0.2 ns and 0.05 ns,
and inputs of +0.2 and +0.4 mV decided low while -0.2 mV decided high. The latch regenerated
from about 4 mV at its inputs, which the simulator's error on the full swing of the latch nodes
can outweigh. A second preamplifier stage of 4 uA now drives the latch, and the two stages put
about 1 V on the latch inputs at 10 mV of input. The threshold then read within 0.011 mV of
zero at tt, ss_cold and ff_cold with the default step, 0.2 ns and 0.05 ns, and the comparator
deck gives the same decisions at every corner with its maximum step removed and with 0.05 ns.

In the switching core, decisions far from the threshold still came out wrong with the
default tolerances, 2 of 122 at tt (comparator_core, 1.4 mV decided low and 2.5 mV decided
high). The saved latch nodes show the cause. The latch decided correctly within 20 ns of the
strobe, and about 35 ns later both decision nodes swapped in a single time step of 2.75 ns
at the rising edge of p1. In trim_core at tt the same swap came in a step of 3 ns in which p1
rose from 0 to 1.68 V. The clock generator times p1 with an RC delay, so the simulator need
not see the edge coming, and in these runs it crossed the edge in one step in which the whole
core moved.
Over a step of nanoseconds the few femtofarads of a decision node add well under a
microsiemens to the Newton matrix, so the latch is solved as the DC problem of a bistable
circuit, and Newton may end in either state. The charge on these nodes also lies below
ngspice's chgtol, so the truncation check does not reject the step.

The circuit was changed where it was weak first. The 4 uA tail let the tail node rise to
2.2 V as the clock switch closed, so regeneration started only 10 ns after the strobe, and the
latch also fired before the sampling switches had opened. The latch now fires once the
switches are open, and its tail is the clock switch alone. It decides within 1.4 ns at every
corner. Neither change stopped the flips, and neither did a one-shot of 6 ns after which the
set-reset latch alone held the decision (trim_core, 2 errors, and comparator_offset, where
the swap came in the step in which the one-shot's own inverter switched), 18 fF on each
decision node (trim_core, 1 error), chgtol = 1e-16 (trim_core, 1 error), trtol = 1
(comparator_core, 1 error), or reltol = 1e-4 with half the maximum step (comparator_core, 1
wrong decision). The set-reset latch was no safer than the dynamic one. In the comparator
deck at tt it lost its state with both inputs low, in the step where the strobe's buffer began to switch,
and the fourth decision came 0.41 ns before its strobe. In trim_core it fell in the step of
the rising edge of p2.

The decision is now held as charge and not by feedback. A capture window of about 6 ns,
timed by an RC delay from the latch's fire, closes long before p1 rises. In it a pair of
L = 0.5 switches copies the latch's set output onto 50 fF, an inverter reads that node, and
the node is cleared while the comparator is disabled. Charge on a capacitor has one solution
in each step, where a latch has two. With the default tolerances every decision then held in
comparator_core and trim_core at tt, and comparator_core with half the maximum step, 0.1 us,
gave the same thresholds within 0.5 uV and flipped at the same samples. The comparator deck's
row comparator_decision_after_strobe catches a decision that comes before its strobe. The
comparator's benches and every bench of the whole core run Gear with the default tolerances.

The first ramp of comparator_core was set on VDD/2 and started 8 mV below it. At ss_cold OUT
came no lower than 1.8 mV below VCM, short of the 2 mV at which the search starts, and the
bench gave no threshold. The ramp now rides on VCM and starts 12 mV below it, and at ss_cold
the thresholds read 0.30 mV rising and 0.28 mV falling.

The input pair was W = 20, L = 4, for an offset of 1.10 mV sigma at tt (comparator_offset),
almost all of it the pair's. At W = 40, L = 6 the offset reads 0.71 to 0.74 mV with the 4 uA
latch tail and 0.55 to 0.58 mV without it, at the five corners.

The power-down current of the whole core read 60 uA at ff_hot (powerdown bench). The
set-reset latch that holds the decision had both inputs low while disabled, so the operating
point left it metastable at 0.86 V and its gates drew 29 uA each way. The latch was then
cleared while the comparator was disabled, and the core drew 2.7 uA in power-down. The
stored decision that replaced the latch is cleared the same way.

The logic reads the held decision one clock after the strobe, and longer if CLK stops in
between, while the held node leaks through its capture and clear switches (review case C12).
The comparator deck therefore runs two more comparators that decide once, at +10 and -10 mV,
and are strobed no more, and reads the held node 10 periods (78.1 us) after the strobe. The
rows comparator_held_high and comparator_held_low require the held level to stay at least
0.4 V beyond half the supply, the threshold of the inverter that reads it, at every corner,
and two more rows require the same in 20 mismatch samples at ff_hot. The node holds without
a latch. A held high falls by 107 mV in 10 periods at ff_hot and by at most 126 mV over the
20 samples, and a held low rises by 32 mV, each from the decision level.

.. list-table::
   :header-rows: 1

   * - corner
     - held high, above half the supply
     - held low, below half the supply
   * - tt
     - 0.914 V
     - 0.916 V
   * - ss_hot
     - 0.772 V
     - 0.806 V
   * - ss_cold
     - 0.789 V
     - 0.822 V
   * - ff_cold
     - 1.025 V
     - 1.009 V
   * - ff_hot
     - 0.932 V
     - 0.983 V
   * - ff_hot, 20 samples
     - 0.894 to 0.949 V
     - 0.983 to 0.984 V

These are the figures of ``signoff sim signoff/mazelin.toml comparator``, which ran the five
corners and the 20 samples at ff_hot. Every other comparator row held in the same run.

Trim DAC
--------

The first DAC gated its left plates with ten kit multiplexers, 174 transistors in all, which
slowed the whole filter run. Each bit now joins one of two shared plate nodes through a static
switch set by its code bit, and only the two shared nodes switch, for 81 transistors.

The step at OUT read 2.49 mV a code at ss_hot and 3.03 mV at ff_cold, 25% above the 2.0 and
2.44 mV for which the DAC was sized (review case C11). The unit of 57 fF was sized when integ1
took IN through 10 units. The capacitor table was later searched again with tcllib's
Nelder-Mead, and the new table gives integ1 8 input units and changes the branches that set
the DC gain from integ1's summing node to OUT. A charge at that node reaches OUT as a voltage
at IN does, divided by the DC weight of the branches, and that weight fell from 9.94 to 7.95
units, which is 8 units divided by the DC gain of 1.0057. The same charge therefore moves OUT
by 10/8 as much, and the DAC was not sized again.

The references VCM + Vt and VCM - Vt are taps of the mid-rail buffer's divider, so the step
follows VDD, by 1.22 from 1.62 to 1.98 V. The window of 2.0 to 2.5 mV allows 1.25. A
reference that does not follow VDD would need a bandgap, which the core does not have. The
only supply-independent quantity in it is the bias current, set by the difference of two
gate voltages near weak inversion across R1, close to proportional to absolute temperature. A
step derived from it would move with the absolute temperature, by up to 1.7 times from -40 to
125 C by that estimate. The divider is kept,
and its Vt segments are set from the spread that the model bench measured. Each segment went
from res_high_po W = 1, L = 4.37 (0.008 of the string) to W = 4, L = 16.75 (0.0065). The wider
segment puts the contact heads at 6% of its resistance instead of 17%, and its mismatch sigma
at about 0.4% instead of 1.8% by the kit's matching coefficients. The unit of 57 fF is unchanged, so
the trim_dac rows keep their limits, and the deck's references are now VCM +- 0.0065 VDD as
from the divider.

The model bench prints the step at OUT as ``trim_step_out_mv``, read from the model at codes
0 and 31 with CAL_EN low, and the row trim_step_out holds it between 2.0 and 2.5 mV at every
corner. The figures before the change are the trim charge that the model bench printed then,
times the 2.010 mV a code at 0.016 of the logic bench. The figures after it are from
``signoff sim signoff/mazelin.toml model`` at the five corners.

.. list-table::
   :header-rows: 1

   * - corner
     - supply
     - trim charge before
     - step at OUT before
     - trim charge after
     - step at OUT after
   * - tt
     - 1.80 V
     - 0.0220
     - 2.76 mV
     - 0.01793
     - 2.252 mV
   * - ss_hot
     - 1.62 V
     - 0.01984
     - 2.49 mV
     - 0.01643
     - 2.063 mV
   * - ss_cold
     - 1.62 V
     - 0.0201
     - 2.53 mV
     - 0.01650
     - 2.072 mV
   * - ff_cold
     - 1.98 V
     - 0.0241
     - 3.03 mV
     - 0.01935
     - 2.430 mV
   * - ff_hot
     - 1.98 V
     - 0.0237
     - 2.98 mV
     - 0.01925
     - 2.417 mV

The spread from ss_hot to ff_cold fell from 1.215 to 1.178, and the step a volt of supply now
reads 1.273 mV at ss_hot and 1.220 mV at ff_hot. The geometric centre of the corners, 2.239
mV, lies on that of the window, 2.236 mV, with 3.1% to spare at the bottom and 2.8% at the
top. Fifteen and a half steps of 2.063 mV give a range of +-32.0 mV at the lowest supply.

Extraction adds about 5% of fringe capacitance to every unit of integ1 while the DAC's units
stay schematic, which would take the step at ss_hot to about 1.96 mV. The Vt segments must be
set again from the extracted integ1. A setting 2.5% higher than the present one would hold
the window on the schematic and after a 5% fall, but with less than 0.5% to spare at each
end, so the step is centred on the window for the schematic integ1.

The trim_dac deck with the smaller references read a unit of 46.2 to 62.2 fF, an MSB of
15.97 to 16.18 units, a full scale of 30.94 to 31.44 units and an error of the step from code
15 to 16 of 0.004 to 0.078 units (``signoff sim signoff/mazelin.toml trim_dac``). With
references of 0.008 VDD the same figures were 15.98 to 16.17 and 30.95 to 31.39, so the full
scale at ff_hot stands 0.06 units below its limit of 31.5, against 0.11 before.

The search ended at the highest code that leaves OUT at or below the comparator's threshold,
so the trimmed offset lay up to one step below VCM. The DAC now has one more unit, which sits
on the negative node while CAL_SHORT is high and on VCM otherwise. While the logic searches
it holds OUT half a step lower, so the search ends at the highest code that leaves OUT no more
than half a step above the threshold, and the residual after the search lies within half a
step of it on either side. With CAL_SHORT low the unit carries no charge, so a code set from
TRIM_IN gives the same OUT as before. The unit and its two static switches and inverter add
six transistors. The row trim_dac_search_shift holds the shift between 0.4 and 0.6 steps,
and the trim_dac deck read 0.499 to 0.558 over the five corners. The model's trim charge is
TRIM_STEP times the code less 15.5, and less 16 while CAL_SHORT is high.

Power-down
----------

The power-down bench first held PD from power-up, so a state left by operation was never
measured. It now runs a full-scale 2 kHz tone for 48 us, enters power-down, and averages the
supply current over 30 us each with CLK running, stopped high and stopped low. At ff_hot
(powerdown bench) the three read 2.82, 2.72 and 2.72 uA, so no path is left by operation or
by a stopped clock.

OTA offset with mismatch
------------------------

The ota_offset bench closes the reset of every integrator in its power-down clear state, so
each OTA follows VCM and OUT minus VCM is its input offset. Over 20 fixed-seed samples the
sigma of integ1's offset is 1.11 to 1.18 mV over the five corners (ota_offset bench, highest
at ss_cold), against the plan's 1.2 mV for integ1, and 0.92 to 1.06 mV for the other four
against 1.5 mV. integ1 has the same OTA as the others, so its margin is thin.

Extraction renumbers the devices and so deals new mismatch draws, and a sigma over 20 samples
scatters by about 16%, so that margin would have failed about one deal in five. Before the
integrators were drawn, the input pair grew from 60/2 to 120/2 um and the mirror load from
44/3 to 51/3.5 um at its former current density, which still matches that of the second
stage. Scaling each alone split the former 1.15 mV at ss_cold into about 0.91 mV from the
load and 0.70 mV from the pair. A longer load lowers its pole, and with the load at 60/4 um
the worst phase margin fell to 61.6 deg at ff_hot, so the load stops at L = 3.5 um and the
pair takes the rest of the area at L = 2 um, where its higher gm also lowers the load's share.
The ota_offset and ota benches, run with ``signoff sim`` at each corner on commit 13aee7b, gave
these figures for the four integrators that are still schematics, against the CI run of commit
c07ed6a for the phase margin before. The worst phase margin is integ3's loop in p2.

.. list-table::
   :header-rows: 1

   * - corner
     - offset sigma, integ1
     - worst of integ2 to integ4
     - worst phase margin of the ten loops, before
     - after
   * - tt
     - 0.817 mV
     - 0.739 mV
     - 71.99 deg
     - 67.98 deg
   * - ss_hot
     - 0.873 mV
     - 0.789 mV
     - 74.60 deg
     - 71.00 deg
   * - ss_cold
     - 0.883 mV
     - 0.798 mV
     - 77.60 deg
     - 74.15 deg
   * - ff_cold
     - 0.807 mV
     - 0.729 mV
     - 71.23 deg
     - 66.79 deg
   * - ff_hot
     - 0.794 mV
     - 0.717 mV
     - 67.56 deg
     - 63.21 deg

At the three crossings (``signoff sim`` of crossings/mazelin_crossings.toml on the same commit)
integ1's sigma is 0.80, 0.86 and 0.83 mV and the worst phase margin 63.1, 69.4 and 69.8 deg at
ff_hot_low_supply, ss_cold_low_passives and ff_hot_high_passives. With ``signoff sim`` on the
same commit, the model bench at ff_hot read a DC gain of 4400.8 against 4242.6, 0.0899 dB of
ripple against 0.0906 dB and a trim step of 2.4167 mV at OUT against 2.4172 mV, and the noise
bench 59.4 to 79.7 uV against 59.9 to 80.2 uV, each against the CI run of commit c07ed6a. In
these runs integ5 was still extracted from its layout with the former OTA.

Layout of the integrators
-------------------------

Each integrator is drawn by a Magic script of its own, ``layout/integ1.tcl`` to
``layout/integ5.tcl``, which gives only its ports, its switches and its capacitor array. The
OTA is drawn once by ``layout/ota.tcl`` as cell ``ota``, and the switch once by
``layout/tgate.tcl`` as cell ``tgate``. ``layout/array.tcl`` places the common-centroid array
of every integrator, and ``layout/paint.tcl`` holds the grid, the vias, the placement of the
kit's device generators and the tracks that join device terminals to a bank of lines.

Every top cell has a bank of vertical metal3 lines at its left edge, one for each net, and
each port's line runs down to the bottom edge, where it is labelled. From the bottom up the
cell holds a channel of metal2 tracks for the phases, one row of switch cells, a channel for
the supplies, the switched plates and the summing node, the OTA cell, and the array. The
switch row lies between the phase tracks and the summing node's track, which is the top track
of its channel and runs only to the first switch. The OTA cell has its own bank and channels,
and its nine ports are metal2 pins at its left edge that the integrator joins to its bank
lines, with inp on vcm. The input pair is four units of four 15 um fingers (L = 2 um) and the
mirror load four units of two 12.75 um fingers (L = 3.5 um), each row in the order A B B A
between two dummy units, so that each device of the pair has W = 120 um and each device of the
load W = 51 um, as in the schematic.

Each array reads its group counts from the comment lines of the integrator's subcircuit in
``netlist/capacitors.spice``. The inner array is odd by odd, so that every group can be
centred on the middle unit by point symmetry, and its spare units are dummies. The largest odd
group takes the centre unit. A second odd group takes the three neighbours at row and column
offsets (0, 1), (1, -1) and (-1, 0), which sum to zero, and a third takes their mirror images.
Every other unit is paired with its mirror image about the centre. The script stops with an
error if a group's count or first moment about the centre is wrong, and
``tests/array_test.tcl`` checks every integrator's array independently. Each unit of a group
has its top plate on sum or right and its bottom plate on the switched side, as the capacitor
netlist orients them.

The units sit at a pitch of 11.6 um across and 12.6 um up. The bottom-plate lines run on
metal2 under each row, within 1.5 um of its centre, and the top-plate lines of sum and right run on metal4 in the gap above
and below it, sum above the units whose top plate is on sum and right below the units whose
top plate is on right. A comb of metal4 on vss surrounds every unit and stands between the
units and the lines and between neighbouring units. It is broken only where a unit's own stub
crosses to its line, and it reaches vss through the bottom-plate contact of every dummy unit.
Metal3 on vss lies under the lines in each gap between rows and joins the plates of the ring's
dummy units at both ends. In the bank, the lines of sum and right come first, in the order
vdd, sum, vss, right and vcm, so that each has a quiet line on either side.

.. list-table::
   :header-rows: 1

   * - integrator
     - units
     - inner array
     - inner dummies
     - odd groups
   * - integ1
     - 87
     - 9 by 11
     - 12
     - cint1 51, b1_i2 11, k1_w3 9
   * - integ2
     - 104
     - 9 by 13
     - 13
     - cint2 87, dummy 13, b2_v1 9
   * - integ3
     - 185
     - 13 by 15
     - 10
     - cint3 125, b3_i4 13, k3_v1 13
   * - integ4
     - 117
     - 9 by 13
     - 0
     - cint4 95
   * - integ5
     - 143
     - 11 by 13
     - 0
     - cint5 57, k5_w3 57, b5_i4 21

The LVS schematic of each integrator, ``build/lvs/integN.spice``, is its netlist with the OTA,
the switch and its capacitor subcircuit. The netlists of the integrators no longer carry
estimated wire loads, since every bench of the main configuration simulates all five
extracted (Extracted ladder below).

The first run of ``make layout`` reused instance names. The capacitor group counts were read
into the same variable as the instance counter, so ``magic::gencell`` changed an existing
resistor instance instead of placing a capacitor unit and printed "Capacitor width must be
<= 0.350". The instance counter now has its own name.

The kit's MIM generator refuses a side longer than 30 um. Asked for the OTA's 30 by 35 um
compensation capacitors, it printed "Capacitor length must be <= 30.0" and drew 30 by 30 um.
The OTA script passes ``lmax 35`` to the generator.

The first array of integ5 ran all five bottom-plate lines under every row and both top-plate
lines across every channel. ``signoff run signoff/integ5.toml`` gave 4,846 fF of wiring
capacitance, 294 fF of it from right to sum, and 77.07 deg of phase margin at ff_hot in p2.
Each line now stops at the last unit that needs it, which gave 4,072 fF, 193 fF from right to
sum, and 77.29 deg at ff_hot.

integ5 has no switch on p2e, p2eb, p1ev or p1evb, so the first integ5 built on the shared
scripts drew no line for those ports, and ``signoff run signoff/integ5.toml`` refused to
extract it with "the port p2e has no label on a drawn shape of the top cell". Every port's
line now runs to the bottom edge with its label, whether or not the cell uses it.

The first arrays on the shared scripts added capacitance to some groups and not to others.
With all five integrators extracted, the filter read +0.195 dB at 2 kHz and 37.93 dB at
5 kHz at tt, against +0.032 dB and 37.79 dB with integ1 to integ4 as schematics
(``signoff sim signoff/mazelin.toml filter --corner tt`` on commits 4649336 and 116df5b). The ideal
LDI response of ``scripts/ladder.tcl`` with the extracted capacitance between the two plate
nets of each group gave +0.208 dB at 2 kHz and moved the notches from 4758 and 6832 Hz to
4774 and 6875 Hz, while the same capacitance spread evenly over every group moved nothing.
There were two causes. In the bank, the line of right ran beside the line of one bottom-plate
net over the whole height of the array (left_v1 in integ2, left_i2 in integ3, left_w3 in
integ4 and left_i4 in integ5, and left_in one line further in integ1), and the line of sum
ran beside that of out. Each of those groups grew alone, b2_v1 by 15%. In the array, Magic's metal4
fringe reaches 8 um, and the top-plate lines and each unit's top plate coupled to the bottom
plates of the units beside them, most of all to the metal4 strip that the kit's generator
draws beside each top plate as the bottom-plate contact. This gave 26 to 50 fF from right to
out in each integrator and 6.5 to 16 fF from sum to each left net. With the bank already
reordered, a metal3 shield under the lines alone took right to out in integ2 only from 26.4 to
21.0 fF, since the metal4 fringe passes over it. The bank now puts quiet lines beside sum and
right, and the metal4 comb described above stands between every unit and the lines and units
of other groups. The comb and the
lines need 1.6 um more of row pitch, since the kit keeps other metal3 1.34 um from a MIM top
plate and other metal4 0.4 um from a top plate wider than 3 um.

The capacitance between the two plate nets of each group, per unit, in the extraction by
``make pex``:

.. list-table::
   :header-rows: 1

   * - group
     - before
     - now
   * - cint1
     - 7.91 fF
     - 7.21 fF
   * - k1_w3
     - 7.94 fF
     - 7.28 fF
   * - b1_in
     - 8.43 fF
     - 7.32 fF
   * - b1_v1
     - 7.57 fF
     - 7.31 fF
   * - b1_i2
     - 7.58 fF
     - 7.28 fF
   * - cint2
     - 7.92 fF
     - 7.20 fF
   * - b2_v1
     - 9.09 fF
     - 7.30 fF
   * - b2_w3
     - 7.57 fF
     - 7.32 fF
   * - cint3
     - 7.91 fF
     - 7.20 fF
   * - b3_i2
     - 8.75 fF
     - 7.29 fF
   * - b3_i4
     - 7.58 fF
     - 7.29 fF
   * - k3_v1
     - 7.92 fF
     - 7.28 fF
   * - k3_v5
     - 7.92 fF
     - 7.25 fF
   * - cint4
     - 7.92 fF
     - 7.20 fF
   * - b4_w3
     - 8.49 fF
     - 7.26 fF
   * - b4_v5
     - 7.60 fF
     - 7.32 fF
   * - cint5
     - 8.10 fF
     - 7.22 fF
   * - b5_i4
     - 8.25 fF
     - 7.25 fF
   * - b5_v5
     - 7.62 fF
     - 7.34 fF
   * - k5_w3
     - 7.75 fF
     - 7.21 fF

Every group is now within 1.7% of its integrator's cint. Right couples 1.7 to 4.8 fF into out
and sum 0.8 to 1.2 fF into each left net. Right still couples 5.6 fF into v1 in integ3, which
is 5.9% of k3_v1, and 6.3 fF into w3 in integ5, 1.5% of k5_w3. With the extracted capacitance
of each group, the ideal response reads +0.026 dB at 2 kHz and 37.91 dB at 5 kHz, against
+0.029 dB and 37.89 dB nominal, with notches at 4759 and 6834 Hz. With right to out added to
each cint it reads the same at 2 kHz, with notches at 4758 and 6833 Hz. The vss comb adds to
the wiring capacitance, and sum now has 340 to 690 fF to vss against 84 to 136 fF before.

``signoff run signoff/integN.toml`` on commit 757e013 gave these figures for each integrator.
DRC is Magic's full rules and the kit's KLayout deck, and LVS is netgen against the schematic
with its capacitor netlist. The runs on commits 4e6f018 and e818407, before the comb, gave
3,083, 2,896, 4,801, 3,078 and 3,876 fF of wiring and 51,844, 49,001, 63,935, 49,001 and
54,463 um2 for integ1 to integ5.

.. list-table::
   :header-rows: 1

   * - integrator
     - DRC
     - LVS
     - wiring
     - area
     - lowest phase margin
   * - integ1
     - no violation
     - 125 devices and 31 ports match
     - 3,722 fF
     - 55,521 um2
     - 84.63 deg, ff_hot, p1
   * - integ2
     - no violation
     - 134 devices and 28 ports match
     - 3,578 fF
     - 52,586 um2
     - 85.94 deg, ff_hot, p1
   * - integ3
     - no violation
     - 215 devices and 30 ports match
     - 6,111 fF
     - 69,303 um2
     - 61.90 deg, ff_hot, p2
   * - integ4
     - no violation
     - 147 devices and 28 ports match
     - 3,838 fF
     - 52,586 um2
     - 78.05 deg, ff_hot, p2
   * - integ5
     - no violation
     - 173 devices and 28 ports match
     - 4,840 fF
     - 58,743 um2
     - 74.23 deg, ff_hot, p2

The planted fault of integ5, ``tests/cases/faults/pair_gate_on_inn.patch``, lands one gate of
an inp unit of the OTA's input pair on the inn track, and the same run reported it caught by
LVS. A second planted fault, ``tests/cases/faults/middle_row_bottom_plates.patch``, lies in the
shared array script. In the middle row of every array it ties each unit's bottom plate to the
net of the unit on its left, and ``signoff run signoff/integ3.toml`` on commit 891cc67
reported it caught by LVS, with 13 capacitors in the layout against 6 in the schematic,
parallel ones counted as one. The ``integN_loop`` benches gave these phase margins on the extracted layouts, each with
its integrator's switched load from ``netlist/loads.spice`` and, for integ1, the trim DAC on
the summing node.

.. list-table::
   :header-rows: 1

   * - corner
     - integ1 p1
     - integ1 p2
     - integ2 p1
     - integ2 p2
     - integ3 p1
     - integ3 p2
     - integ4 p1
     - integ4 p2
     - integ5 p1
     - integ5 p2
   * - tt
     - 88.58
     - 96.88
     - 91.19
     - 98.37
     - 68.36
     - 66.32
     - 105.35
     - 83.29
     - 79.38
     - 78.29
   * - ss_hot
     - 91.93
     - 99.46
     - 94.47
     - 102.18
     - 72.24
     - 69.39
     - 108.48
     - 87.83
     - 82.79
     - 81.32
   * - ss_cold
     - 97.77
     - 101.98
     - 97.56
     - 108.24
     - 77.57
     - 72.15
     - 111.09
     - 95.16
     - 86.01
     - 83.18
   * - ff_cold
     - 87.13
     - 95.63
     - 89.44
     - 96.10
     - 66.77
     - 65.13
     - 103.00
     - 81.13
     - 77.58
     - 76.76
   * - ff_hot
     - 84.63
     - 92.43
     - 85.94
     - 93.24
     - 63.99
     - 61.90
     - 99.87
     - 78.05
     - 75.34
     - 74.23

All figures are in degrees. integ3 has the least margin, 1.9 deg above its bar at ff_hot in
p2, where its output drives 80 units in the other integrators. It read 62.36 deg there before
the comb, which adds to the capacitance of the summing node. On the schematic the same loop
reads 63.21 deg (``signoff sim signoff/mazelin.toml ota --corner ff_hot`` on commit e13530f),
against 67.6 deg for the lowest loop in the CI run of c07ed6a, before the OTA's pair and load
grew. integ5 reads 74.23 deg at ff_hot in p2 against 76.75 deg before the OTA's pair and load
grew to their present sizes and the layout was rebuilt on the shared scripts. The extracted
coupling into the summing node from all the phase lines together is 0.15 fF in every
integrator, and right couples 116 to 214 fF into sum.

Extracted ladder
----------------

Every bench of the main configuration simulates all five integrators extracted from their
layouts. Each [[cell]] of ``signoff/mazelin.toml`` names ``build/pex/integN.spice``, which
``scripts/merge_fingers.tcl`` writes from Magic's extraction. Magic writes one instance a
finger, 72 to 80 transistors an integrator against 27 to 35 in the schematic, and 12 of them
are dummies with every terminal on one net. With all five extracted that way the core held
about 650 transistors against about 450, and 3,764 circuit equations against 2,639. The script
makes the fingers of each transistor, which share their nets, their model and their size, one
instance with m and mult set to their count. ngspice then evaluates one device, and mult
keeps the kit's mismatch at that of the fingers together. Drain and source areas and
perimeters are summed on the right side of each finger and averaged, and elements whose
terminals all lie on one net are left out. The filter deck at tt, each run alone on one core
beside other simulations (``signoff sim signoff/mazelin.toml filter --corner tt``), gave these
times and figures.

.. list-table::
   :header-rows: 1

   * - netlist
     - commit
     - time
     - gain at 2 kHz
     - attenuation at 5 kHz
     - supply current
   * - integ5 extracted, integ1 to integ4 schematic
     - 116df5b
     - 689 s
     - +0.0318 dB
     - 37.789 dB
     - 199.59 uA
   * - all five, Magic's extraction
     - 4649336
     - 1116 s
     - +0.1948 dB
     - 37.929 dB
     - 198.21 uA
   * - all five, fingers merged
     - 2116f48
     - 682 s
     - +0.1948 dB
     - 37.934 dB
     - 198.21 uA
   * - all five, fingers merged, arrays shielded
     - 6f40d1c
     - 655 s
     - +0.0097 dB
     - 37.747 dB
     - 198.20 uA

The merged netlist read the same figures as Magic's, within 0.005 dB, in 61% of its time,
and so the extracted ladder costs the benches no more than integ5 alone did. The second and
third runs are before the arrays were shielded (Layout of the integrators above). With the
shielded arrays the gain at 2 kHz lies 0.022 dB below that of the first run and 0.019 dB below
the ideal response of the capacitor table.

The schematics carried 25 to 30 fF of estimated wire load on each summing node. The
extraction with shielded arrays gives these capacitances from the summing node to vss and to
the plates of its own integrator, the latter mostly the fringe between the plates of the units
of cint and of the coupling groups.

.. list-table::
   :header-rows: 1

   * - integrator
     - estimate
     - to vss
     - to its own plate nets
     - to all other nets
   * - integ1
     - 25 fF
     - 342.5 fF
     - 551.1 fF
     - 8.1 fF
   * - integ2
     - 25 fF
     - 424.8 fF
     - 742.9 fF
     - 6.3 fF
   * - integ3
     - 30 fF
     - 694.0 fF
     - 1354.1 fF
     - 7.4 fF
   * - integ4
     - 25 fF
     - 429.0 fF
     - 813.9 fF
     - 6.3 fF
   * - integ5
     - 25 fF
     - 513.2 fF
     - 986.9 fF
     - 6.9 fF

The capacitance to vss only lowers each loop's feedback factor, and the integ1 to integ5
loop rows hold at every corner with it. The trim DAC's units stay schematic, so the fringe of
integ1's units lowered the step at OUT from 2.063 to 1.965 mV at ss_hot (model bench, commit
4649336), below the 2.0 mV of the row. The Vt segments of the mid-rail divider went from
res_high_po 4/16.75 to 4/17.65 um, 0.0068 of the string, and the trim_dac deck takes its
references at that fraction. The model bench with the shielded arrays (``signoff sim`` on
commit 6f40d1c) read the step and the response below, against the same bench with integ1 to
integ4 as schematics and integ5 drawn before the shield (commit 116df5b). The notches are read
from the model's stopband points 100 Hz apart, between the two points on either side of each
minimum, which puts the ideal notches of 4758 and 6832 Hz at 4762 and 6831 Hz.

.. list-table::
   :header-rows: 1

   * - corner
     - trim step at OUT, schematics
     - extracted
     - gain at 2 kHz, schematics
     - extracted
     - notches, schematics
     - extracted
     - ripple, schematics
     - extracted
   * - tt
     - 2.2511 mV
     - 2.2494 mV
     - +0.0201 dB
     - +0.0205 dB
     - 4761.8 and 6830.8 Hz
     - 4758.8 and 6823.6 Hz
     - 0.0830 dB
     - 0.0838 dB
   * - ss_hot
     - 2.0627 mV
     - 2.0741 mV
     - +0.0197 dB
     - +0.0200 dB
     - 4761.7 and 6831.0 Hz
     - 4759.1 and 6824.6 Hz
     - 0.0838 dB
     - 0.0846 dB
   * - ss_cold
     - 2.0719 mV
     - 2.0826 mV
     - +0.0182 dB
     - +0.0185 dB
     - 4761.5 and 6831.1 Hz
     - 4759.0 and 6824.5 Hz
     - 0.0855 dB
     - 0.0863 dB
   * - ff_cold
     - 2.4300 mV
     - 2.4104 mV
     - +0.0203 dB
     - +0.0207 dB
     - 4761.6 and 6830.9 Hz
     - 4758.3 and 6822.5 Hz
     - 0.0820 dB
     - 0.0833 dB
   * - ff_hot
     - 2.4167 mV
     - 2.3978 mV
     - +0.0173 dB
     - +0.0176 dB
     - 4761.5 and 6830.8 Hz
     - 4758.2 and 6822.2 Hz
     - 0.0851 dB
     - 0.0865 dB

The extraction moves the model's notches down by 3 Hz and 7 to 9 Hz and its gain at 2 kHz by
less than 0.001 dB. The settling parameter that the model takes from each extracted
integrator is 2.9e-4 to 2.2e-3 over the five corners, against -1.0e-4 to 1.2e-3 with integ1
to integ4 as schematics, and carries the transfer error that the extracted capacitances
leave.

The first CI run with every integrator extracted (commit 16e1087, on six cores) failed two
checks. In the wake-up bench at ff_cold, PD rose at each entry into power-down, fell back
below mid-rail for 0.4 to 0.7 ns and rose again, the ringing of trapezoidal integration on a
node that switches within one step. The post-processing script counted each dip as a release
of PD and found 9 where the deck has 5. A fall of PD counts as a release now only if PD stays
below mid-rail for 100 ns. Read that way, the same waveforms give 1.387, 1.344, 1.383 and
1.044 us at ff_cold and the same figures as before at the other four corners, and the script
test ``wakeup-post-dip-of-pd`` holds such a dip. The planted circuit fault of the OTA, whose
second Miller capacitor was entered 3 um wide in the schematic, no longer reached the OTA phase
margin row, since that bench now simulates the OTAs of the extracted layouts. The fault now
leaves out the second Miller capacitor in the schematic and in the layout alike, so that the
extraction still matches the schematic, and ``signoff sim`` of the OTA bench at ff_hot with it
read 32.8 deg. The output-sink fault patches the schematic alone, and is caught through the
model, which takes each OTA's DC gain from a deck of that schematic.

Simulation time and tolerances
------------------------------

The filter deck ran with trtol = 20 and bypass until a latch of the clock generator flipped
in one time step and the filter restarted (review case C9). With the default trtol and
trapezoidal integration the same deck at tt took 6.9 minutes but restarted too. Fitted
against its own last 100 held samples, OUT stood 252 mV off at 1.27 ms and rang down with the
ladder's slowest pole, so the fit of the last 256 samples left 4.6 mV rms of residual and read
40.3 dB at 5 kHz. A second trapezoidal run at tt, with integ5 extracted, was clean. Gear
integration with the default tolerances gave clean runs at tt with IN through 1 kOhm and
10 kOhm and at ff_cold, each with a residual of 0.13 mV rms, so every bench of the whole core
ran Gear with the default tolerances and no bypass until the trapezoidal runs described under
Trapezoidal integration below.

The Gear run of the filter deck at tt took 11.6 minutes alone (696 s of analysis). It took
155,000 time points for 512 clocks, 225 accepted and 78 rejected in each clock period, with
4.6 Newton iterations a point. Device evaluation took 66% of the time, factorisation 15% and
the solve 6%. The accepted points of one period cluster at the clock generator's edges, with
steps of 0.05 to 0.1 ns for some 3 ns around each phase edge, and 20 to 80 ns apart between
them. The trapezoidal run took 141 accepted points a period. The core holds 437 MOSFETs. The
clock generator has 130 of them, the five OTAs 75, the 34 switches 68, the comparator 61, the
trim DAC 50, the bias 39 and the mid-rail buffer 12. The comparator that holds its decision
as charge has 73, so the core now holds 449.

Under load, with six to eight other simulations on the eight cores, the filter deck took
14.0 minutes at tt with IN through 10 kOhm and 14.1 minutes at ff_cold, and the wake-up deck
5.5 minutes at tt.

Every bench that runs the clock generator counts the falls of its run latch while PD is not
requested, and a row allows none. In a Gear run of the power-down bench at ff_hot, run fell
0.3 ns after PD began to rise, with PD still at 24 mV, where a trapezoidal run and a Gear run
with reltol = 1e-4 kept it high until PD had risen. That fall is the one that PD causes,
taken a few time steps early. The count therefore starts from the PD request at the bench's
own source, ahead of the kit inverter, so that this fall is not counted.

Trapezoidal integration
-----------------------

Once the release stages held through their RCs, a trapezoidal run of the filter deck no longer
restarted. The filter, agreement, power-down and wake-up benches now integrate trapezoidally
with the default tolerances and no bypass, which takes 60 to 67% of the time points of Gear. The filter
deck at tt took 118,628 accepted points under Gear and 79,375 trapezoidally. A filter run took
11.6 to 14.4 minutes in the CI run of commit 0d321f0 and 13.7 to 15.7 minutes in that of
commit 38cca83, against 20.0 to 22.4 minutes under Gear, each beside seven other simulations. The
comparator_core and trim_core benches, and the model's block decks, stay Gear for the reasons
below.

The run-to-run noise was measured by running the same deck twice. The trapezoidal filter deck
at tt and the comparator_core deck at tt each printed the same figures to the last digit in two
runs of ``signoff sim``, and two runs of a 0.6 ms filter deck wrote the same waveform point for
point. The noise is therefore zero, and every figure that moves from Gear to trapezoidal
integration below moves with the integration method. Each such move is a finding, and none
takes a row near its limit.

The Gear figures are from ``signoff sim`` of each bench at each corner on the same netlists
with ``.options method=gear``, which ran six at a time beside a two-core CI run. The
trapezoidal figures of the filter, agreement and power-down benches are from the CI run of
commit 38cca83 on eight cores, and those of the wake-up, comparator_core and trim_core benches
from the CI run of commit 0d321f0, both named under CI run time. The Gear runs of the wake-up,
comparator_core and trim_core benches printed the same figures as the CI run of commit 38cca83,
in which those benches are Gear again. The filter deck moved by at most
0.0046 dB at 2 kHz and 0.052 dB at 5 kHz, against limits of 0.5 dB and 32 dB, the supply
current by at most 0.06 uA and the settling of OUT by at most 0.064 mV.

.. list-table::
   :header-rows: 1

   * - corner
     - gain at 2 kHz, Gear
     - trapezoidal
     - attenuation at 5 kHz, Gear
     - trapezoidal
     - supply current, Gear
     - trapezoidal
     - OUT settling, Gear
     - trapezoidal
   * - tt
     - +0.0333 dB
     - +0.0330 dB
     - 37.795 dB
     - 37.809 dB
     - 199.49 uA
     - 199.54 uA
     - 0.356 mV
     - 0.420 mV
   * - ss_hot
     - +0.0286 dB
     - +0.0294 dB
     - 37.612 dB
     - 37.655 dB
     - 204.35 uA
     - 204.39 uA
     - 0.494 mV
     - 0.497 mV
   * - ss_cold
     - +0.0267 dB
     - +0.0313 dB
     - 37.631 dB
     - 37.683 dB
     - 152.85 uA
     - 152.89 uA
     - 0.411 mV
     - 0.445 mV
   * - ff_cold
     - +0.0360 dB
     - +0.0356 dB
     - 37.830 dB
     - 37.821 dB
     - 207.18 uA
     - 207.23 uA
     - 0.363 mV
     - 0.413 mV
   * - ff_hot
     - +0.0319 dB
     - +0.0322 dB
     - 37.829 dB
     - 37.834 dB
     - 274.92 uA
     - 274.98 uA
     - 0.523 mV
     - 0.540 mV

The transistor gain of the agreement bench moved by at most 0.0038 dB, at ss_cold, and the
agreement of the model with the transistors by as much, against its limit of 0.1 dB.

.. list-table::
   :header-rows: 1

   * - corner
     - transistors at 2 kHz, Gear
     - trapezoidal
     - model against transistors, Gear
     - trapezoidal
   * - tt
     - +0.0312 dB
     - +0.0302 dB
     - 0.0114 dB
     - 0.0104 dB
   * - ss_hot
     - +0.0266 dB
     - +0.0259 dB
     - 0.0068 dB
     - 0.0061 dB
   * - ss_cold
     - +0.0248 dB
     - +0.0286 dB
     - 0.0068 dB
     - 0.0107 dB
   * - ff_cold
     - +0.0342 dB
     - +0.0330 dB
     - 0.0144 dB
     - 0.0133 dB
   * - ff_hot
     - +0.0299 dB
     - +0.0295 dB
     - 0.0132 dB
     - 0.0128 dB

The power-down bench runs at ff_hot alone, where it read 3.113 uA under Gear and 3.147 uA
trapezoidally against the limit of 10 uA.

The wake-up bench ran trapezoidally too, and at ff_hot the figure first read the release time
itself, 4.77 to 8.75 us, against 1.48 to 2.26 us under Gear. The step across the release of the
resets was 1.1 to 1.3 ns trapezoidally against 0.08 ns under Gear, so the first point with RST
below half the supply fell with RST already at 0.1 V, where the charge that the opening reset
switches inject had moved I2 and I4 by 10 to 13 mV. The band check counted every point up to
that one as a point in reset. Under Gear the same point lay at RST = 0.59 V with every state
within 4 mV. The bias check had the same fault in a milder form. It took the last point outside
the 5% band as the end of the wake-up, so the figure fell short of the true return into the
band by up to one time step, and the steps there reach the bench's 0.5 us maximum.

The post-processing script now reads the release where RST crosses half the supply, and each
return into a band where the excess over the band crosses zero, both by linear interpolation
between the points on either side. Points in reset are those before the interpolated release.
The script test ``wakeup-post-between-points`` holds both readings on a record with a point
every 0.5 us, where the former reading gave 5.5 us against the 0.72 us of the bias. Read
this way, the Gear waveforms of the CI run of commit 38cca83 give figures 0.004 to 0.35 us
longer than before, since the return into the bias band now lies between points, and the
trapezoidal runs give figures within 0.093 us of them at every corner. The wake-up bench now
integrates trapezoidally. Its trapezoidal figures are from ``signoff sim`` of commit c07ed6a at
each corner, five at a time, each of which took 6.6 to 8.0 minutes against 14.3 to 16.2 minutes
under Gear in the CI run of commit 38cca83, with no fall of run.

.. list-table::
   :header-rows: 1

   * - corner
     - four releases, Gear, point reading
     - Gear, interpolated reading
     - trapezoidal, interpolated reading
   * - tt
     - 1.610 to 1.821 us
     - 1.702 to 1.891 us
     - 1.713 to 1.912 us
   * - ss_hot
     - 1.617 to 2.047 us
     - 1.644 to 2.082 us
     - 1.671 to 2.044 us
   * - ss_cold
     - 2.813 to 3.026 us
     - 2.857 to 3.078 us
     - 2.824 to 3.032 us
   * - ff_cold
     - 1.345 to 1.413 us
     - 1.381 to 1.486 us
     - 1.397 to 1.497 us
   * - ff_hot
     - 1.476 to 2.257 us
     - 1.593 to 2.264 us
     - 1.631 to 2.357 us

The comparator inside the core decided wrong in the trapezoidal runs. At ff_cold the
comparator_core bench counted two extra flips and a sign error and the trim_core bench one sign
error, which failed three rows, and the thresholds moved by up to 1.2 mV at ff_hot. Review
case C1 found the same comparator's decision to depend on the time step. The cause was not
traced further, and both benches, whose rows rest on the comparator's decisions, stay Gear
with the figures of the left-hand column. Both benches were run trapezoidally again with
``signoff sim`` on commit c07ed6a, comparator_core at every corner and trim_core at tt, ss_hot
and ff_cold, and printed the figures of the right-hand columns to the last digit, the failures
at ff_cold included.

.. list-table::
   :header-rows: 1

   * - corner
     - thresholds rising and falling, extra flips and sign errors, Gear
     - trapezoidal
   * - tt
     - -0.140 and +0.328 mV, 0 and 0
     - +0.059 and -0.278 mV, 0 and 0
   * - ss_hot
     - +0.439 and +0.148 mV, 0 and 0
     - +0.198 and -0.249 mV, 0 and 0
   * - ss_cold
     - +0.089 and +0.074 mV, 0 and 0
     - +0.033 and +0.043 mV, 0 and 0
   * - ff_cold
     - -0.058 and +0.072 mV, 0 and 0
     - -0.859 and -0.863 mV, 2 and 1
   * - ff_hot
     - +0.514 and +0.087 mV, 0 and 0
     - -0.681 and -0.237 mV, 0 and 0

.. list-table::
   :header-rows: 1

   * - corner
     - OUT rise at code 31 and fall at code 0, sign errors, Gear
     - trapezoidal
   * - tt
     - 2.440 and 7.351 mV, 0
     - 2.672 and 7.352 mV, 0
   * - ss_hot
     - 2.191 and 6.708 mV, 0
     - 2.078 and 6.731 mV, 0
   * - ss_cold
     - 2.265 and 6.725 mV, 0
     - 2.255 and 6.740 mV, 0
   * - ff_cold
     - 2.699 and 7.977 mV, 0
     - 2.765 and 7.726 mV, 1
   * - ff_hot
     - 2.773 and 7.982 mV, 0
     - 2.859 and 7.928 mV, 0

The model's trim deck was run trapezoidally at tt as well. It read a trim step of 0.018004
against 0.017927 under Gear, and with reltol = 1e-4 both methods read 0.017927, so the
trapezoidal deck at the default tolerances read the step 0.43% high. The model's decks stay
Gear.

The clock generator deck, whose maximum step is its 1 ns print step, took 50,700 points for 50
us under Gear. With a maximum step of 10 ns it read a non-overlap of 35.4 ns against 41.6 ns
and an early phase rising 0.02 ns before its main phase against 1.96 ns after it at tt, which
failed the row ``clockgen_early_rise``, since the measurements interpolate across edges taken
in coarser steps. The deck keeps its 1 ns step.

Three other changes were tried on the filter deck and not kept. A maximum step of 1 us in
place of 0.2 us saved no time over the whole deck at tt and moved the gain at 2 kHz by
0.003 dB and the attenuation at 5 kHz by 0.04 dB. Trapezoidal damping (xmu = 0.4) took 14%
fewer points on a 0.6 ms run but no less time. KLU took 13% less time on the same run and none on
the run with the 1 us step, and its operating point failed Gmin and source stepping and fell
back to the transient ramp, where the default solver converged at once.

CI run time
-----------

CI aims at 90 minutes on two cores and 30 minutes on eight, so that the wideband rate still
fits inside 100 minutes on two cores, and at most 210 CPU minutes. The runs before commit
40c9b2b were held to an aim of 75 minutes on two cores. Each run below is of a clean clone with
an empty HOME and the shared folder beside it, under ``/usr/bin/time -v``, and its CPU time is
the user and system time of ``.ci/run`` and of every process that it waited for. A two-core run
is started under ``taskset -c 0,1`` with the other six cores of this machine idle.

.. list-table::
   :header-rows: 1

   * - run
     - cores
     - wall time
     - CPU time
     - verdict
   * - commit 778fdac, Gear in every bench
     - eight
     - 53.1 minutes
     - not recorded
     - SIGNOFF PASS
   * - commit 0d321f0, trapezoidal in the six long benches
     - eight
     - 41.9 minutes
     - 287 minutes
     - spec check failed the three comparator rows under Trapezoidal integration
   * - commit 38cca83, trapezoidal in the filter, agreement and power-down benches
     - eight
     - 47.9 minutes
     - 330 minutes
     - SIGNOFF PASS
   * - commit 38cca83
     - two
     - not finished after 75 minutes
     - not recorded
     - not reached
   * - commit c07ed6a, trapezoidal in the wake-up bench as well
     - eight
     - 44.2 minutes
     - 303 minutes
     - SIGNOFF PASS
   * - commit c07ed6a
     - two
     - 163.9 minutes
     - 316 minutes
     - SIGNOFF PASS
   * - commit 655c052, every integrator extracted, fingers merged
     - two
     - 144.7 minutes
     - 279 minutes
     - spec check failed the wake-up bench at ff_cold, and the Miller capacitor fault was not caught
   * - commit 16e1087
     - six
     - 53.0 minutes
     - 280 minutes
     - as for commit 655c052
   * - commit ef84199, the release read after 100 ns of PD low and the fault in the layout
     - six
     - 54.9 minutes
     - 291 minutes
     - SIGNOFF PASS on every configuration
   * - commit 40c9b2b, one transistor run a figure
     - eight
     - 38.3 minutes
     - 241 minutes
     - SIGNOFF PASS on every configuration
   * - commit f164545, clock generator of own gates
     - eight
     - 31.1 minutes
     - 190 minutes
     - SIGNOFF PASS on every configuration
   * - commit f164545
     - two
     - 115.7 minutes
     - 222 minutes
     - SIGNOFF PASS on every configuration
   * - commit d5474fb, the same circuits and benches as f164545
     - eight
     - 44.7 minutes
     - 277 minutes
     - SIGNOFF PASS on every configuration
   * - commit cd0f0bc, the ota bench in the core and VCM decoupled
     - two
     - 82.3 minutes
     - 159 minutes
     - SIGNOFF PASS on every configuration

The run of commit 38cca83 on two cores was stopped after 75 minutes for want of time, with its
filter, model, calibration and power-down runs done and the last of its five wake-up runs under
way. From the share of their eight-core CPU time that those runs took, 0.77, the whole run was
then estimated at about 127 minutes.

Commit c07ed6a integrates the wake-up bench trapezoidally and reads its figure between time
points (Trapezoidal integration above). On eight cores its run took 44.2 minutes and 303 CPU
minutes against 47.9 and 330, and its spec check 37.5 minutes against 41.1. The wake-up runs
took 45.6 CPU minutes against 77.8. On two cores the run took 163.9 minutes and 316 CPU
minutes, with SIGNOFF PASS on both configurations, and its spec check 153.9 minutes. That is
past the 120 minutes after which a run on a two-core machine does not land. The two-core run
took 316 CPU minutes against the 303 of the eight-core run, where the two-core run of commit
38cca83 had given 0.77 of the eight-core CPU time for its filter, model and calibration runs. A
filter run took 12.5 to 15.3 minutes on two cores in this run against 10.1 to 11.8 minutes
then, on the same deck. Each time-out is at least twice the bench's longest time at one corner
on two cores.

CI is therefore over both of its aims after three recorded attempts, the trapezoidal runs of
six long benches (commit 0d321f0), which failed the comparator rows, of three (commit 38cca83)
and of four with the wake-up read between points (commit c07ed6a). The row ci_time of
``signoff/pending`` gives the best figures.

With every integrator extracted, the main configuration simulates Magic's extraction with
the fingers of each transistor merged (Extracted ladder above), and four more configurations
check integ1 to integ4 in about a minute each. The two-core run of commit 655c052 and the
six-core runs of commits 16e1087 and ef84199 ran side by side, the two-core run on cores 0 and 1
and each six-core run on cores 2 to 7, so that neither had the rest of the machine idle. The
two-core run took 144.7 minutes and 279 CPU minutes, and its spec check 134.9 minutes, against 163.9 and 153.9 minutes
for commit c07ed6a, and the six-core run of commit ef84199 took 54.9 minutes and 291 CPU
minutes, against 303 CPU minutes for commit c07ed6a on eight cores. The changes between commits
655c052 and ef84199 are the wake-up post-processing script, the Miller capacitor fault, a
planted fault of the array script and the datasheet script, which run for seconds except the
Miller capacitor fault, whose build draws and extracts the five integrators again. CI stays
over its aims of 75 minutes on two cores and 30 on eight, and over the 100 minutes on two cores
that the drawn integrators were to fit in, so the row ci_time of ``signoff/pending`` stays.

Commit 40c9b2b reads each figure from one transistor run (One transistor run a figure below).
On eight cores, with nothing else running, its CI run took 38.3 minutes and 241 CPU minutes
(user 14,288 s, system 164 s), and its spec check of the main configuration 29.1 minutes. That
is the fifth recorded attempt at CI's time. It misses the aim of 30 minutes on eight cores and
the bar of 210 CPU minutes. The five filter runs alone took 79 CPU minutes, 15 minutes of wall
time each for the filter deck, and the whole-core runs together 152, so what is left to cut is
the cost of the clock generator at every Newton iteration of those runs. No two-core run was
made of this commit.

Commit f164545 replaces the clock generator (Clock generator that converges below). On eight
cores, with nothing else running, its CI run took 31.1 minutes and 190 CPU minutes (user
11,226 s, system 154 s), and its spec check of the main configuration 23.8 minutes, close to the
22.5 minutes that its 180 CPU minutes give on eight cores. The CPU time of this run meets the
bar of 210 minutes. On two cores (``taskset -c 0,1``) the run took 115.7 minutes and 222 CPU minutes (user
13,154 s, system 161 s), its spec check 104.9 minutes and its faults 6.8 minutes, with SIGNOFF
PASS on every configuration. Beside it ran, each on its own cores among 2 to 7, the six 300 us
decks timed side by side under Clock generator that converges for its first two minutes, then
``make filter-10k`` on core 2 for about an hour and ``make wakeup-long`` on cores 3 to 7 for
about 15 minutes. The two-core run lands inside 120
minutes but misses the aim of 90, and the eight-core run misses the aim of 30 by 1.1 minutes.
That is the sixth recorded attempt, and the row ci_time of ``signoff/pending`` gives these
figures. On two cores the benches took these CPU times, from ``scripts/bench_cpu.tcl``: the
filter 51.7 minutes against 78.9 in the eight-core run of commit 40c9b2b, the core comparator
38.0 against 37.8, calibration 29.9, wake-up 17.1, trim_core 13.3, the comparator deck 10.7,
the clock generator deck 9.7 and its new 4 ms run 9.6. The core comparator's run did not get
faster, and why was not looked into.

Commit d5474fb changes only documents, the pending list and the text of the clock generator's
schematic, whose netlist stays the same to the byte. Its CI run on eight cores, again with
nothing else running, took 44.7 minutes and 277 CPU minutes (user 16,411 s, system 185 s), its
spec check 34.1 minutes and its faults 4.9 minutes, with SIGNOFF PASS on every configuration.
The same work thus took 46% more CPU time in one run than in the other on this machine, as the
pulse-source deck above took 32.1 and 19.5 s. The bar of 210 CPU minutes is met in the first
run and missed in the second, and one run alone does not settle it.

Commit cd0f0bc runs the ota bench on the whole core and decouples VCM (Phase margin in the
core below). On two cores (``taskset -c 0,1``) its CI run took 82.3 minutes and 159 CPU minutes
(user 9,452 s, system 90 s), its spec check of the main configuration 74.4 minutes and its
faults 4.3 minutes, with SIGNOFF PASS on every configuration. Beside it ran only the CPU
sampler on core 2 and, once, a 20-second ngspice run on no fixed core. That meets the aims of
90 minutes on two cores and 210 CPU minutes, but not by the design alone. The benches took
these CPU times, from ``scripts/bench_cpu.tcl``, against the two-core run of commit f164545:
the filter 44.4 minutes against 51.7, the core comparator 22.4 against 38.0, calibration 20.3
against 29.9, wake-up 9.4 against 17.1, trim_core 7.8 against 13.3, the comparator deck 8.2
against 10.7, the clock generator deck 6.8 against 9.7 and its 4 ms run 6.3 against 9.6. The
comparator deck and the clock generator's two benches hold none of the changed circuits and
took 23 to 34% less, so the machine was faster in this run, and one run does not settle the
aims. The ota bench took 2.0 CPU minutes and its planted fault 1.9. No eight-core run was made
of this commit, so the aim of 30 minutes on eight cores stays open in ``signoff/pending``.

In the runs of commit c07ed6a the benches took these times at one corner, and the CPU time of a
bench is the sum over its corners and samples. A sample of the calibration, comparator offset
and BIAS_OK trip benches is one mismatch sample.

.. list-table::
   :header-rows: 1

   * - bench
     - one corner, eight cores
     - one corner, two cores
     - CPU time, eight cores
     - time-out
   * - wakeup
     - 8.5 to 10.5 minutes
     - 7.8 to 11.6 minutes
     - 45.6 minutes
     - 40 minutes
   * - filter
     - 13.3 to 16.0 minutes
     - 12.5 to 15.3 minutes
     - 74.5 minutes
     - 60 minutes
   * - calibration
     - 16 to 37 s a sample
     - 17 to 30 s a sample
     - 35.4 minutes
     - 5 minutes a sample
   * - agreement
     - 5.5 to 6.7 minutes
     - 6.0 to 9.6 minutes
     - 30.6 minutes
     - 30 minutes
   * - comparator_core, Gear
     - 6.0 to 7.0 minutes
     - 6.4 to 7.5 minutes
     - 33.1 minutes
     - 30 minutes
   * - comparator_offset
     - 6 to 13 s a sample
     - 6 to 13 s a sample
     - 14.3 minutes
     - default
   * - comparator
     - 23 to 40 s a run
     - 24 to 37 s a run
     - 11.4 minutes
     - default
   * - clockgen, Gear
     - 1.9 to 2.1 minutes
     - 2.0 to 2.5 minutes
     - 10.1 minutes
     - default
   * - trim_core, Gear
     - 2.2 to 2.9 minutes
     - 2.3 to 2.4 minutes
     - 12.3 minutes
     - 30 minutes
   * - model
     - 1.3 to 1.6 minutes
     - 1.2 to 1.5 minutes
     - 6.9 minutes
     - 10 minutes
   * - bias_trip
     - 3 to 7 s a sample
     - 3 to 6 s a sample
     - 6.2 minutes
     - default
   * - powerdown, ff_hot alone
     - 4.1 minutes
     - 3.8 minutes
     - 4.1 minutes
     - default
   * - flow
     - 1.6 minutes
     - 1.7 minutes
     - 1.6 minutes
     - 4 minutes

The filter, wake-up, agreement and comparator_core decks, which simulate the whole core, take
61% of the CPU time. A 100 us run of the filter deck at tt by hand, with the ngspice settings
that signoff writes, took 157 time points a clock period. Of them 68 lie within 50 ns of the
two CLK edges and 36 in the 150 ns after those, where the phase lines and the clock generator's
inner nodes change sign from one point to the next. This is the ringing of trapezoidal
integration on stiff nodes that switch within one step. The maximum step of 0.2 us sets most
of the other 53. Device evaluation took 69% of the analysis time, at 4.8 Newton iterations a
point over the core's 449 MOSFETs. Series resistors of 3 kOhm in the 16 phase lines cut the
iterations of that run by 7%, and 0.5 pF on each line added 8%, so slower phase edges alone do
not pay. What is left to cut is in the circuit. The clock generator holds 130 of the 449
transistors that every iteration evaluates, and each half period has five separate groups of
its edges.

An earlier CI run, before the model, the logic and the flow, took 37.7 minutes, and one before
the release stages held through their RCs 33.6 minutes.

A maximum step of 20 ns in place of 5 ns in the comparator offset deck, which the comparator
offset and calibration benches run 15 times a sample, halved its time (3.3 against 6.7 s a
sample at tt). Run with ``signoff sim`` at every corner on commit 13aee7b, it printed 90 of the
100 offsets to the last digit of the CI run of commit c07ed6a, and moved the other 10 at ss_hot
and ff_cold by one to seven steps of the search, up to 0.051 mV. That is the dependence of the
comparator's decision on the time step that review case C1 found, so the deck keeps 5 ns.

One transistor run a figure
---------------------------

Each figure is now read from one transistor run, and no bench repeats the transistor work of
another. Three changes did this, and none changes what a row measures. The filter bench runs
the filter deck and then the model on the same stimulus, so the separate agreement bench and
its row ``agreement_run_falls`` are gone. The row ``comparator_offset`` reads the comparator
offset that the calibration bench prints for each of its samples, so the separate
``comparator_offset`` bench is gone. The wake-up deck watches 16 clocks after each release in
place of 64. The figures before the change are from ``signoff run signoff/mazelin.toml`` on a
clean clone of commit 4d62841 on eight cores, with the locked limits of that commit, whose
verdict was FAIL only because those limits differ from the new lock. The figures after it are
from the CI run of commit 40c9b2b under CI run time.

The filter bench is a command bench, ``tclsh scripts/model.tcl filter``. It writes the filter
deck behind the corner's header and runs it, reads the figures that ``scripts/filter_post.tcl``
prints, runs the model's block decks of the same corner, and then runs the model from the
release time of the transistor run on the same two tones. Both are fitted with both tones
over the same last 256 held samples, and ``gain_error_db`` is the difference of their gains at
2 kHz. signoff gives a command its corner's and its run's parameters only in the header, ahead
of the deck, so the command writes each header parameter that the deck gives a default again
after the deck body (review case E1). The tests ``filter-deck-takes-run-parameters`` and
``filter-deck-keeps-its-defaults`` read back the deck that it writes. The agreement figure
moved as follows, since the stimulus moved from one tone over 128 samples to two tones over
256.

.. list-table::
   :header-rows: 1

   * - corner
     - agreement bench, transistors
     - model
     - difference
     - filter bench, transistors
     - model
     - difference
   * - tt
     - +0.0077 dB
     - +0.0218 dB
     - 0.0142 dB
     - +0.0097 dB
     - +0.0196 dB
     - 0.0099 dB
   * - ss_hot
     - +0.0067 dB
     - +0.0214 dB
     - 0.0147 dB
     - +0.0082 dB
     - +0.0191 dB
     - 0.0109 dB
   * - ss_cold
     - +0.0041 dB
     - +0.0199 dB
     - 0.0158 dB
     - +0.0067 dB
     - +0.0177 dB
     - 0.0110 dB
   * - ff_cold
     - +0.0081 dB
     - +0.0221 dB
     - 0.0140 dB
     - +0.0098 dB
     - +0.0198 dB
     - 0.0100 dB
   * - ff_hot
     - +0.0042 dB
     - +0.0191 dB
     - 0.0149 dB
     - +0.0064 dB
     - +0.0167 dB
     - 0.0103 dB

The calibration bench has simulated the comparator offset deck on every sample since it was
built, on the same seeds as the ``comparator_offset`` bench. In the run before the change the
two benches gave these sigmas of 20 samples at each corner.

.. list-table::
   :header-rows: 1

   * - corner
     - comparator_offset bench
     - calibration bench
   * - tt
     - 0.5579 mV
     - 0.5579 mV
   * - ss_hot
     - 0.5740 mV
     - 0.5740 mV
   * - ss_cold
     - 0.5803 mV
     - 0.5803 mV
   * - ff_cold
     - 0.5544 mV
     - 0.5544 mV
   * - ff_hot
     - 0.5522 mV
     - 0.5522 mV

Each of the 100 samples gave the same offset in both, to the four decimals that the calibration
bench prints, since both simulate the same deck with the same seeds. The row therefore reads
the same figure from the calibration bench.

Wake-up deck
~~~~~~~~~~~~

The old deck's cycle of 580 us was 74.24 clock periods, so with a quarter period added in each
cycle its four releases fell at 0.40, 0.89, 0.38 and 0.87 of a period, two phases and not four
(review case E3). Each cycle is now a whole number of periods, the window plus ten, and the
release of PD still moves by a quarter period from one cycle to the next. In every run below
the four releases fell at 0.401, 0.651, 0.901 and 0.151 of a period after CLK rises, as the
post prints them (``release_phase``). The ten spare periods hold the 40 us of tone, the 10 us
of power-down and the release of the integrators, which the clock generator gives 4.7 to 12.5
us after PD falls.

The window is the parameter ``window_clocks`` of the deck, 16 in CI. ``make wakeup-long`` runs
the same deck with 64 at every corner and then the model's impulse response. The post prints,
for each release, the kick of each state, which is the change of the state against VCM from the
last point in reset to its first held sample, and the largest distance of any state from
mid-rail from clock N after the release to the end of the window. The table gives the largest
of the four releases, from ``make wakeup-long`` on commit 5179075.

.. list-table::
   :header-rows: 1

   * - corner
     - kick of V1
     - kick of I2
     - kick of -V3
     - kick of I4
     - kick of V5
     - distance after clock 8
     - after clock 16
     - after clock 32
   * - tt
     - 0.654 mV
     - 0.044 mV
     - 0.236 mV
     - 0.100 mV
     - 0.364 mV
     - 1.853 mV
     - 1.853 mV
     - 1.853 mV
   * - ss_hot
     - 0.115 mV
     - 0.039 mV
     - 0.034 mV
     - 0.047 mV
     - 0.086 mV
     - 2.419 mV
     - 2.419 mV
     - 2.419 mV
   * - ss_cold
     - 0.009 mV
     - 0.032 mV
     - 0.005 mV
     - 0.017 mV
     - 0.015 mV
     - 4.485 mV
     - 4.485 mV
     - 4.372 mV
   * - ff_cold
     - 0.194 mV
     - 0.234 mV
     - 0.056 mV
     - 0.381 mV
     - 0.135 mV
     - 2.020 mV
     - 1.940 mV
     - 1.814 mV
   * - ff_hot
     - 0.404 mV
     - 0.033 mV
     - 0.097 mV
     - 0.187 mV
     - 0.445 mV
     - 4.777 mV
     - 4.777 mV
     - 4.777 mV

The distance after clock 8 is below 5 mV at every corner, so the window takes its floor of 16
clocks. The distance falls by at most 0.21 mV from clock 8 to clock 32 at any corner, since
it is the static level of the states, VCM's own distance from half the supply and each state's
offset from VCM, and not a ringing. ``scripts/impulse.tcl`` runs the real-number model of the ideal ladder, which
decays slowest, for 200 clocks from a kick of 1 mV on each state in turn, and prints the
largest of any state from clock N on.

.. list-table::
   :header-rows: 1

   * - kicked state
     - largest of any state from clock 0
     - from clock 8
     - from clock 16
     - from clock 32
   * - V1
     - 1.000
     - 0.390
     - 0.379
     - 0.192
   * - I2
     - 1.000
     - 0.675
     - 0.675
     - 0.425
   * - -V3
     - 1.000
     - 0.807
     - 0.682
     - 0.480
   * - I4
     - 1.000
     - 0.895
     - 0.545
     - 0.351
   * - V5
     - 1.000
     - 0.331
     - 0.261
     - 0.148

A kick of every state at once, each as large as the largest read (0.654 mV, V1 at tt), can
therefore move any state by at most 0.654 mV times the sum of the peaks after clock 16, 1.66 mV,
after the window ends. Added to the largest static distance, 4.78 mV at ff_hot, that is 6.4 mV,
inside the 10 mV band. The 64-clock deck took about 18 minutes a corner with the five corners
at once, beside other runs.

Figures before and after
~~~~~~~~~~~~~~~~~~~~~~~~

``scripts/compare_runs.tcl`` prints every row of the main configuration at every corner from
the two runs' ``spec/values.csv``. A cell gives the figure before the change, and after it where
it moved, and a row with samples gives its statistic or, where every sample must hold, the range
of its samples.

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - ``gain_2k_typ``
     - 0.0097
     -
     -
     -
     -
   * - ``atten_5k_typ``
     - 37.75
     -
     -
     -
     -
   * - ``gain_2k``
     - 0.0097
     - 0.0082
     - 0.0067
     - 0.0098
     - 0.0064
   * - ``atten_5k``
     - 37.75
     - 37.55
     - 37.57
     - 37.8
     - 37.8
   * - ``ripple``
     - 0.0838
     - 0.0846
     - 0.0863
     - 0.0833
     - 0.0865
   * - ``offset_trimmed``
     - 0.0137 to 2.063
     - 0.0122 to 2.031
     - 0.004 to 1.48
     - 0.066 to 2.08
     - 0.1758 to 1.587
   * - ``offset_untrimmed``
     - 0.0288 to 9.374
     - 0.0122 to 9.66
     - 0.1229 to 9.228
     - 0.1315 to 9.408
     - 0.1758 to 9.989
   * - ``wakeup``
     - 1.255 to 1.74, now 1.74 to 1.88
     - 1.747 to 1.998, now 1.747 to 1.941
     - 2.369 to 2.978, now 2.333 to 2.924
     - 1.044 to 1.387, now 1.361 to 1.418
     - 1.715 to 2.411, now 1.715 to 2.393
   * - ``idd_active``
     - 198.2
     -
     -
     -
     -
   * - ``idd_powerdown``
     -
     -
     -
     -
     - 3.139
   * - ``noise``
     - 67.3
     - 76.86
     - 58.86
     - 60.14
     - 78.5
   * - ``wakeup_cal``
     - 13.02
     - 13.02
     - 13.02
     - 13.02
     - 13.02
   * - ``ota_phase_margin``
     - 66.32 to 105.4
     - 69.39 to 108.5
     - 72.15 to 111.1
     - 65.13 to 103
     - 61.9 to 99.87
   * - ``vcm_buffer_phase_margin``
     - 102
     - 100.5
     - 100.5
     - 103.6
     - 103.7
   * - ``bias_startup``
     - 1.375
     - 1.843
     - 2.039
     - 1.079
     - 1.226
   * - ``model_gain_error``
     - 0.0142, now 0.0099
     - 0.0147, now 0.0109
     - 0.0158, now 0.011
     - 0.014, now 0.01
     - 0.0149, now 0.0103
   * - ``logic_failures``
     - 0
     -
     -
     -
     -
   * - ``logic_reset_unknowns``
     - 0
     -
     -
     -
     -
   * - ``flow_setup_slack``
     - 19.09
     -
     -
     -
     -
   * - ``flow_hold_slack``
     - 0.125
     -
     -
     -
     -
   * - ``flow_route_violations``
     - 0
     -
     -
     -
     -
   * - ``comparator_plus_1mv``
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``comparator_minus_1mv``
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``comparator_plus_10mv``
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``comparator_minus_10mv``
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``comparator_decision_time``
     - 1.903
     - 3.359
     - 3.945
     - 1.095
     - 1.325
   * - ``comparator_decision_after_strobe``
     - 0.9801
     - 2.097
     - 1.92
     - 0.5044
     - 0.7165
   * - ``comparator_enabled_current``
     - 10.49
     - 10.43
     - 10.71
     - 10.51
     - 10.04
   * - ``comparator_disabled_current``
     - 0.002069
     - 0.003961
     - 0.002008
     - 0.001753
     - 0.009194
   * - ``comparator_disabled_output``
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``comparator_held_high``
     - 0.9139
     - 0.7718
     - 0.7892
     - 1.025
     - 0.932
   * - ``comparator_held_low``
     - 0.916
     - 0.8061
     - 0.8218
     - 1.009
     - 0.9834
   * - ``comparator_held_high_mismatch``
     -
     -
     -
     -
     - 0.8936 to 0.9493
   * - ``comparator_held_low_mismatch``
     -
     -
     -
     -
     - 0.9834 to 0.9843
   * - ``comparator_offset``
     - 0.5579
     - 0.574
     - 0.5803
     - 0.5544
     - 0.5522
   * - ``trim_dac_code31_raises``
     - 40.7
     - 42.31
     - 42.42
     - 38.31
     - 37.97
   * - ``trim_dac_code0_lowers``
     - 41.57
     - 42.51
     - 42.4
     - 39.97
     - 40.3
   * - ``trim_dac_unit``
     - 53.91
     - 61.9
     - 62.21
     - 46.56
     - 46.26
   * - ``trim_dac_msb_ratio``
     - 16.08
     - 16.04
     - 15.97
     - 16.09
     - 16.17
   * - ``trim_dac_full_scale_ratio``
     - 31.17
     - 31.09
     - 30.94
     - 31.22
     - 31.42
   * - ``trim_dac_msb_step``
     - 0.01654
     - 0.006906
     - 0.003458
     - 0.03954
     - 0.07457
   * - ``trim_dac_search_shift``
     - 0.5236
     - 0.5147
     - 0.4992
     - 0.5352
     - 0.5558
   * - ``comparator_core_threshold_up``
     - 0.0713
     - 0.0039
     - 0.1798
     - 0.5163
     - 0.5321
   * - ``comparator_core_threshold_down``
     - 0.3938
     - 0.3902
     - 0.1254
     - 0.215
     - 0.0613
   * - ``comparator_core_extra_flips``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``comparator_core_sign_errors``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``comparator_core_run_falls``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``trim_core_code31_raises``
     - 2.429
     - 2.228
     - 2.284
     - 2.575
     - 2.685
   * - ``trim_core_code0_lowers``
     - 7.296
     - 6.717
     - 6.732
     - 7.821
     - 7.834
   * - ``trim_core_sign_errors``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``trim_core_high_above``
     - 29
     - 29
     - 28
     - 29
     - 29
   * - ``trim_core_low_below``
     - 6
     - 6
     - 6
     - 6
     - 6
   * - ``trim_core_run_falls``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``trim_step_out``
     - 2.249
     - 2.074
     - 2.083
     - 2.41
     - 2.398
   * - ``agreement_run_falls``
     - 0, now none
     - 0, now none
     - 0, now none
     - 0, now none
     - 0, now none
   * - ``ota_offset_integ1``
     - 0.7617
     - 0.7939
     - 0.7965
     - 0.755
     - 0.7524
   * - ``ota_offset_integ2``
     - 0.6452
     - 0.6751
     - 0.6779
     - 0.6392
     - 0.6312
   * - ``ota_offset_integ3``
     - 0.688
     - 0.7413
     - 0.7528
     - 0.6777
     - 0.6619
   * - ``ota_offset_integ4``
     - 0.5087
     - 0.5367
     - 0.5412
     - 0.5033
     - 0.4953
   * - ``ota_offset_integ5``
     - 0.5877
     - 0.6171
     - 0.621
     - 0.5819
     - 0.5747
   * - ``bias_ok_trip``
     - 39.79 to 58.91
     - 42.15 to 58.84
     - 39.59 to 68.77
     - 36.35 to 58.35
     - 39.41 to 52.95
   * - ``filter_run_falls``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``wakeup_run_falls``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``powerdown_run_falls``
     -
     -
     -
     -
     - 0
   * - ``clockgen_nonoverlap``
     - 41.56
     - 60.82
     - 57.2
     - 28.94
     - 33.56
   * - ``clockgen_early_lead``
     - 11.25
     - 16.4
     - 16.77
     - 8.059
     - 8.817
   * - ``clockgen_early_rise``
     - 1.957
     - 2.712
     - 3.125
     - 1.515
     - 1.665
   * - ``clockgen_powerdown_state``
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``clockgen_entry_glitch``
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``clockgen_release_window``
     - 1.349
     - 1.349
     - 1.349
     - 1.349
     - 1.349
   * - ``clockgen_release_window_low``
     - 0.8369
     - 0.8374
     - 0.8374
     - 0.8366
     - 0.8367
   * - ``clockgen_no_release_without_clock``
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``clockgen_current``
     - 1.351
     -
     -
     -
     -

Three rows moved, and every other figure in ``spec/values.csv`` is the same to the last digit,
which matches the run-to-run difference of zero measured before (Trapezoidal integration).
``model_gain_error`` moved from 0.014 to 0.016 dB to 0.0099 to 0.011 dB, since the comparison
now rests on two tones fitted over 256 samples of the filter run in place of one tone over 128.
``wakeup`` moved by up to 0.32 us, at ff_cold, where the old deck's fourth release read 1.044
us and the new deck's releases read 1.361 to 1.418 us. The releases now fall at other phases of
CLK, and each tone ends at another of its own phases as power-down is entered, so the stimulus
itself changed, as case E3 asked. ``comparator_offset`` moved by at most 2e-5 mV (0.55789 to
0.55791 mV at tt), since the calibration bench prints each sample's offset to four decimals
where the old bench printed ten digits. The row ``agreement_run_falls`` went with its bench.

CPU time by bench
~~~~~~~~~~~~~~~~~

``scripts/bench_cpu.tcl`` sampled ``/proc`` twice a second during each run and summed the user
and system time of every process that worked in a bench's folders. A process that lived less
than half a second is not counted, and faults are counted under their own names. In the run
before the change the benches summed to 311.7 CPU minutes against the 317.5 that
``/usr/bin/time`` gave for the whole ``signoff run``, so the sampler missed about 2%. That run
shared the eight cores at times with up to six simulations of the new decks, and the CI run had
the machine to itself.

.. list-table::
   :header-rows: 1

   * - bench
     - before, commit 4d62841
     - after, commit 40c9b2b
   * - filter
     - 88.1 minutes
     - 78.9 minutes
   * - wakeup
     - 53.6 minutes
     - 17.1 minutes
   * - comparator_core
     - 32.6 minutes
     - 37.8 minutes
   * - calibration
     - 36.2 minutes
     - 30.9 minutes
   * - agreement
     - 30.8 minutes
     - none
   * - trim_core
     - 12.2 minutes
     - 14.2 minutes
   * - comparator_offset
     - 10.7 minutes
     - none
   * - clockgen
     - 9.0 minutes
     - 10.0 minutes
   * - comparator
     - 9.0 minutes
     - 9.6 minutes
   * - model
     - 7.8 minutes
     - 6.6 minutes
   * - fault output_sink_width_typo
     - 5.5 minutes
     - 7.4 minutes
   * - bias_trip
     - 5.0 minutes
     - 4.9 minutes
   * - powerdown
     - 4.1 minutes
     - 3.9 minutes
   * - trim_dac
     - 3.3 minutes
     - 3.4 minutes
   * - ota_offset
     - 1.1 minutes
     - 1.2 minutes
   * - flow
     - 1.0 minutes
     - 1.1 minutes
   * - bias
     - 0.6 minutes
     - 0.6 minutes
   * - fault miller_capacitor_missing
     - 0.4 minutes
     - 0.4 minutes
   * - ota
     - 0.3 minutes
     - 0.3 minutes
   * - vcm_buffer
     - 0.2 minutes
     - 0.2 minutes
   * - noise
     - 0.2 minutes
     - 0.2 minutes
   * - netgen and extraction of the cells
     - 6 s
     - 7 s
   * - all benches and faults
     - 311.7 minutes
     - 228.8 minutes

The agreement and comparator offset benches are gone, and the wake-up bench takes a third of its
time. The filter bench took 9.2 CPU minutes less than before, though it now runs the model's
block decks, under a minute a corner. The benches whose decks did not change took from 15% less
(model, 7.8 against 6.6 minutes) to 16% more (trim_core, 12.2 against 14.2 minutes) than
before, so differences of that size in this table are the machine's and not the benches'.

Clock generator that converges
------------------------------

Every whole-core run evaluates every transistor of the core at every Newton iteration, and the
clock generator of kit cells set the iteration count of those runs. It is now built of its own
gates, 118 transistors against 130, and makes each half period's phase edges at three times
only. The core holds 437 transistors.

CLK drops the early phase of the half period that ends, through one gate. Two delayed copies
of CLK come from res_high_po into MIM, each sensed by an inverter of L = 0.5. The short one, s,
drops the main phase about 13 ns later at tt, and the long one, d, raises both phases of the
half period that begins about 45 ns after that. p1 is s and d both high, p2 is both low, and
p1e is p1 while CLK is high, so it falls with CLK and rises one gate after p1. The detectors'
PMOS is lvt, which puts their threshold near mid-supply. With regular-Vt PMOS the threshold
sat low, a falling ramp crossed it late and a rising one early, and the two non-overlap gaps
at tt were 51 and 85 ns. They are now 45 and 46 ns. The release synchroniser is three
set-reset stages set while d is low, then high, then low, so the resets are released as p2
begins. Each stage takes its hold input through 0.35/360 um of res_high_po and 200 fF of MIM,
about 40 ns, so each keeps one solution in any time step until it is set or reset (review case
E2). No other stage holds a state. run_late follows run through a short RC delay. The
phases run while either is high and the VCM lines are forced while either is low, so at entry
the VCM lines close before the phases stop, and at release the phases start before the VCM
lines open.

The kit delay cell, kit flip-flops and a starved inverter stay out, each for the failure under
Clock generator above. The delay cell stopped ngspice with a fatal model error at ss_cold and
gave 0.23 ns at ff_cold, a flip-flop lost its first capture after reset at ss_cold, and a
starved inverter spread its delay 4.3 times over the corners where the RC delays spread about
1.9 times. The rows ``clockgen_nonoverlap`` and ``clockgen_early_lead`` hold the delays at
every corner, and ``clockgen_release_window``, ``clockgen_release_window_low`` and
``clockgen_no_release_without_clock`` hold the synchroniser's captures.

Each edge that the circuit makes, rather than a source, is found by the time step control after
the fact. A node carrying more than a few femtocoulombs that switches inside a long step fails
the step's truncation check, so the step is rejected and cut, and the points around the edge
take more Newton iterations than quiet ones. A node of a few femtofarads switches at no
measurable cost. In the first cut of the new generator, run alone for 300 us with its phases
stopped, 15 fF on CLK and on its complement took 4,700 iterations and 385 rejected steps, and
the two delay paths 7,400 iterations. The number of edge times a half period is therefore the
first thing to cut. The old generator made four or five of them. The early phase fell, the main
phase fell one lead time later, the other phase rose one gap time after that and its early phase a
gate later, and the synchroniser had a window delay of its own. The new one makes three, the
fewest that a lead and a gap allow.

The filter deck of the CI run of commit 40c9b2b was run for 300 us at tt, one core each, with
its clock generator swapped for each candidate. The iteration counts and points are ngspice's
own and do not vary from run to run.

.. list-table::
   :header-rows: 1

   * - clock generator in the filter deck
     - Newton iterations
     - accepted points
     - rejected points
     - iterations a point
   * - the old one, of kit cells, 130 transistors
     - 31,754
     - 5,605
     - 1,256
     - 5.67
   * - own gates, each line driven through the line before it
     - 26,273
     - 5,058
     - 1,083
     - 5.19
   * - own gates, each line one gate from two unloaded phase nodes
     - 27,916
     - 5,102
     - 1,051
     - 5.47
   * - the first, drivers half as wide
     - 29,016
     - 5,324
     - 1,352
     - 5.45
   * - the first, drivers twice as wide
     - 27,799
     - 5,288
     - 1,115
     - 5.26
   * - the first, delays two thirds as long
     - 26,818
     - 5,245
     - 1,089
     - 5.11
   * - the first, 2 kOhm in series with every line
     - 26,366
     - 5,002
     - 1,258
     - 5.27
   * - the first, 100 fF on both delay detectors' outputs
     - 28,411
     - 5,287
     - 1,217
     - 5.37
   * - the design, from its schematic
     - 27,073
     - 5,228
     - 1,164
     - 5.18
   * - pulse sources in place of the generator, the design's three edge times a half period
       with 1 ns edges (a measurement, never a product netlist)
     - 24,703
     - 7,234
     - 630
     - 3.41
   * - pulse sources, the early lines rising 0.3 ns after the main ones
     - 26,164
     - 7,844
     - 610
     - 3.34
   * - the last, each source through an inverter of the design's driver size
     - 29,661
     - 8,240
     - 726
     - 3.60

The design needs 15% fewer iterations than the old generator, and its count is within 10% of
pulse sources making the same three edge times. Putting the design's inverters between those
sources and the lines adds 20%, so the drivers that any generator needs cost more than all of
its logic. No variant reached 4.5 iterations a point at tt. The sources' own breakpoints add
cheap points, so their 3.4 a point is no fair aim: their 24,703 iterations over the design's
5,228 points would be 4.7 a point.

What is left is the cost of each iteration, which grows with the transistors that it evaluates.
The same 300 us runs were timed side by side, six decks at once on six otherwise idle cores,
each pinned to its own core. The deck with pulse sources at per-line edge times took 32.1 s in
one run alone and 19.5 s in another on this machine, so only decks timed side by side are
compared.

.. list-table::
   :header-rows: 1

   * - corner
     - old generator
     - new generator
     - ratio
     - iterations a point, old and new
   * - tt
     - 34.10 s and 34.01 s
     - 28.32 s and 28.60 s
     - 0.84
     - 5.67 and 5.18
   * - ff_cold
     - 38.10 s
     - 30.75 s
     - 0.81
     - 6.40 and 5.47

In an earlier side-by-side run of three decks at tt, the old generator took 39.7 s, the first
cut of the new one (each line driven through the line before it) 32.5 s and the pulse sources at
per-line edge times 25.2 s. Per iteration that is 1.25, 1.24 and 0.96 ms, so each of the 130
transistors that the sources replace costs about 2.2 us an iteration over a fixed 0.25 ms. At
the sources' iteration count, a time of 0.7 of the old generator's would allow about 45
transistors, and the twenty lines need forty for their drivers alone. The bars of 0.7 of the old
time and 4.5 iterations a point at tt are not met, with 0.84 and 5.18 as the best figures after
the attempts above, and stand in ``signoff/pending``. The bar of 6 a point at ff_cold is met
with 5.47.

The run latch
~~~~~~~~~~~~~

The clock generator's own bench ``clockgen_run`` runs it alone for 4 ms with the whole-core
benches' time steps (a maximum step of 0.2 us, trapezoidal integration, default tolerances),
with CLK through a kit buffer and 0.3 pF on every line, and counts the falls of run while PD is
not requested. It is a deck of its own, since ngspice runs a deck's ``.meas`` cards again after
every transient in it, so a second transient in the clock generator deck would print each of
that deck's figures twice. Row ``clockgen_run_falls`` allows no fall, and row
``clockgen_run_released`` asks that run rose once and that p1 still runs in the last period, so
that a generator that never starts cannot pass. Both are met at every corner in the CI run of
commit f164545, where each corner took 1.5 to 2 minutes. Every whole-core bench keeps its own
run-latch row, and all of them read no fall at every corner in the same run.

``make filter-10k`` ran the filter deck with IN through 10 kOhm at every corner on commit
f164545. The run latch fell at no corner.

.. list-table::
   :header-rows: 1

   * - corner
     - gain at 2 kHz
     - attenuation at 5 kHz
     - falls of run
     - OUT settling
     - model against transistors
   * - tt
     - +0.0108 dB
     - 37.755 dB
     - 0
     - 0.303 mV
     - 0.0088 dB
   * - ss_hot
     - +0.0086 dB
     - 37.547 dB
     - 0
     - 0.416 mV
     - 0.0105 dB
   * - ss_cold
     - +0.0088 dB
     - 37.574 dB
     - 0
     - 0.537 mV
     - 0.0088 dB
   * - ff_cold
     - +0.0105 dB
     - 37.784 dB
     - 0
     - 0.237 mV
     - 0.0093 dB
   * - ff_hot
     - +0.0058 dB
     - 37.798 dB
     - 0
     - 0.302 mV
     - 0.0109 dB

The target ran the corners one after another on core 2, while the two-core CI run under CI run
time used cores 0 and 1 and ``make wakeup-long`` cores 3 to 7. It ended with an error after its
last corner, since ``signoff sim`` judged row ``idd_active`` at ff_hot, where the supply current
read 275 uA against a limit that applies at tt, where the run read 198.2 uA.

Wake-up
~~~~~~~

The release kick comes from the RST edge, which the new generator drives, so ``make
wakeup-long`` was run at every corner on commit f164545. Each kick is the change of a state
against VCM from the last point in reset to the first held sample, and each distance is the
largest of any state from mid-rail after that clock of each of the four releases.

.. list-table::
   :header-rows: 1

   * - corner
     - largest kick of V1, I2, W3, I4 and V5
     - largest distance after clock 8
     - after clock 16
     - after clock 32
     - wake-up
   * - tt
     - 0.132, 0.049, 0.047, 0.096 and 0.200 mV
     - 1.859 mV
     - 1.859 mV
     - 1.859 mV
     - 1.315 to 1.439 us
   * - ss_hot
     - 0.110, 0.073, 0.028, 0.094 and 0.076 mV
     - 2.349 mV
     - 2.349 mV
     - 2.349 mV
     - 1.859 to 2.075 us
   * - ss_cold
     - 0.011, 0.039, 0.004, 0.018 and 0.011 mV
     - 4.537 mV
     - 4.537 mV
     - 4.406 mV
     - 2.434 to 2.947 us
   * - ff_cold
     - 0.192, 0.072, 0.055, 0.115 and 0.132 mV
     - 1.954 mV
     - 1.883 mV
     - 1.830 mV
     - 1.052 to 1.128 us
   * - ff_hot
     - 0.403, 0.156, 0.091, 0.314 and 0.424 mV
     - 5.032 mV
     - 5.032 mV
     - 5.032 mV
     - 1.830 to 2.392 us

The kicks are smaller than with the old generator at every corner, the largest 0.424 mV (V5 at
ff_hot) against 0.654 mV. The model's impulse response is unchanged, so the largest kick can
add at most 0.424 mV times the sum of the five peaks after clock 16, 1.08 mV, to any state
after the CI deck's window. The distance after clock 8 is below 5 mV at every corner but
ff_hot, where it is 5.03 mV after clocks 8, 16 and 32 alike. That is a static level and not a
ringing. VCM sits 4.76 mV above mid-rail at ff_hot (the same run, averaged from 400 to 560 us)
and the states within a few tenths of a millivolt of it, which the old generator's run read as
4.78 mV. A longer window would read the same, so the CI deck keeps 16 clocks. With the static
level and the kick bound a state stays within 6.1 mV of mid-rail, inside its band of 10 mV. The
aim of 5 mV after the window, under which the window was shortened, is missed by 0.03 mV at
ff_hot, and ``signoff/pending`` lists it.

Before and after
~~~~~~~~~~~~~~~~

The figures before are from the CI run of commit 40c9b2b, those after from the CI run of commit
f164545, both under CI run time, compared by ``scripts/compare_runs.tcl`` over the two runs'
``values.csv``. A cell holds the figure before and, where it moved, the figure after. Two runs of
the same commit give the same figures to the last digit, so every move is the new generator's.

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - ``gain_2k_typ``
     - 0.0097, now 0.0104
     -
     -
     -
     -
   * - ``atten_5k_typ``
     - 37.75
     -
     -
     -
     -
   * - ``gain_2k``
     - 0.0097, now 0.0104
     - 0.0082, now 0.0083
     - 0.0067, now 0.0072
     - 0.0098, now 0.0105
     - 0.0064, now 0.0047
   * - ``atten_5k``
     - 37.75
     - 37.55
     - 37.57
     - 37.8, now 37.78
     - 37.8, now 37.78
   * - ``ripple``
     - 0.0838
     - 0.0846
     - 0.0863
     - 0.0833, now 0.0832
     - 0.0865
   * - ``offset_trimmed``
     - 0.0137 to 2.063, now 0.0141 to 2.063
     - 0.0122 to 2.031, now 0.0126 to 2.03
     - 0.004 to 1.48, now 0.0022 to 1.48
     - 0.066 to 2.08, now 0.0663 to 2.08
     - 0.1758 to 1.587, now 0.1761 to 1.587
   * - ``offset_untrimmed``
     - 0.0288 to 9.374, now 0.0283 to 9.374
     - 0.0122 to 9.66, now 0.0126 to 9.659
     - 0.1229 to 9.228, now 0.1228 to 9.228
     - 0.1315 to 9.408, now 0.1311 to 9.407
     - 0.1758 to 9.989, now 0.1761 to 9.989
   * - ``wakeup``
     - 1.74 to 1.88, now 1.302 to 1.439
     - 1.747 to 1.941, now 1.846 to 2.116
     - 2.333 to 2.924, now 2.408 to 2.933
     - 1.361 to 1.418, now 1.045 to 1.131
     - 1.715 to 2.393, now 1.83 to 2.392
   * - ``idd_active``
     - 198.2
     -
     -
     -
     -
   * - ``idd_powerdown``
     -
     -
     -
     -
     - 3.139, now 3.57
   * - ``noise``
     - 67.3
     - 76.86
     - 58.86
     - 60.14
     - 78.5
   * - ``wakeup_cal``
     - 13.02
     - 13.02
     - 13.02
     - 13.02
     - 13.02
   * - ``ota_phase_margin``
     - 66.32 to 105.4
     - 69.39 to 108.5
     - 72.15 to 111.1
     - 65.13 to 103
     - 61.9 to 99.87
   * - ``vcm_buffer_phase_margin``
     - 102
     - 100.5
     - 100.5
     - 103.6
     - 103.7
   * - ``bias_startup``
     - 1.375
     - 1.843
     - 2.039
     - 1.079
     - 1.226
   * - ``model_gain_error``
     - 0.0099, now 0.0092
     - 0.0109, now 0.0108
     - 0.011, now 0.0104
     - 0.01, now 0.0093
     - 0.0103, now 0.012
   * - ``logic_failures``
     - 0
     -
     -
     -
     -
   * - ``logic_reset_unknowns``
     - 0
     -
     -
     -
     -
   * - ``flow_setup_slack``
     - 19.09
     -
     -
     -
     -
   * - ``flow_hold_slack``
     - 0.125
     -
     -
     -
     -
   * - ``flow_route_violations``
     - 0
     -
     -
     -
     -
   * - ``comparator_plus_1mv``
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``comparator_minus_1mv``
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``comparator_plus_10mv``
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``comparator_minus_10mv``
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``comparator_decision_time``
     - 1.903
     - 3.359
     - 3.945
     - 1.095
     - 1.325
   * - ``comparator_decision_after_strobe``
     - 0.9801
     - 2.097
     - 1.92
     - 0.5044
     - 0.7165
   * - ``comparator_enabled_current``
     - 10.49
     - 10.43
     - 10.71
     - 10.51
     - 10.04
   * - ``comparator_disabled_current``
     - 0.002069
     - 0.003961
     - 0.002008
     - 0.001753
     - 0.009194
   * - ``comparator_disabled_output``
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``comparator_held_high``
     - 0.9139
     - 0.7718
     - 0.7892
     - 1.025
     - 0.932
   * - ``comparator_held_low``
     - 0.916
     - 0.8061
     - 0.8218
     - 1.009
     - 0.9834
   * - ``comparator_held_high_mismatch``
     -
     -
     -
     -
     - 0.8936 to 0.9493
   * - ``comparator_held_low_mismatch``
     -
     -
     -
     -
     - 0.9834 to 0.9843
   * - ``trim_dac_code31_raises``
     - 40.7
     - 42.31
     - 42.42
     - 38.31
     - 37.97
   * - ``trim_dac_code0_lowers``
     - 41.57
     - 42.51
     - 42.4
     - 39.97
     - 40.3
   * - ``trim_dac_unit``
     - 53.91
     - 61.9
     - 62.21
     - 46.56
     - 46.26
   * - ``trim_dac_msb_ratio``
     - 16.08
     - 16.04
     - 15.97
     - 16.09
     - 16.17
   * - ``trim_dac_full_scale_ratio``
     - 31.17
     - 31.09
     - 30.94
     - 31.22
     - 31.42
   * - ``trim_dac_msb_step``
     - 0.01654
     - 0.006906
     - 0.003458
     - 0.03954
     - 0.07457
   * - ``trim_dac_search_shift``
     - 0.5236
     - 0.5147
     - 0.4992
     - 0.5352
     - 0.5558
   * - ``comparator_core_threshold_up``
     - 0.0713, now 0.1626
     - 0.0039, now 0.0969
     - 0.1798, now 0.1817
     - 0.5163, now 0.5854
     - 0.5321, now 0.6101
   * - ``comparator_core_threshold_down``
     - 0.3938, now 0.3683
     - 0.3902, now 0.3578
     - 0.1254, now 0.1196
     - 0.215, now 0.1308
     - 0.0613, now 0.4813
   * - ``comparator_core_extra_flips``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``comparator_core_sign_errors``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``comparator_core_run_falls``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``trim_core_code31_raises``
     - 2.429, now 2.468
     - 2.228, now 2.291
     - 2.284, now 2.319
     - 2.575, now 2.599
     - 2.685, now 2.726
   * - ``trim_core_code0_lowers``
     - 7.296, now 7.304
     - 6.717, now 6.73
     - 6.732, now 6.741
     - 7.821, now 7.824
     - 7.834, now 7.842
   * - ``trim_core_sign_errors``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``trim_core_high_above``
     - 29
     - 29
     - 28
     - 29
     - 29
   * - ``trim_core_low_below``
     - 6
     - 6
     - 6
     - 6
     - 6
   * - ``trim_core_run_falls``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``trim_step_out``
     - 2.249
     - 2.074
     - 2.083
     - 2.41
     - 2.398
   * - ``comparator_offset``
     - 0.5579
     - 0.574
     - 0.5803
     - 0.5544
     - 0.5522
   * - ``ota_offset_integ1``
     - 0.7617
     - 0.7939
     - 0.7965
     - 0.755
     - 0.7524
   * - ``ota_offset_integ2``
     - 0.6452
     - 0.6751
     - 0.6779
     - 0.6392
     - 0.6312
   * - ``ota_offset_integ3``
     - 0.688
     - 0.7413
     - 0.7528
     - 0.6777
     - 0.6619
   * - ``ota_offset_integ4``
     - 0.5087
     - 0.5367
     - 0.5412
     - 0.5033
     - 0.4953
   * - ``ota_offset_integ5``
     - 0.5877
     - 0.6171
     - 0.621
     - 0.5819
     - 0.5747
   * - ``bias_ok_trip``
     - 39.79 to 58.91
     - 42.15 to 58.84
     - 39.59 to 68.77
     - 36.35 to 58.35
     - 39.41 to 52.95
   * - ``filter_run_falls``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``wakeup_run_falls``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``powerdown_run_falls``
     -
     -
     -
     -
     - 0
   * - ``clockgen_nonoverlap``
     - 41.56, now 43.56
     - 60.82, now 56.43
     - 57.2, now 54.94
     - 28.94, now 31.06
     - 33.56, now 34.12
   * - ``clockgen_early_lead``
     - 11.25, now 12.73
     - 16.4, now 17.21
     - 16.77, now 16.85
     - 8.059, now 9.214
     - 8.817, now 9.881
   * - ``clockgen_early_rise``
     - 1.957, now 2.034
     - 2.712, now 2.805
     - 3.125, now 3.183
     - 1.515, now 1.566
     - 1.665, now 1.73
   * - ``clockgen_powerdown_state``
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``clockgen_entry_glitch``
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``clockgen_release_window``
     - 1.349, now 1.356
     - 1.349, now 1.359
     - 1.349, now 1.358
     - 1.349, now 1.353
     - 1.349, now 1.354
   * - ``clockgen_release_window_low``
     - 0.8369, now 0.8437
     - 0.8374, now 0.8469
     - 0.8374, now 0.8461
     - 0.8366, now 0.8414
     - 0.8367, now 0.8423
   * - ``clockgen_no_release_without_clock``
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``clockgen_current``
     - 1.351, now 1.308
     -
     -
     -
     -
   * - ``clockgen_run_falls``
     - none, now 0
     - none, now 0
     - none, now 0
     - none, now 0
     - none, now 0
   * - ``clockgen_run_released``
     - none, now 1
     - none, now 1
     - none, now 1
     - none, now 1
     - none, now 1

The clock generator's own rows moved with its circuit and all keep their margins: the
non-overlap is 31 to 56 ns against 29 to 61 ns, the early lead 9.2 to 17 ns against 8.1 to 17
ns. The wake-up reads 1.30 to 1.44 us at tt against 1.74 to 1.88 us, and 1.85 to 2.12 us at
ss_hot against 1.75 to 1.94 us, all under 3 us against 20. The core comparator's thresholds
moved most, up to 0.42 mV (the falling threshold at ff_hot, 0.061 to 0.481 mV) against a bar of
1 mV. The comparator and the trim DAC take p1, p2, p1e, p2ev and CLEAR from the generator, whose
edges now come at other times and through other drivers; the cause of this move was not traced
further than that. Power-down current at ff_hot rose from 3.14 to 3.57 uA against 10 uA. The
clock keeps running in that bench's power-down, and the lvt PMOS of the three delay detectors
conducts while each ramp crosses, which the clock generator deck reads as 0.41 uA of the
generator's power-down current at ff_hot. The filter's gain at 2 kHz moved by at most 0.0017 dB
and its attenuation at 5 kHz by 0.02 dB. The offsets of the calibration samples moved by up to
0.033 mV after trim and 0.007 mV before it, since the model's settling and trim decks hold the
clock generator too.

Filter with IN through 10 kOhm
------------------------------

``make filter-10k`` runs the filter deck with IN driven through 10 kOhm instead of 1 kOhm, as
in review case C9, at every corner, outside CI. With trapezoidal integration, integ5 extracted
and the release stages holding through their RCs, every run was clean. These are the figures of
``signoff sim signoff/mazelin.toml filter --at source_resistance=10k`` at each corner, the five
corners running at once beside six other simulations, 12 to 14 minutes each.

.. list-table::
   :header-rows: 1

   * - corner
     - gain at 2 kHz
     - attenuation at 5 kHz
     - falls of run
     - OUT settling
   * - tt
     - +0.0318 dB
     - 37.803 dB
     - 0
     - 0.41 mV
   * - ss_hot
     - +0.0285 dB
     - 37.637 dB
     - 0
     - 0.50 mV
   * - ss_cold
     - +0.0312 dB
     - 37.723 dB
     - 0
     - 0.41 mV
   * - ff_cold
     - +0.0346 dB
     - 37.835 dB
     - 0
     - 0.39 mV
   * - ff_hot
     - +0.0314 dB
     - 37.829 dB
     - 0
     - 0.57 mV

The supply current read 275 uA at ff_hot in this run, which ``signoff sim`` printed as a miss
against 260 uA. That limit applies at tt, where the run read 199.5 uA.

Clock duty cycle
----------------

``make filter-duty`` runs the filter deck with CLK high for 45% and for 55% of each period,
through the same kit buffer, at ss_cold and ff_hot, outside CI. Every run was clean. These are
the figures of ``signoff sim signoff/mazelin.toml filter --at duty=0.45`` and ``duty=0.55`` at
each of the two corners.

.. list-table::
   :header-rows: 1

   * - corner
     - duty
     - gain at 2 kHz
     - attenuation at 5 kHz
     - falls of run
     - OUT settling
   * - ss_cold
     - 45%
     - +0.0312 dB
     - 37.802 dB
     - 0
     - not read
   * - ss_cold
     - 55%
     - +0.0308 dB
     - 37.673 dB
     - 0
     - 0.55 mV
   * - ff_hot
     - 45%
     - +0.0321 dB
     - 37.837 dB
     - 0
     - not read
   * - ff_hot
     - 55%
     - +0.0319 dB
     - 37.823 dB
     - 0
     - 0.57 mV

After each CLK edge OUT moves by about 40 mV for a tenth of a period and returns to its level,
and the held samples are read at 0.9 of the period, far from either edge. The settling figure
reads OUT at 0.49 of the period, which at 45% duty lies 0.04 of a period after CLK has fallen,
inside that excursion, so it printed 87 mV at ss_cold and 46 mV at ff_hot and is not a
settling figure there. At 50% and 55% duty the same point lies before the falling edge.

Crossings
---------

``make crossings`` runs one short bench of each block at three crossings of the
specification's ranges that the five corners leave out: fast transistors at 125 C and
1.62 V with low passives (ff_hot_low_supply), slow transistors at -40 C and 1.62 V with low
passives (ss_cold_low_passives), and fast transistors at 125 C and 1.98 V with high passives
(ff_hot_high_passives). Slow and cold with high passives is the ss_cold corner. The
configuration is ``crossings/mazelin_crossings.toml``, which adds these corners to the
project's own and is not run by CI. Every row held at every crossing in the run recorded
below, one ``make crossings`` on the circuit as it stands, with the mirrors of the bias cell
four times larger, the trim step centred and the held decision rows in the comparator deck.
No block needed mending. It took 32 minutes beside other simulations. The rows of the ota
and vcm_buffer benches were run again at the crossings with ``signoff sim`` on commit b3dd8aa,
after the ota bench moved into the core and VCM was decoupled (Phase margin in the core), and
the table gives those figures.

.. list-table::
   :header-rows: 1

   * - row
     - ff_hot_low_supply
     - ss_cold_low_passives
     - ff_hot_high_passives
   * - OTA phase margin, worst of ten loops in the core
     - 65.7 deg
     - 73.7 deg
     - 70.7 deg
   * - mid-rail buffer phase margin
     - 94.0 deg
     - 94.2 deg
     - 92.7 deg
   * - bias start-up
     - 1.42 us
     - 1.84 us
     - 1.37 us
   * - clock generator non-overlap
     - 34.9 ns
     - 33.5 ns
     - 58.5 ns
   * - clock generator early lead
     - 10.0 ns
     - 11.1 ns
     - 14.0 ns
   * - release after BIAS_OK, CLK high and low
     - 1.35 and 0.84 periods
     - 1.35 and 0.84 periods
     - 1.35 and 0.84 periods
   * - power-down current, worst of three clock states
     - 2.76 uA
     - 0.15 uA
     - 3.20 uA
   * - OTA offset sigma, integ1 and worst of the others
     - 1.05 and 0.95 mV
     - 1.12 and 1.02 mV
     - 1.09 and 0.98 mV
   * - comparator decisions at +-1 and +-10 mV
     - all right
     - all right
     - all right
   * - comparator decision time, and its earliest decision after the strobe
     - 2.01 and 0.90 ns
     - 3.41 and 1.49 ns
     - 1.61 and 0.90 ns
   * - comparator current, enabled
     - 9.87 uA
     - 10.70 uA
     - 10.08 uA
   * - held decision beyond half the supply after ten periods, worst of 20 samples, high and low
     - 0.69 and 0.80 V
     - 0.61 and 0.82 V
     - 0.94 and 0.99 V
   * - trim DAC unit capacitance
     - 46.3 fF
     - 47.0 fF
     - 61.2 fF
   * - trim DAC MSB and full scale in units
     - 16.17 and 31.38
     - 15.97 and 30.95
     - 16.19 and 31.45
   * - trim DAC search shift in steps
     - 0.55
     - 0.50
     - 0.55

Real-number model
-----------------

``model/mazelin_filter.sv`` is the ladder as charge balances, one for each integrator at the
end of its transfer phase, in units of Cu/8 and volts from VCM. Each OTA has its DC gain, its
settling error of the step and its input offset at its own summing node. integ1, integ3 and
integ5 transfer together on p1 through the couplings, so their three balances are solved
together by repeated substitution until they change by less than 1e-15 V. The trim DAC adds
its charge per code into integ1's balance. ``model/mazelin_model.sv`` adds the delay of
BIAS_OK, the clock generator's release at the falling edge of CLK after a rising edge that
saw BIAS_OK, the comparator with its offset and the RTL of ``mazelin_cal``. The capacitor
units are counted by instance from ``netlist/capacitors.spice``.

``scripts/model.tcl`` is the command of three benches, the model, the calibration and the
filter. Each writes its own decks from the corner's header, the hand-written levels and the
cells that signoff gives it, runs them in its run folder, writes the parameters for Icarus and
runs the model. After the body of each deck it writes again every parameter of the header that
the deck gives a default, since signoff gives a command its parameters only ahead of the deck
and the last ``.param`` wins.

.. list-table::
   :header-rows: 1

   * - deck
     - parameters
   * - ``benches/model_gain.sp``
     - DC gain of each OTA, open loop at 1 Hz with its own bias line
   * - ``benches/model_settling.sp``
     - settling error of each integrator, with its real capacitors and its load in the core,
       from steps of 0.2 V above and below VCM against the same balance with the DC gain alone
   * - ``benches/model_trim.sp``
     - trim charge per code, from V1 of integ1 with the trim DAC at codes 31 and 0, and the
       delay of BIAS_OK
   * - ``benches/ota_offset.sp``, ``benches/comparator_offset.sp``
     - offsets of the OTAs and the comparator of the sample, for the calibration bench

The model bench sweeps 120 tones from 100 to 3400 Hz and 66 more up to 10 kHz, each fitted
with the project's sine fit over 512 clocks after 640, and runs a wake-up with calibration.
The calibration bench runs one mismatch sample. It starts one model with the search and one
at code 16, and reads OUT 1024 clocks after READY, averaged over 128. Settling is left at zero
there, since an incomplete transfer does not move a DC offset. The filter bench runs the filter
deck, then the model with the block parameters of the same corner on the same two tones from
the same release, and fits both over the same last 256 held samples, so the start transient
that both carry cancels in the difference. Until the change described under One transistor
run a figure, a separate agreement bench ran the whole core for 192 clocks with a 2 kHz tone
alone and fitted the last 128 held samples.

Runs of ``signoff sim signoff/mazelin.toml model`` at the five corners gave these figures.

.. list-table::
   :header-rows: 1

   * - corner
     - OTA DC gain
     - largest settling error
     - trim charge a code
     - ripple
     - gain at 2 kHz
   * - tt
     - 5549
     - 2.3e-4
     - 0.0220
     - 0.0876 dB
     - +0.019 dB
   * - ss_hot
     - 5485
     - 2.0e-4
     - 0.0198
     - 0.0878 dB
     - +0.019 dB
   * - ss_cold
     - 4687
     - 2.0e-4
     - 0.0201
     - 0.0896 dB
     - +0.017 dB
   * - ff_cold
     - 5464
     - 2.8e-4
     - 0.0241
     - 0.0875 dB
     - +0.019 dB
   * - ff_hot
     - 4234
     - 3.0e-4
     - 0.0237
     - 0.0906 dB
     - +0.016 dB

The rounded table alone gives 0.078 dB, so finite gain and settling add about 0.01 dB. The
wake-up with calibration took 13.017 ms at every corner, since BIAS_OK comes within 0.7 us.
The trim charge is in units of Cu/8 times volts, and integ1 takes IN through 8 units, so one
code moved OUT by 2.5 mV at 1.62 V and 3.0 mV at 1.98 V in these runs, against the 2.0 and
2.44 mV that the trim DAC was sized for. The trim references were then lowered (see Trim DAC).
``signoff sim signoff/mazelin.toml model`` at the five corners now gives a trim charge of
0.0164 to 0.0194 and 2.063 to 2.430 mV of OUT a code, with the other figures of this table
unchanged.

``signoff sim signoff/mazelin.toml agreement`` at the five corners at once took 10.9 minutes
and gave these figures, against the 0.1 dB of the specification.

.. list-table::
   :header-rows: 1

   * - corner
     - transistors
     - model
     - difference
   * - tt
     - +0.0312 dB
     - +0.0198 dB
     - 0.0115 dB
   * - ss_hot
     - +0.0266 dB
     - +0.0197 dB
     - 0.0069 dB
   * - ss_cold
     - +0.0249 dB
     - +0.0179 dB
     - 0.0070 dB
   * - ff_cold
     - +0.0336 dB
     - +0.0197 dB
     - 0.0139 dB
   * - ff_hot
     - +0.0306 dB
     - +0.0166 dB
     - 0.0139 dB

``signoff sim signoff/mazelin.toml calibration`` ran the 100 samples of the five corners in
4.5 minutes on eight cores, about 50 s a sample with eight running at once. Every sample
released and ended with READY.

.. list-table::
   :header-rows: 1

   * - corner
     - largest offset after trim, 20 samples
     - largest offset at code 16
   * - tt
     - 3.31 mV
     - 11.86 mV
   * - ss_hot
     - 2.78 mV
     - 12.13 mV
   * - ss_cold
     - 3.04 mV
     - 11.95 mV
   * - ff_cold
     - 3.65 mV
     - 11.98 mV
   * - ff_hot
     - 3.30 mV
     - 12.24 mV

The search ends at the highest code that leaves OUT at or below the comparator's threshold,
so the residual is up to one step of 2.5 to 3.0 mV below it, shifted by the comparator's
offset of up to 1.2 mV in these samples.

In the first calibration runs BIAS_OK never rose in one of 20 samples at tt, with the bias
outputs that feed no block in the trim deck left open. The model decks now sink those
outputs into diodes, as the core's blocks do. With them BIAS_OK still never rose in 6 of 20
samples at ss_cold, a fault of the bias cell itself (see Bias and mid-rail buffer).

Calibration logic
-----------------

``mazelin_cal`` (``rtl/mazelin_cal.sv``) sets the 5-bit trim code of the filter. It is held in reset while PD is high
or BIAS_OK is low, and the reset is released through two flops clocked by CLK. On leaving
reset the logic takes CAL_EN once and keeps it until the next reset.

.. list-table::
   :header-rows: 1

   * - state
     - entered
     - length
     - trim
     - cal_short and comp_en
     - comp_strobe
     - READY
   * - reset
     - PD high or BIAS_OK low, and the first two rising edges of CLK after both clear
     - while held, then two clocks
     - TRIM_IN
     - low
     - low
     - low
   * - START
     - the second rising edge after the release
     - one clock
     - TRIM_IN
     - low
     - low
     - low
   * - SEARCH
     - CAL_EN high in START
     - 5 times 320 clocks
     - trial code, from 10000
     - high
     - high for the clock before each decision
     - low
   * - RECONNECT
     - after the decision on bit 0
     - 64 clocks
     - result of the search
     - low
     - low
     - low
   * - DONE
     - end of RECONNECT, or CAL_EN low in START
     - until the next reset
     - result of the search, or TRIM_IN if CAL_EN was low in START
     - low
     - low
     - high

On the last clock of each bit the trial bit is cleared if the comparator found OUT above VCM,
and the next lower bit is set as the new trial. Code 31 raises OUT, and while CAL_SHORT is
high the trim DAC holds OUT half a step lower (see Trim DAC). The search therefore ends at the
highest code at which OUT is not above VCM by more than half a step, and the residual offset
lies within half a step of VCM on either side. Lowering CAL_EN after READY leaves the code as it is (review case S4). PD high or
BIAS_OK low at any time returns every output to its reset state at once, and the next
wake-up searches again.

READY rises at the 1667th rising edge of CLK after BIAS_OK rises with CAL_EN high, and at the
third with CAL_EN low.

.. list-table::
   :header-rows: 1

   * - rising edges after BIAS_OK
     - step
   * - 1 and 2
     - two-flop synchroniser
   * - 3
     - START, CAL_EN taken
   * - 4 to 1603
     - five bits of 320 clocks
   * - 1604 to 1667
     - reconnection, 64 clocks, READY at the last

The clock generator releases the filter at the falling edge after the first of these edges,
which adds nothing to the count. In the model BIAS_OK follows PD by 5 us, less than the
7.8125 us period at 128 kHz. READY therefore comes at the 1667th rising edge after PD falls
when no rising edge lies within those 5 us and at the 1668th otherwise, about 13.02 ms. READY
does not rise without a clock.

The logic bench, ``tests/logic/logic_bench.sv``, runs 36 instances of ``mazelin_model`` with
the RTL inside in one Icarus simulation. Every instance has the default capacitor table,
GAIN = 1e4 and SETTLING = 1e-4 for each OTA, TRIM_STEP = 0.016 units of Cu/8 times volts
(2.4 fC) and BIAS_OK_DELAY_NS = 5000, and CLK runs at 128 kHz. IN carries 0.1 V until READY,
so a search that sees IN ends at the wrong code. A monitor in each instance checks the
outputs 1 ns after every rising edge against the sequence above. Each failed check prints a
line, and the bench prints their number as ``failures``.

.. list-table::
   :header-rows: 1

   * - cases
     - checks
   * - offset on integ1 alone, aimed at -45, -31, -20, -7.5, -1.5, +0.5, +1.5, +7.5, +21, +31
       and +45 mV of OUT
     - code equal to that of a SAR of the model, residual within half a step inside the trim
       range, code 0 or 31 with OUT on the side of the offset beyond it, and codes falling as
       the offset rises
   * - offsets of mixed signs on all five integrators, aimed at -45, -31, -12, -4.5, -0.5, +4.5,
       +13, +31 and +45 mV of OUT
     - the same
   * - CAL_EN lowered after READY (S4)
     - code, READY and OUT unchanged for 640 clocks, and TRIM_IN after PD with CAL_EN low
   * - PD raised in bit 2 of the search
     - reset state at once, and a new search to the code of a new offset
   * - BIAS_OK lowered with PD low in bit 3 of the search and after READY (R6)
     - reset state at once, then a new search, or TRIM_IN with CAL_EN lowered meanwhile
   * - CAL_EN low with TRIM_IN 21 changed to 6 after READY, and seven references
     - code equal to TRIM_IN, input not shorted, comparator off, READY at the third edge
   * - PD released 100 ns and 4 us after a rising edge of CLK
     - READY at the 1667th and 1668th rising edge after PD falls
   * - CLK stopped low and stopped high for 256 periods after BIAS_OK
     - READY and cal_short low while stopped, and READY at the 1667th or third edge of the
       running clock
   * - every case at every edge
     - reset state while held, cal_short and comp_en high from edge 3 to 1602, strobes at
       edges 322 + 320k, at each bit's start its trial bit set and the bits below it clear,
       READY high from its edge on and never between edges, code steady after READY

The code that a SAR reaches comes from the model itself. Seven instances with CAL_EN low give
OUT at codes 0 and 31 and with 10 mV on each summing node in turn. The model is linear, so
these give OUT at every code for any set of offsets. A case whose offset lies within 2% of a
step of a decision threshold counts as a failure, because the search's settling error could
then decide either way.

The reset test, ``tests/logic/reset_bench.sv``, runs four instances of ``mazelin_cal`` alone.
Two hold PD high and two hold PD low with BIAS_OK low (review case R6), with CAL_EN high in
one of each pair. The reset is held from time zero with CLK running. The test counts the
output bits (trim, cal_short, comp_en, comp_strobe, READY) that are X or Z after four clocks
of reset and again six clocks after the release, and prints the count as
``reset_unknowns``.

``tclsh scripts/logic.tcl`` runs both benches and prints both figures under the bench
``logic``, and ``bench`` or ``reset`` runs one of them. It fails when compilation or
simulation fails or a figure line is missing.

``signoff sim signoff/mazelin.toml logic`` gave 0 failures and 0 unknown output bits, in 13 s
in one run and 19 s in another, with other simulations sharing the machine. The references gave 2.010 mV of OUT a code,
-31.157 mV at code 0, and gains of 3.392, 1.899, -2.666, 1.405 and 1.773 from the offsets of
integ1 to integ5 to OUT. The gain of integ3 is negative because its state is W3 = -V3.

Once the trim DAC held OUT half a step lower during the search, the bench's SAR of the model
takes the decision threshold half a step higher, and a residual inside the trim range must
lie within half a step of VCM. The thresholds then fall at whole steps of offset, so the
cases aimed at 0 and +20 mV on integ1, at 0 and +12 mV on all five integrators, at +6 mV in
the BIAS_OK case and with no offset in the late release lay on or within 2% of a step of a
threshold. They are aimed at +0.5, +21, -0.5, +13, +5 and -1 mV. ``signoff sim
signoff/mazelin.toml logic`` then gave 0 failures and 0 unknown output bits. The cases with
the offset on integ1 alone ended as follows, from a run of the same bench with ``+details``,
against the codes and residuals of the search before the centring.

.. list-table::
   :header-rows: 1

   * - OUT offset
     - code
     - residual
     - before, OUT offset, code and residual
   * - -45.00 mV
     - 31
     - -13.84 mV
     - -45.00 mV, 31, -13.84 mV
   * - -31.00 mV
     - 31
     - +0.16 mV
     - -31.00 mV, 30, -1.85 mV
   * - -20.00 mV
     - 25
     - -0.90 mV
     - -20.00 mV, 25, -0.90 mV
   * - -7.50 mV
     - 19
     - -0.47 mV
     - -7.50 mV, 19, -0.47 mV
   * - -1.50 mV
     - 16
     - -0.50 mV
     - -1.50 mV, 16, -0.50 mV
   * - +0.50 mV
     - 15
     - -0.51 mV
     - 0, 15, -1.01 mV
   * - +1.50 mV
     - 15
     - +0.50 mV
     - +1.50 mV, 14, -1.52 mV
   * - +7.50 mV
     - 12
     - +0.47 mV
     - +7.50 mV, 11, -1.55 mV
   * - +21.00 mV
     - 5
     - -0.11 mV
     - +20.00 mV, 5, -1.11 mV
   * - +31.00 mV
     - 0
     - -0.16 mV
     - +31.00 mV, 0, -0.16 mV
   * - +45.00 mV
     - 0
     - +13.84 mV
     - +45.00 mV, 0, +13.84 mV

The planted fault ``logic_decision_sign`` inverts the decision, so the trial bit is cleared
when OUT is below VCM. Applied to a copy of the project, it made the logic bench print 52
failures while the reset test still printed 0, before the search was centred and again
after it. A faults run of a configuration that holds
this fault alone passed, with the fault caught by ``logic_failures`` at 52. Other changes to
a copy of the RTL, each run through the logic bench before the search was centred, gave these
counts.

.. list-table::
   :header-rows: 1

   * - change
     - failures
   * - reconnection of 63 clocks
     - 54
   * - reset by PD alone
     - 28
   * - trim chosen by CAL_EN instead of the latched CAL_EN
     - 57
   * - strobe one clock early
     - 29
   * - bit 0 set with every trial
     - 43
   * - synchroniser of one flop
     - 161

With comp_strobe left out of the reset, the reset test counted 6 unknown bits, and with the
reset taken from PD alone it counted 36.

The first runs of the model took TRIM_STEP = 2.0, which moved OUT by 251 mV a code. TRIM_STEP is
a charge in units of Cu/8 times volts, and integ1 takes IN through 8 units, so one unit volt
acts like 125 mV at IN. The bench uses 0.016, 2.4 fC, for 2.010 mV a code.

In the first of them CAL_EN was unknown in every instance and the logic went straight to DONE with
an unknown code. Icarus 13 connects an expression of a genvar, such as ``k == 7``, to a port
as X. The bench passes such values through local parameters.

The bench first read OUT 320 clocks after READY. The step of IN at READY had not settled,
OUT was still 46 uV from its final value, and the S4 case reported that OUT moved after
CAL_EN fell. OUT is now read 640 clocks after READY, and it agrees with the model's settled
output within 1% of a step.

In Icarus a reset request that is high from time zero through initialised variables brings
no edge to the flops, so their outputs stay unknown until the first rising edge of CLK, where
the asynchronous branch sees the level. Both benches therefore hold the reset for several
clocks with CLK running before they read or release anything.

Calibration logic flow
----------------------

``scripts/flow.tcl`` runs the stock OpenROAD-flow-scripts flow for sky130hd on
``mazelin_cal`` from ``flow/config.mk`` and ``flow/constraint.sdc``, with one thread and every
output in the work folder that it is given (``build/flow`` for ``make flow``, the run folder
for the flow bench). It then times the routed layout at each corner in an OpenROAD run of its own,
writes the gate netlist as SPICE and prints the figures.

The flow repairs timing at the slow corner (ss, 100 C, 1.60 V) and the fast corner (ff, -40 C,
1.95 V) at once, with 0.1 ns of setup and hold margin. The SDC sets a clock of 7812.5 ns,
derates of 0.95 early and 1.05 late, a buf_2 driver at each input and 10 fF at each output.
Port budgets count from the mean clock arrival at the registers, so the flow repairs timing
after the clock tree in ``flow/post_cts.tcl``, which reads the SDC again once the tree is
built.

.. list-table::
   :header-rows: 1

   * - ports
     - constraint
   * - CAL_EN, TRIM_IN, COMP_OUT
     - input delay of 2000 ns at most and 0 ns at least
   * - TRIM, CAL_SHORT, COMP_EN, COMP_STROBE, READY
     - output delay of 2000 ns at most and 0 ns at least
   * - PD, BIAS_OK
     - 20 ns at most to the release synchroniser's clear, no hold check

PD and BIAS_OK are asynchronous and reach only the clear of the two release flops, so they
keep a bound without a hold check. The timing of each corner reads ``6_final.odb``, extracts
parasitics with OpenRCX from the kit's maximum rules at the slow corner and its minimum rules
at the fast corner, and reads the same SDC. The route violations are the detailed router's
final count.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
   * - setup slack
     - 19.089 ns
     - 19.633 ns
   * - hold slack
     - 0.337 ns
     - 0.125 ns
   * - route violations
     - 0
     - 0

These are the figures of ``signoff sim signoff/mazelin.toml flow``. The worst setup path is
the 20 ns bound from BIAS_OK to the synchroniser's clear. The worst clocked path, from TRIM_IN
through the output multiplexer to TRIM between the two 2000 ns budgets, has 3811 ns of slack
at the slow corner. The worst hold path is the removal check of the search registers' clear
from the second synchroniser flop at the fast corner.

.. list-table::
   :header-rows: 1

   * - layout
     - value
   * - die
     - 76.9 by 76.9 um (core 68.5 by 65.3 um)
   * - cells after synthesis
     - 145
   * - cells with transistors after routing
     - 165, of them 26 flip-flops, 3 clock buffers and 24 repair and port buffers
   * - cells without transistors
     - 52 taps and 431 fill cells
   * - cell area
     - 1750 um2, 39% of the core
   * - run time
     - 93 s alone, 2.0 minutes beside one ngspice run (bench time-out 4 minutes)

The flow writes ``mazelin_cal.spice`` from ``6_final.odb``, with each cell's pins in the order
of the kit's subcircuit, VPWR and VPB on vdd, and VGND and VNB on vss. Tap and fill cells have
no transistors in the kit's netlist and are left out. The power-down bench runs this netlist
on the core's supply with CAL_EN high and TRIM_IN at 10000.

.. list-table::
   :header-rows: 1

   * - power-down bench at ff_hot
     - idd_pd_ua
     - run time
   * - core with the logic's outputs from sources
     - 2.82 uA
     - 29 s
   * - core with the logic's gate netlist
     - 3.14 uA
     - 5.5 minutes

The buffers that the flow puts at the ports are clkdlybuf4s15_1, of 0.3 to 0.5 ns each at the
slow corner. At a clock of 128 kHz the delay does not matter, and the flow's choice is kept.

The removal checks of the search registers' clear came to 0.09 ns before repair, under the
0.1 ns margin, and the flow put three dlygate4sd3_1 cells after the second synchroniser flop.

Synthesis ties the first synchroniser flop's input high and the START flag's input low with
two conb_1 cells. conb_1 beside some cells breaks the nitride poly cut spacing (npc.2), so
``flow/tie_padding.tcl`` keeps one site free on each side of it before each legalisation.

In the power-down bench the gate netlist's flip-flops changed state in time steps in which
none of their inputs moved, as the latches did in the clock generator and the comparator, so
the search did not start between release and power-down. With a maximum step of 1 ns the
same netlist released, took CAL_EN and raised CAL_SHORT on the third rising edge of CLK after
BIAS_OK, as the RTL does, but 25 us took 14 minutes. The bench keeps its step. PD holds every
flip-flop by its asynchronous clear in the three averaging windows, so the power-down current
does not depend on the state reached before.

Phase margin in the core
------------------------

The ota bench first held each integrator alone, with every input and coupling plate on an
ideal mid-rail source and its next stages' capacitors lumped to that source, and broke the
loop with a lone voltage source at the OTA's input. Two loops of the assembled core were
below the 60 deg of ``ota_phase_margin`` while that bench read 61.9 deg and more. The bench
now holds the whole core without its clock generator, with every integrator extracted and
the bias, mid-rail buffer, trim DAC and comparator as transistors. One copy is held in the
levels of p1 and one in those of p2. IN sits at mid-rail through 1 kOhm, the trim code is 16,
the comparator is disabled, and OUT and VCM each drive 5 pF. ``mazelin_core`` joins each
summing node to its OTA's input through the ports of ``mazelin_ladder``, so the bench can
break each loop there, with a series voltage source and a shunt current source in turn. A
voltage run and a current run are combined by Middlebrook's formula, T = (Tv Ti - 1) /
(Tv + Ti + 2), which counts the loading of the OTA's input pair at the break. A 1 GOhm
resistor from each output to its summing node sets only the operating point.

The sweep runs from 1 kHz to 1 GHz at 100 points a decade. At 20 points a decade the
interpolated crossing read up to 0.8 deg low (integ5 in p1 at ff_hot), and 200 points a decade
read the same as 100 to 0.01 deg. The margin is the angle between T and -1 at the crossing.
With VCM as built, the phase of T for integ1 in p1 and integ4 in p2 rose from 1 kHz towards
the crossing, so 180 deg plus the continuous phase read 360 deg too high for those two loops.

The first run of the bench, with ``signoff sim`` at each corner on commit 0997bdb, read these
margins for the two loops that missed. Every other loop kept 66.8 deg or more.

.. list-table::
   :header-rows: 1

   * - corner
     - integ3 in p1
     - integ4 in p2
     - their crossovers
   * - tt
     - 58.3 deg
     - 60.8 deg
     - 1.73 and 2.22 MHz
   * - ss_hot
     - 61.1 deg
     - 65.5 deg
     - 1.34 and 1.70 MHz
   * - ss_cold
     - 65.8 deg
     - 75.0 deg
     - 1.36 and 1.74 MHz
   * - ff_cold
     - 57.1 deg
     - 58.7 deg
     - 2.24 and 2.89 MHz
   * - ff_hot
     - 55.5 deg
     - 56.4 deg
     - 2.05 and 2.62 MHz

The cause is VCM. It is every OTA's non-inverting input, and in each phase it holds the right
plates of the branches that sample the OTA outputs. Near the 2 MHz crossover the
single-stage mid-rail buffer no longer holds it, so an output moves VCM through those
branches and with it its own OTA's non-inverting input. Edited copies of the bench's deck of
commit 0997bdb, run at ff_hot with the start-up settings that ``signoff sim`` gives ngspice,
read these margins. With VCM from an ideal source the two loops read 73.5 deg and more while
every neighbouring OTA stays in place, so the neighbours' outputs are not the cause.

.. list-table::
   :header-rows: 1

   * - deck at ff_hot
     - integ3 in p1
     - integ4 in p2
     - worst of ten loops
   * - as built
     - 55.5 deg
     - 56.4 deg
     - 55.5 deg
   * - VCM, VTP and VTN from ideal sources in place of the buffer
     - 75.6 deg
     - 73.5 deg
     - 73.5 deg
   * - the OTAs' non-inverting inputs on an ideal source, the branches on VCM
     - 77.0 deg
     - 76.6 deg
     - 76.6 deg
   * - an ideal 20 pF from VCM to VSS
     - 66.5 deg
     - 65.4 deg
     - 65.4 deg
   * - 30 pF
     - 68.5 deg
     - 67.1 deg
     - 67.1 deg
   * - 50 pF
     - 70.6 deg
     - 69.0 deg
     - 69.0 deg
   * - 100 pF
     - 72.7 deg
     - 70.9 deg
     - 70.9 deg
   * - Miller capacitors 30 by 45 um in place of 30 by 35
     - 63.2 deg
     - 64.6 deg
     - 63.2 deg
   * - Miller capacitors 30 by 55 um
     - 69.8 deg
     - 71.5 deg
     - 69.8 deg
   * - nulling resistor 16 um long in place of 11
     - 63.0 deg
     - 63.5 deg
     - 63.0 deg
   * - nulling resistor 22 um long
     - 67.3 deg
     - 59.4 deg
     - 41.7 deg

Decoupling VCM acts on the cause, changes neither the OTA nor any drawn integrator, and
leaves settling, slew and the in-band noise of every integrator as they were. A separate quiet
reference for the OTAs' inputs reads higher, but it would add a port to every drawn
integrator and an RC delay between VCM and the OTAs at every wake-up. Larger Miller capacitors
lower every loop's bandwidth and grow the OTA's layout.

The first decoupling was 29 pF, four MIM capacitors of 60 by 60 um (commit e3e7e99), for a
worst margin of 66.5 deg at ff_hot. The buffer's tail of 8 uA then slewed VCM back from a
rail in up to 7.4 us. ``make wakeup-long`` then read wake-up times of
6.70 to 7.45 us at ss_cold and 4.74 to 5.01 us at tt, where the releases at 4.7 and 6.7 us came
while VCM still moved. They kicked the states by up to 3.6 mV, and the largest distance from
mid-rail after clock 8 rose to 5.14 mV at ss_cold. The same capacitors with the buffer's tail
doubled to sixteen units brought the wake-up at ss_cold to 3.59 to 4.54 us, but the buffer drew
24.4 uA at tt against its budget of 22 uA, and the distance after clock 8 rose to 5.72 mV at
ss_cold, more than a tenth over the 5.03 mV of the pending row ``wakeup_window``, so it was
left out. The decoupling is now 20 pF, four MIM capacitors of 50 by 50 um in ``vcm_buffer``
(commit b3dd8aa).

The ota bench on commit b3dd8aa, with ``signoff sim`` at each corner, reads a worst margin of
69.1 deg at tt, 71.9 at ss_hot, 76.1 at ss_cold, 67.3 at ff_cold and 64.9 at ff_hot (integ4 in
p2), and 65.7, 73.7 and 70.7 deg at the crossings ff_hot_low_supply, ss_cold_low_passives and
ff_hot_high_passives. The CI run of commit cd0f0bc gave the same figures at every corner. The
planted fault ``miller_capacitor_missing``, applied to a copy of
commit e3e7e99, read 41.7 deg at ff_hot on the same bench.

The vcm_buffer bench on commit b3dd8aa reads, against the circuit of commit 342ef2e, a phase
margin of 92.7 to 94.1 deg against 100.5 to 103.7 deg, a 50 fC kick of 1.73 to 2.07 mV against 7.85 to 7.94 mV, recovered to 0.5 mV in
0.37 to 0.51 us against 0.32 to 0.45 us, and VCM within 2 mV of its final level 4.8 to 9.0 us
after PD falls against 3.1 to 5.0 us. Its current is unchanged. ``make wakeup-long`` on the same
commit gave the table below. Every wake-up ends before its release, the kicks are smaller
than before at every corner, and the largest, 0.387 mV, can add at most 0.98 mV to a state
after clock 16 by the model's impulse response. The largest distance after clock 8 is 5.01 mV
at ff_hot after clocks 8, 16 and 32 alike, a static level and not a ringing, and it stays in
``signoff/pending`` as ``wakeup_window``.

.. list-table::
   :header-rows: 1

   * - corner
     - largest kick of V1, I2, W3, I4 and V5
     - largest distance after clock 8
     - after clock 16
     - after clock 32
     - wake-up
     - first release
   * - tt
     - 0.131, 0.123, 0.174, 0.068 and 0.172 mV
     - 1.843 mV
     - 1.843 mV
     - 1.843 mV
     - 3.810 to 3.863 us
     - 4.743 us
   * - ss_hot
     - 0.119, 0.042, 0.032, 0.059 and 0.089 mV
     - 2.321 mV
     - 2.321 mV
     - 2.321 mV
     - 3.873 to 4.281 us
     - 6.721 us
   * - ss_cold
     - 0.129, 0.156, 0.111, 0.085 and 0.107 mV
     - 4.518 mV
     - 4.518 mV
     - 4.401 mV
     - 5.459 to 5.758 us
     - 6.712 us
   * - ff_cold
     - 0.201, 0.059, 0.050, 0.108 and 0.189 mV
     - 2.010 mV
     - 1.904 mV
     - 1.847 mV
     - 3.407 to 3.627 us
     - 4.725 us
   * - ff_hot
     - 0.387, 0.186, 0.092, 0.297 and 0.336 mV
     - 5.012 mV
     - 5.012 mV
     - 5.012 mV
     - 2.227 to 2.740 us
     - 4.732 us

The filter deck's 300 us run at tt, timed side by side on pinned cores as under Clock generator
that converges, took 27,169 Newton iterations over 5,225 accepted points (5.20 a point) and
27.8 and 28.2 s, against 27,073 over 5,228 (5.18) and 27.2 and 28.2 s for the circuit of
commit 342ef2e.
