.. ==============================================================================
.. design_review.rst -- review of the doudel plan and its status
.. ==============================================================================

=========================
doudel design review
=========================

1 Scope
=======

The plan of doudel was reviewed before design work by working concrete cases
through it: headroom and range at the worst corner, the control's sequences,
the budgets and the CPU time of the longest run. Each fault below was shown by
a failing case. The plan was corrected for each one and no limit of the
specification was eased. A second reading of the corrected plan found three
more cases (section 3), a review of the first cut nine more (section 4) and
a reading of the revised plan three more (section 5).

Status words: *met* means the covering run was made and passed, *open* means
the run exists and is not passing yet or was not made, and *not built* means
the covering part does not exist yet and stands in ``signoff/pending``.

2 Faults of the plan
====================

The following table lists the faults, their fixes and the runs that cover them.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - A chain starved only through PMOS floats once its source is cut, gate
       leakage flips the last node within about 50 ns, and the chain cannot
       reset through the cut mirror, so every later bit is wrong.
     - Fatal
     - Stages starved alternately through PMOS and NMOS in their launch
       direction only, so resets and rest levels go through unstarved devices.
       A static latch ends the starved section and cuts the source.
     - trim bench at the converter's cadence with T alternating 0.75 and
       0.25 V (rows trip_error, trip_error_mismatch); recorded run
       ``make alternate`` at slow and fast.
     - Met on the schematic with T floating: trip_error 0.85, 0.07 and 0.85 mV (typ, slow, fast), trip_error_mismatch at most 0.54 mV over five samples at typ (CI run). ``make alternate`` gave 0 errors at slow and fast on the former trim deck and was not rerun. The fast sine and static runs each show one wrong decision (design failures, entry 18), which the trim bench's cadence does not show.
   * - R2
     - 60 to 130 fF on T shrink the span to 0.97 to 0.985 V, so a full-scale
       crest reads 1023 against a fitted 1031 to 1040.
     - Major
     - Parasitic capacitance on T at most 1.5 % of the DAC. The sine runs at
       -0.5 dBFS of the 1.0 V span (0.028 to 0.972 V).
     - sine bench (rows function_typ, function); recorded run
       ``make extremes`` (inputs 0.01 and 0.99 V must read strictly inside
       0 and 1023); ``make weights`` prints the span.
     - Open: the sine bench runs at -0.5 dBFS and meets 3 LSB at typ (0.48) and slow (1.31), and misses at fast (9.98, one wrong decision, listed) (CI run); ``make extremes`` not run.
   * - R3
     - A mirror node relaxing on its diode while the source is cut makes the
       trip point depend on the idle time, 3 to 5 mV for the MSB and 8 to
       13 mV after power-down.
     - Major
     - Every node of the current source is clamped to a rail during the cut.
     - wake bench with an input within 2 LSB of 0.5 V (row
       first_conversion); trim bench cadence (row trip_error).
     - Met on the schematic: the wake bench reads 0, 1 and 0 LSB (typ, slow, fast).
   * - R4
     - Bit 0 exists only in DEC during cycle 11, so DATA loaded from the
       stored bits at R0 reports the previous conversion's bit 0.
     - Major
     - DATA takes {stored[9:1], DEC} at R0.
     - Icarus known-answer test of all 1024 codes around an ideal
       comparator (``make test-rtl``); later the logic bench and the model
       bench.
     - Met: the Icarus test passes on the RTL and on the synthesized netlist.
   * - R5
     - Synchroniser and clock-gating cell clocked in power-down draw about
       64 nA at the fast corner, before any leakage.
     - Major
     - PD stops CLK at the pin with a kit gate ahead of the synchroniser.
       Budget 250 nA, itemised.
     - powerdown bench (rows powerdown_current and the stretch row), which
       prints each supply's current.
     - Open, listed: CLK is stopped at the pin, but powerdown_current is 768.1 nA at fast (CI run of 31bfba1), 640.7 nA of it leakage of the control's kit cells; the buffer pairs' thin-oxide gate loads had added about 155 nA until they were made thick-oxide (design failures, entry 26). The control's switched supply is not yet in the netlist.
   * - R6
     - Fifteen CUR input units on T (7.5 um2 of gate) convert their
       nonlinear charge with the signal, about 2.6 LSB rms.
     - Fatal
     - One input transistor of at most 1 um2 of gate with the CUR weighting in
       its mirror. Nonlinear charge on T budgeted at 0.2 LSB rms.
     - static bench (row static_code_error; row model_agreement once the model
       exists); recorded run ``make charge``.
     - Charge residual 0.090, 0.122 and 0.044 LSB rms (typ, slow, fast) against 0.2 LSB on the earlier core (``make charge``, not rerun, listed as charge_residual); static bench 0.73 and 0.00 LSB at typ and slow, 166.3 LSB at fast (one wrong decision, listed) (CI run).
   * - R7
     - One transmission gate sized for the slow corner leaks about 2 nA at
       the fast corner with VIN near 0, a droop of 5 LSB over the hold.
     - Major
     - Two transmission gates in series whose middle node is driven to VREF
       during hold. On-resistance set by the settling budget (tau at most
       90 ns with the source).
     - recorded run ``make hold`` (droop at most 0.1 LSB at the fast corner
       at 1.32 and 1.08 V); the 0.05 V input of the static bench at the fast
       corner.
     - Open, listed as hold_droop: 1.27 LSB at fast, from the gate current of the comparator's input transistor; the switch and DAC alone droop 0.038 LSB.
   * - R8
     - The planned runs add to 216 core-minutes without faults and up to
       287 with them, over the 30 minutes of CI on 8 cores.
     - Minor
     - Trim search by bisection over a monotone code order; the fewest
       conversions each bench needs; a CPU table of every run.
     - CPU table in the README, against the run times of the CI log.
     - Open, listed as cpu_budget: with the control co-simulated, 172 to 196 s of analysis a conversion and about 523 core-minutes for the whole run (README, CPU time, CI run of 31bfba1).
   * - R9
     - Clock energy of about 27 flip-flops alone gives 1.26 uW at 1.2 MHz,
       over the 1.5 uW line for the logic with data and leakage.
     - Minor
     - DATA and stored-bit registers clock-gated. Logic line taken from the
       kit's Liberty clock energies.
     - sine bench (row power), which prints logic, analog and VREF power.
     - Met: 2.83 uW at typ in the CI run of 31bfba1, the control's transistor run 1.09 uW, analog 1.28 uW and VREF 0.46 uW (README, section 2).

3 Second reading
================

The following table lists the cases found in the second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - P1
     - PD resets the stored bits, so the first gated edge R0 after release
       would load DATA from a conversion that never took place and raise
       DONE. Firmware waiting for DONE reads 0 or 1 instead of the input.
     - Major
     - DATA loads and DONE rises at R0 only when cycle 11 has just ended,
       even if the code repeats. The wake bench judges DATA at the first DONE
       after release.
     - Icarus known-answer test (first DONE after each release);
       wake bench (row first_conversion) and the project's row
       first_done_complete.
     - Fixed: the Icarus test checks the first DONE after each release, and the wake bench counts 0 premature DONE pulses at typ, slow and fast.
   * - P2
     - The switch's tracking lag at 29.7 mV/us with tau of 30 to 90 ns adds a
       third harmonic of about 0.32 LSB rms, so a model sampler without
       tracking reports 56.7 dB where the converter gives 55.2 dB.
     - Major
     - The model's sampler takes the switch's time constant against VIN from
       a block run at each corner with the 1 kOhm source, with a budget for
       its variation.
     - settle bench (tau at three input levels, each corner); the model bench
       (row sndr) once it exists.
     - Not built, listed as model_tracking. The settle bench prints tau at 0.03, 0.5 and 0.97 V at each corner (5.1 to 33.9 ns, ``signoff sim signoff/doudel.toml settle`` at typ, slow and fast).
   * - P3
     - At R3 stored[9] must take the old DEC while decision_ff replaces it on
       the same edge. A routed clock to stored[9] later than decision_ff's
       clock-to-Q corrupts codes, and an input delay of a fraction of the
       period hides it from the hold check.
     - Major
     - The flow constrains DEC's earliest arrival from decision_ff's simulated
       fast clock-to-Q plus the routed delay of DCLK, so that the hold slack
       covers this path.
     - flow bench (row flow_hold_slack) once it exists.
     - Not built, listed as flow_dec_hold; the rule stands in the logic datasheet.

4 Review of the first cut
=========================

The first cut, every block as transistors with the control as kit cells, was
read block by block and its short benches were run again. The following
table lists the faults found, with the runs that cover them.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - The noise bench integrates only the noise on NBDN referred to T,
       0.440 LSB at typ, and leaves out the starved stages and NBUP's mirror,
       so the total is near 0.6 LSB. The input device is in strong inversion
       (gm/Id 6.2 at 409 nA), not in moderate inversion as its comment said.
     - Major
     - The estimate covers every device that sets the decision at each
       corner's trim code. Budget 0.30 LSB. The core is re-sized to meet it.
     - noise bench (row noise_stretch); the model's noise line (row sndr).
     - Open, listed as noise_budget: the noise bench covers the input device, both mirrors and bias lines and every starved stage at the corner's trim code, device by device. The re-sized core (PMOS follower on T, thick-oxide transconductor, longer stage inputs and starvers) gave 0.560 LSB at typ and 0.540 LSB at fast against 0.645 and 0.721 before, after three recorded attempts (comparator datasheet, section 4).
   * - S2
     - The gate current of the thin-oxide NMOS input droops T by 1.27 LSB
       over 8.3 us at the fast corner, with the signal.
     - Major
     - An input device with far less gate current (lv PMOS) or another
       structure within the droop budget.
     - ``make hold`` at fast at 1.32 and 1.08 V; static bench at fast; the
       model's droop line.
     - Fixed: T now drives a thin-oxide PMOS follower whose channel never sees more than about 0.35 V, and a thick-oxide NMOS carries the current. ``make hold`` gives 0.067 LSB at 1.32 V and 0.068 LSB at 1.08 V at fast (signoff sim hold, schematic).
   * - S3
     - The control's cells leak 632 nA at the fast corner in power-down, of
       741 nA in all.
     - Major
     - The control on a switched supply behind a PMOS header, with always-on
       isolation gates and its reset held until the supply is up.
     - powerdown bench (rows powerdown_current and its stretch row), a
       logic_wake deck at every corner, wake bench.
     - Open, listed as control_power_gating and logic_wake: a first cut of
       the header, isolation and detector gave 189.3 nA at fast in the
       powerdown bench, but with it the co-simulated typical sine run stopped
       with 'timestep too small' at 27.4 us, so it is not in the netlist;
       powerdown_current 768.1 nA at fast (CI run of 31bfba1).
   * - S4
     - VREF behind 10 Ohm with only junctions on it stops the slow runs with
       "timestep too small"; the repeat with abstol 1e-10 A is another
       simulation.
     - Major
     - VREF decoupled on the macro by cap_cmim. No figure from a run
       repeated with looser tolerances.
     - sine and static benches at slow (rows function, static_code_error).
     - Fixed in the circuit: 1.95 pF of cap_cmim in dac_driver, and no run
       is repeated. The stops that named VREF were Newton iterations left at nan (design failures, entry 25); with chgtol at 0.1 fC no converter or trim run of the CI runs of f497ed5 and 31bfba1 stopped. Two recorded runs outside CI that stopped are not rerun (listed as vref_stop).
   * - S5
     - The trim bench holds T on the 1 kOhm source, so the input device's
       channel charge at launch (about 0.47 mV on a floating top plate) is
       absorbed there but kept in the converter.
     - Major
     - The trim bench samples T through sample_switch onto the DAC array,
       steps it by the bottom plates and makes LAUNCH and DCLK with kit cells.
     - trim bench (rows trip_error, trip_error_mismatch); static bench.
     - Fixed: the trim deck floats T; its trip point at typ is 0.31 mV
       lower than with T on the source. trip_error 0.85, 0.07 and 0.85 mV (typ, slow, fast) and at most 0.54 mV over five samples at typ (CI run).
   * - S6
     - One conversion costs 490 s of CPU, 86 % of it in the control's 1430
       kit transistors, and the whole run needs about 800 core-minutes.
     - Fatal
     - The control co-simulated through d_cosim in the converter benches;
       its power from a transistor run driven by the same run's inputs.
     - the CPU table of the README from CI's log; ``make cosim-check``.
     - Fixed: the control runs in Icarus through d_cosim in the sine, static and wake benches, and one conversion costs 172 to 196 s of analysis with every core busy (CI run of 31bfba1). The whole run needs about 523 core-minutes (listed as cpu_budget); make cosim-check is recorded in the logic datasheet, section 9, with its open step dependence (listed as cosim_step).
   * - S7
     - Figures of the results table came from runs that signoff voided, and
       the comparator's delay tables from decks outside the repository.
     - Minor
     - Every figure from a finished signoff run that it names; the decks
       behind a table are committed, or the table goes.
     - the CI log.
     - Fixed: the README and ``signoff/pending`` quote finished runs only;
       the comparator's delay table and the logic datasheet's Liberty
       estimate and transistor table, whose decks were not committed, are
       gone.
   * - S8
     - Measurement code that feeds rows has no test: a dropped sign in the
       power, swapped edges, an inverted bisection branch or an AND in the
       premature-DONE count all pass.
     - Major
     - Known-answer tests of each, and refusal of a failed measure, a
       'timestep too small' log and a garbled waveform.
     - ``tclsh tests/all.tcl``.
     - Fixed: tests/converter.test, tests/spice.test and tests/measure.test
       hold these cases; four of them found faults in the waveform reader
       and the edge finder, which were mended.
   * - S9
     - SMP, LAUNCH, DCLK, DEC and DAC[9:0] carry no wire load, and the hand-off
       at R3 was never measured at fast with DEL = 0.
     - Minor
     - Wire-load estimates on those nets; the flow's DEC constraint.
     - sine bench at fast (row function); flow (row flow_hold_slack).
     - Wire loads added in ``spice/doudel.spice``. The wrong fast decisions were a numerical flip of the decision flip-flop, mended with chgtol (design failures, entry 18). The flow is not built (flow_dec_hold).

5 Review of the revised plan
============================

The plan revised for the points above was read once more. The following
table lists the faults found.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - Q1
     - About 60 % of the noise power is flicker, which more current does not
       reduce, so scaling the comparator's power leaves 55.3 to 55.8 dB.
     - Major
     - The noise bench prints the noise device by device; the input device's
       area is set by flicker, the charge on T and the 48 fF line together;
       budget lines may trade while their sum stays at most 0.49 LSB.
     - noise bench (row noise_stretch), the charge and hold runs, trim bench
       at fast, model (row sndr).
     - Open, listed as noise_budget: the bench prints the noise device by device (starved stages 0.45, PMOS mirror 0.37 LSB at typ); the flicker share is 31 % at typ in this estimate. The input device is not re-sized.
   * - Q2
     - If isolation follows PD while the reset waits for the switched supply,
       flip-flops not yet reset drive the pins while VDDL ramps, and DONE can
       pulse with DATA unknown.
     - Major
     - Isolation and reset released by one always-on enable that needs PD low
       and VDDL good, its detector off in power-down.
     - logic_wake deck at every corner (project row); powerdown bench.
     - Open, listed as logic_wake: the enable and the logic_wake deck of the
       first cut above are not in the netlist.
   * - Q3
     - The analog part alone costs about 69 s of the 75 s line per
       conversion, and with trim searches, model, faults and the control's
       power run the total passes 240 core-minutes.
     - Major
     - One co-simulated conversion and one floating-T trim search timed
       first; no 2 ns step where a run converges without it; faults on the
       shortest bench; the CPU table from CI's log.
     - the README's CPU table.
     - Measured: one trim search of 11 trial decks 355 to 541 s and one co-simulated conversion 172 to 196 s with every core busy; 523 core-minutes in all and 69 minutes of wall time for the spec group (CI run of 31bfba1); the control's power run has no 2 ns step. Half of a converter deck's time is spent at its 1 ns step, and looser tolerances, longer steps and the trapezoidal rule either stopped a run or gave wrong codes (design failures, entry 29). Listed as cpu_budget.
