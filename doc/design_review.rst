Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who got
only the requirements and the plan. A second review of the plan and the specification added
cases S1 to S4, a review of the first whole circuit added cases C1 to C9, a review of
the finished specification added cases C10 to C15, a review of the drawn integrators added
cases D1 to D5, and a review of the change that gives each figure one transistor run added
cases E1 to E5. Case F1 was found later by a run of every OTA loop inside the core. Each
finding below gives the failing case,
its severity, the fix that the design carries, and the test or run that covers it. "Not built yet" marks a fix whose part is
still on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - The listed prototype has 0.25 dB of ripple and 24.4 dB at 4590 Hz. With L4 = 0.7974 its
       corrected LDI response still has 0.120 dB of ripple, too close to the 0.15 dB limit.
     - high
     - The prototype is re-derived against the corrected LDI response and the table is
       searched on the Cu/8 grid.
     - ``scripts/captable.tcl`` prints every step; tests ``captable-prototype-*`` and
       ``captable-netlist-*``
   * - R1
     - Built with +V3 on the middle integrator, every coupling capacitor enters with the wrong
       sign and the 5 kHz attenuation collapses.
     - high
     - The states are V1, I2, W3 = -V3, I4 and V5, and the table gives each branch's polarity.
     - test ``captable-coupling-sign``, filter bench
   * - R2
     - A strobe on a CLK edge sees the VCM kick of about 4 mV while the last SAR bits need 1 mV.
     - medium
     - The comparator samples OUT against VCM on switches opened by p2e and decides on the
       frozen input.
     - comparator deck ``benches/comparator.sp``, and the ``comparator_core`` bench, which
       ramps OUT through VCM inside the switching core at every corner
   * - R3
     - Charge held through power-down reaches the integrators, and released integrators drift
       without a clock.
     - high
     - In power-down both plates of every branch capacitor are on VCM and the integrators are
       in reset. Release comes through a synchroniser on CLK edges, never without a clock.
     - wake-up bench (PD entered during a tone), clock generator deck
   * - R4
     - A first-entry wake-up figure passes while the integrators are still in reset, and the
       bias and buffer times add up to 22 us.
     - medium
     - The figure is the last exit from the bands over a window after release, counted from
       PD falling. The window is 16 clocks in CI and 64 in ``make wakeup-long`` (case E3).
     - wake-up bench
   * - R5
     - A bias stuck at zero reads 0 us against its own final current.
     - high
     - The reference is a forced-on operating point at the same corner, and the run fails
       when the final current is more than 5% from it. The ramp is timed from VDD crossing
       1.62 V.
     - bias bench
   * - R6
     - A supply ramp with PD low leaves the calibration logic in an arbitrary state.
     - medium
     - The logic is reset while PD is high or BIAS_OK is low.
     - logic bench, reset test with PD high and with BIAS_OK low from time zero
   * - R7
     - READY copied BIAS_OK, which rises before the 5% end condition and without a clock.
     - medium
     - READY comes from a register after the synchronous release.
     - logic bench, READY timing and a clock stopped after BIAS_OK
   * - R8
     - The untrimmed offset at 3 sigma exceeds the trim range at 1.62 V.
     - high
     - Offset sigma of at most 1.2 mV on integ1 and 1.5 mV elsewhere, a 2.0 mV step at 1.62 V,
       and each offset injected at its own summing node in the model.
     - ``ota_offset`` bench rows and the calibration bench, 20 mismatch samples at every corner
   * - R9
     - Rounding the scaled table to Cu/2 or Cu/8 ruins the ripple.
     - high
     - Every capacitor is a whole number of Cu/8 units and the table is searched on that grid.
     - tests ``captable-netlist-*``, which hold the rounded table to its 0.08 dB ideal target
   * - R10
     - The filter run and faults that rerun it overrun CI's time.
     - medium
     - Each long bench's time-out is at least twice its run time with every corner running,
       new core benches simulate 1 ms at most, and faults aim at short benches.
     - run times and CI's wall time in the design notes
   * - R11
     - Eleven switched branches and the OTA noise gains bring the noise to 102 uVrms.
     - medium
     - Cu = 1.2 pF and at most 11 uVrms in band from each OTA.
     - noise bench (estimate)
   * - S1
     - The resets can open before VCM has settled when a CLK edge follows BIAS_OK closely, and
       one lucky PD phase meets the row.
     - high
     - Release comes through a chain of reset latches on alternate CLK levels, at a falling
       CLK edge 0.5 to 1.5 periods after BIAS_OK, and the wake-up bench releases PD at four
       points of the CLK period.
     - wake-up bench
   * - S2
     - The sign of the trim loop is not defined, so a reversed DAC drives the search to code 0.
     - high
     - A higher code raises OUT and the comparator output is high when OUT exceeds VCM.
     - trim DAC deck rows for the charge of codes 31 and 0, and the ``trim_core`` bench rows
       for OUT's direction and the comparator's polarity in the core
   * - S3
     - The wake-up bench starts with VCM charged, so a slow buffer from a rail passes.
     - medium
     - The wake-up bench pulls VCM to VSS in two of its four cycles and to VDD in the other
       two before PD falls, and measures the integrators against VDD/2.
     - wake-up bench
   * - S4
     - Lowering CAL_EN after calibration may switch the code to TRIM_IN.
     - medium
     - CAL_EN is latched when the logic leaves reset.
     - logic bench, CAL_EN lowered after READY
   * - C1
     - The comparator's decision depended on the time step. At the fast corners the latch
       decided against a 23 mV preamplifier difference unless its own deck limited the step to
       0.1 ns, while the core runs with the filter's step and the last SAR bits need 1 mV.
     - high
     - Two preamplifier stages put about 1 V on the latch inputs at 10 mV. The latch fires
       once the sampling switches have opened, with the clock switch alone as its tail. The
       remaining wrong decisions came from latches that the simulator took to their other
       state in one step across a clock edge of the core. The decision is now copied in a
       short capture window onto 50 fF and held as charge, which has one solution in each
       step. With half the maximum step the thresholds in the core moved by less than 1 uV.
     - comparator deck rows ``comparator_plus_1mv`` to ``comparator_minus_10mv`` and
       ``comparator_decision_after_strobe``, and the ``comparator_core`` bench, whose
       thresholds both ways, reversals and sign errors inside the switching core are rows at
       every corner
   * - C2
     - The signs of the trim loop were shown only on a held node in the DAC's own deck, so a
       reversed sign passed every row.
     - high
     - A core bench with the input shorted holds code 31 and then code 0 and shows OUT's
       direction and the comparator's polarity.
     - ``trim_core`` bench rows at every corner
   * - C3
     - Power-down current was measured only from power-up, with CLK running.
     - medium
     - The power-down bench enters power-down from operation with a full-scale tone and
       measures with CLK running, stopped high and stopped low. The row takes the worst.
     - powerdown bench
   * - C4
     - The leaf schematics were written by a generator and could not be edited in xschem.
     - medium
     - The schematics are the sources, with wires along the signal path of the OTA, bias and
       comparator, and the generator is gone.
     - ``make netlists`` in CI, reading of the schematics
   * - C5
     - Nelder-Mead, a complex elimination and the sine fit's normal equations were written by
       hand.
     - low
     - tcllib's math::optimize and math::linearalgebra, with the tests unchanged.
     - ``tests/run.tcl``
   * - C6
     - OUT steps by up to about 90 mV during the transfer phase, which a next stage that
       samples late in p1 would see.
     - low
     - The filter bench prints OUT's settling error at the end of the transfer phase, and
       the README says when OUT is valid.
     - filter bench figure ``out_settling_mv``; test ``filter-post-settling``
   * - C7
     - R9 called the 0.08 dB ideal target a listed miss while the table meets it.
     - low
     - The row is corrected.
     - reading
   * - C8
     - CI timed out on a slower machine of the same kind. The filter deck took 11.3 minutes
       alone at tt there.
     - high
     - Each long bench's time-out is at least twice its run time measured with every corner
       running at once, and new core benches are short.
     - CI's wall time and the loaded run times in the design notes
   * - C9
     - With trtol = 20 a latch of the clock generator flipped in one time step, every
       integrator was reset and the filter restarted, with 28.7 dB at 5 kHz.
     - high
     - No tolerance that trades correctness for speed. The second and third release stages
       of the clock generator hold through an RC of about 40 ns, so neither latch can take its
       other state within a time step. Every bench that runs the clock generator counts the
       falls of its run latch while PD is not requested, as a row that allows none.
     - rows ``filter_run_falls``, ``wakeup_run_falls``, ``powerdown_run_falls``,
       ``comparator_core_run_falls`` and ``trim_core_run_falls``, and a filter run with IN
       through 10 kOhm at every corner, recorded in the design notes
   * - C10
     - The static trip point of BIAS_OK reached 98% of the final current at ss_cold over 20
       mismatch samples, with a sigma of 11.3% about 72%, so about 0.6% of parts at slow and
       cold would never raise BIAS_OK and never wake.
     - high
     - The mirrors of the bias core are four times the area at the same W/L and the
       detector trips near half of the final current, far from it in sigma.
     - row ``bias_ok_trip`` of the ``bias_trip`` bench, whose 3-sigma band over 20 samples
       must lie between 20% and 80% of each sample's final current at every corner
   * - C11
     - The trim step at OUT was 2.5 mV at 1.62 V and 3.0 mV at 1.98 V against the specified
       2 mV, and the search ended up to one step below VCM.
     - medium
     - The Vt taps of the mid-rail divider set a step of 2.06 to 2.43 mV at OUT, and one more
       DAC unit shifts OUT by half a step while the logic searches, so the residual lies
       within half a step of VCM on either side.
     - rows ``trim_step_out`` (model bench) and ``trim_dac_search_shift``, and the calibration
       rows at every corner
   * - C12
     - The comparator's decision is held as charge, which leakage at 125 C on the fast
       corner, or CLK stopped between strobe and decision, can discharge.
     - medium
     - The held node keeps its level at least 0.4 V beyond half the supply for ten clock
       periods after the strobe, at every corner and in 20 mismatch samples at ff_hot.
     - rows ``comparator_held_high``, ``comparator_held_low`` and their mismatch rows in the
       comparator deck
   * - C13
     - The datasheet read as a sign-off dump, named a temporary folder, gave no conditions or
       typical values and gave CLK a 50% duty cycle with no tolerance.
     - low
     - Electrical characteristics with conditions, minimum, typical, maximum and unit, the
       verification rows in a table of their own, the run named by commit and date, and the
       CLK duty-cycle range over which the filter deck was run.
     - tests ``datasheet-*``, and the filter deck at 45% and 55% duty recorded in the design
       notes
   * - C14
     - CI took 53.1 minutes on eight cores and would need an estimated 100 to 195 minutes on
       a two-core machine, past the 120 minutes after which a run does not land.
     - high
     - The filter, agreement, power-down and wake-up benches integrate trapezoidally with
       the default tolerances, with 60 to 67% of the time points of Gear. The wake-up bench
       reads the release and each return into a band between time points, so that its figure
       does not depend on where a step falls. The comparator benches stay Gear, where a
       trapezoidal run moved the comparator's threshold in the core by up to 1.2 mV. Not met
       yet: CI is still above its aims of 75 minutes on two cores and 30 on eight, and the
       row ``ci_time`` of the pending list says by how much.
     - CI's wall time and CPU time on two and on eight cores in the design notes, with each
       long bench's figures under both methods at every corner
   * - C15
     - Row R2 still said that the comparator's run inside the switching core was not built.
     - low
     - R2 names the ``comparator_core`` bench.
     - this table
   * - D1
     - integ1's OTA offset sigma read 1.18 mV against 1.2 mV at ss_cold on the schematic, and
       extraction renumbers the devices and deals new mismatch draws, so the row would have
       failed in about one deal in five.
     - high
     - Before the OTA was drawn, its input pair grew to 120/2 um and its mirror load to
       51/3.5 um, for about 0.9 mV in integ1, with the worst loop phase margin still above
       60 deg.
     - rows ``ota_offset_integ1`` to ``ota_offset_integ5`` on the five extracted integrators at
       every corner
   * - D2
     - Extraction adds fringe capacitance to integ1's units while the trim DAC's units stay
       schematic, which took the step at OUT to 1.965 mV at ss_hot.
     - high
     - The Vt segments of the mid-rail divider are set again from the extracted integ1, 4/17.65
       um for 0.0068 of the string, and the trim DAC deck takes its references at that fraction.
     - row ``trim_step_out`` with all five integrators extracted, and the ``trim_dac`` rows
   * - D3
     - The run time of the extracted ladder was unknown. Magic writes one instance a finger,
       and with all five integrators extracted the filter deck took 1116 s at tt against 689 s.
     - high
     - The main configuration simulates Magic's extraction with the fingers of each transistor
       merged into one instance and the elements on one net left out, which reads the same
       figures in 682 s. Not met yet: CI within 100 minutes on two cores, as the row
       ``ci_time`` of the pending list says.
     - the filter deck's time and figures with each netlist in the design notes, tests
       ``merge-fingers-*``, and CI's wall time in the design notes
   * - D4
     - integ3's 185 units cannot be centred by point symmetry on a 14 by 14 grid, since three
       of its groups are odd and the spare units would form a fourth.
     - medium
     - Every inner array is odd by odd, integ3's 13 by 15, with every group centred on the
       middle unit. The notches rest on ratios inside single arrays, 4758 Hz on b5_i4/k5_w3
       and b4_w3/cint4 and 6832 Hz on b3_i2/k3_v1 and b2_v1/cint2.
     - LVS of each integrator, the group count and moment check of ``layout/array.tcl``, and
       tests ``array-*``
   * - D5
     - integ5's planted layout fault patched its OTA rows, which move into a script of their
       own, and a fault that cannot be planted fails its configuration.
     - medium
     - The patch moved with the OTA rows into ``layout/ota.tcl`` in the same change.
     - the faults check of ``signoff/integ5.toml``
   * - E1
     - The filter bench runs its deck from a command, which gets the corner's and the run's
       parameters only in the header, ahead of the deck. The deck's own defaults
       (``source_resistance`` 1 kOhm, ``duty`` 0.5) would then win, and ``make filter-10k`` and
       ``make filter-duty`` would rerun the 1 kOhm, 50% runs with nothing to show it.
     - high
     - The command writes each header parameter that the deck gives a default again after the
       deck body, where the last ``.param`` wins.
     - tests ``filter-deck-takes-run-parameters`` and ``filter-deck-keeps-its-defaults``
   * - E2
     - A new clock generator can bring back the one-step flip of a latch, as the run latch fell
       once in a whole CI run (filter deck at ss_hot) when two release stages changed state
       within one step of about 1 ns. The run-latch rows see a flip only where a whole-core
       run lands on it, and shorter runs watch fewer clocks.
     - high
     - Each of the three release stages of the new clock generator takes its hold input
       through 0.35/360 um of res_high_po and 200 fF of MIM, about 40 ns, so it keeps one
       solution in any time step until it is set or reset. No other stage of the generator
       holds a state.
     - rows ``clockgen_run_falls`` and ``clockgen_run_released`` (the clock generator alone
       for 4 ms with the whole-core time steps) at every corner, the run-latch rows of every
       whole-core bench, and ``make filter-10k`` at every corner in the design notes
   * - E3
     - The wake-up deck's cycle of 580 us was 74.24 clock periods, so its four releases fell at
       two phases of CLK, not four. Its 64-clock window rested on the old figures.
     - medium
     - Each cycle of the deck is a whole number of periods, so the four releases fall at 0.40,
       0.65, 0.90 and 0.15 of a period. ``make wakeup-long`` watches 64 clocks after each
       release at every corner, and was run again on the new clock generator. The deck in CI
       watches 16 clocks, and the model's impulse response bounds what the largest kick can add
       after them at 1.0 mV. The largest distance of any state from mid-rail after clock 8 is
       below 5 mV at every corner but ff_hot, where a static level puts it at 5.01 mV after
       clocks 8, 16 and 32 alike. That miss of the 5 mV aim is in ``signoff/pending``.
     - row ``wakeup`` at every corner, ``make wakeup-long`` and ``scripts/impulse.tcl`` in the
       design notes, tests ``wakeup-post-kick-and-distance`` and ``impulse-*``
   * - E4
     - Merging the core comparator and trim runs would fail their own rows. Trim needs a pass
       through power-down, which the run-latch count reads as a fall, and without it the
       threshold post counts trim's own steps as flips. They share about 12 us of 1,212.
     - medium
     - The two runs stay apart.
     - rows ``comparator_core_*`` and ``trim_core_*`` at every corner
   * - E5
     - Moving the OTA offset deck into the calibration bench saves nothing, since it is one
       operating point, and its rows would then rest on a start-up that another deck of the
       same bench must survive.
     - low
     - The ``ota_offset`` bench stays. Only the comparator offset is read from the calibration
       bench, which simulates the comparator offset deck on the same seeds.
     - rows ``ota_offset_integ1`` to ``ota_offset_integ5``, and row ``comparator_offset`` from
       the calibration bench at every corner
   * - F1
     - Near 2 MHz VCM follows the OTA outputs, so integ3 in p1 and integ4 in p2 had 55.5 and
       56.4 deg at ff_hot.
     - medium
     - 20 pF of MIM decouples VCM.
     - row ``ota_phase_margin``, every loop inside the core
