Design review
=============

The plan was reviewed against the specification and the locked rows before any circuit was
drawn, by reading and hand calculation only. A second review of the plan added the cases C1 to
C4. The buffer became a self-biased stage and two inverters, and the detector's first comparator
decision comes about 20 ns after arming; neither changes a budget of the plan. A review of the
first circuit as built, read as netlists and waveforms, added the cases S1 to S13. A third review,
of the drawn core, the model and the logic as built, added T1 to T10, and a review of the revised
plan that followed it added U1 to U4, findings on the built macro added V1 and V2, and the
co-simulated sequencer added W1, and the drawn comparator X1. The table gives
each failing case, its severity, the fix that the circuit carries and the run
or test that covers it. "Covered" means that the named bench runs in CI and prints the figure;
"pending" means that the run or part does not exist yet, and "still open" that it runs and misses;
both stand in the pending list. "Next work" marks a case that the present design does not reach
yet. "Accepted" means that the case stands as described, with no row
judging it, for the reason given.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 20 6

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run or test
     - State
   * - R1
     - A detector compared with an absolute reference cannot separate an idle tank from an
       oscillating one at every corner, because the tank common mode moves from 0.33 V
       (ss_cold) to 0.78 V (ff_hot).
     - fatal
     - pMOS peak followers are compared with an equal replica follower on the tank centre, and
       vref only sets the offset between the two branches, so one vref serves every corner.
     - detector bench (idle and swing margins at every corner); wakeup_dead bench (det and
       ready stay low with the tank loaded to death); wakeup prints the margins at arming and
       at 90% swing
     - covered
   * - R2
     - With en low the tank floats to vdd, the follower gates are on, and a hold-node reset
       draws 4 to 80 uA through the detector at ff_hot.
     - fatal
     - The follower branches are switched off while det_arm is low, and only then is the hold
       node reset.
     - detector bench, detector.off_ua at ff_hot; power bench, power.off_ua
     - covered
   * - R3
     - A long tail device switched only at its gate leaks 0.6 to 11 uA at ff_hot.
     - fatal
     - A wide L = 0.13 um series switch sits under the tail mirror, whose gate is pulled to vss.
     - power bench at ff_hot prints the off current at code 0 and 7, vtune 0.2 and 1.0 V, and
       power.off_ua is the worst of them
     - covered
   * - R4
     - The bias alone charges the mirror gate in 15 to 35 ns, so a kick at en + 2 ns lands in a
       passive tank and start-up grows from solver residue.
     - serious
     - A switched booster charges the mirror gate within 5 ns, and the bench kick comes at
       en + 10 ns (en + 5 ns since S8).
     - core bench, project row booster_settle (mirror gate within 5% in 5 ns); wakeup prints
       wakeup.tail_at_kick_pct (project row tail_at_kick); the kicked start-up moved by 0.35%
       with the step halved (design notes); model_startup is unmet and pending
     - partly pending
   * - R5
     - The tuning budget missed the low band edge at ff_hot and the high edge at ss_cold.
     - serious
     - Each band edge is budgeted at its own corner with MIM and MOS capacitance scaled apart.
     - tuning bench at every corner; the crossing run at ff, 1.08 V, 85 C (outside CI, design
       notes) reached 2289.4 MHz with all four blocks extracted
     - covered
   * - R6
     - Pairs sized to the first capacitance budget have a loop gain of about 0.75 at ss_cold
       and do not start.
     - serious
     - The pairs are sized for a loop gain of 2 or more at ss_cold and at ss, 1.08 V, 85 C.
     - model bench prints model.loop_gain at every corner; wakeup and tuning at ss_cold; the
       crossing runs at ss, 1.08 V, 85 C (outside CI, design notes) started the wake-up and every
       tuning point, smallest swing 0.669 V
     - covered
   * - R7
     - The divide-by-2 flop has no slack at 2.5 GHz in the slow Liberty, and a clock bench at
       code 4 alone would miss the band top.
     - serious
     - Q_N drives D alone, clk_out is taken from Q through a kit buffer, and the clock buffer
       gives sharp edges.
     - clock bench at code 0 and 0.2 V at every corner; divider bench (C1); the kit flop does
       not toggle at 2.5 GHz at the slow corners, and the rows stay open
     - still open
   * - R8
     - A kick source resting at 0 V through 10 kohm draws about 100 uA from the off macro.
     - serious
     - The kick is a current source with a 100 kohm Norton resistor, AC-coupled through 1 pF.
     - power bench, power.kick_off_na (project row kick_branch_off)
     - covered
   * - R9
     - With en low and the comparator clock gated, a symmetric latch can rest at mid-rail.
     - serious
     - The comparator's output latch is cleared while det_arm is low.
     - detector bench, detector.latch_mid_pct (project row comparator_latch_off)
     - covered
   * - R10
     - The first bench plan cost about 200 CPU-minutes.
     - serious
     - Tuning runs on the oscillator with its loads but no sequencer, 30 ns a point; wake-up
       runs stop early.
     - CI prints each bench's wall-clock time
     - covered
   * - C1
     - At ss, 1.08 V and 85 C the divider flop may miss toggles at 2.50 GHz, and no bench ran
       there.
     - serious
     - The divider bench runs the buffer and flop at 2.50 GHz from the smallest allowed swing.
     - divider bench, project row divider_slow_hot (ss_cold corner at 85 C); it misses, because
       the kit flop toggles only to about 2.2 GHz there (design notes)
     - still open
   * - C2
     - A detector stuck high passes every wake-up row, because the tank is already at full
       swing when the detector is first sampled.
     - serious
     - The detector is referenced to the tank's own level, and a bench with the tank loaded to
       death must keep det and ready low.
     - wakeup_dead bench, project rows dead_tank_ready and dead_tank_detector at every corner
     - covered
   * - C3
     - A divide error taken from the mean output frequency hides a single missed or extra
       toggle.
     - serious
     - clock.divide_error_pct is the worst single output period against the two tank periods
       that it spans.
     - tests/test_clock.py (a missed toggle must read as a large error); clock bench
     - covered
   * - C4
     - clk_out toggles for about 40 ns before ready, and when en falls the divider's reset cuts
       its last pulse to any width while ready falls too late for the tile to gate its clock.
       The plan called those first edges hidden.
     - serious
     - The datasheet's port table states it: the tile opens its synchronised clock gate only
       after ready and closes it before it drops en.
     - doc/datasheet.md
     - covered
   * - S1
     - With the varactor gate on the tank's common mode and D, S and B on vtune, the device swept
       from accumulation into inversion across the tuning range, so the frequency peaked near
       vtune = 0.6 V and the tuning gain changed sign inside the range.
     - serious
     - Each varactor gate is AC-coupled through a MIM and held at vss through 1.7 Mohm, so the
       device runs from depletion into inversion only.
     - tuning bench, five vtune points in every code at every corner, project row
       tuning_monotonic (tuning.reverse_mhz at most 0); each code's tuning gain is printed
     - covered
   * - S2
     - With the varactor gates AC-coupled, the tank common mode falls when the tail turns on and
       the MIM carries the step onto the gates, so at ready the frequency is still drifting.
     - fatal
     - A switch holds each gate at vss until div_run rises, and the gate then rests on 1.7 Mohm.
       The switch sits behind a 3 kohm and 1 pF filter, because a MOS switch that carries the
       gate's 0.37 V of swing rectifies it and held the gate 30 to 120 mV above vss.
     - wakeup prints wakeup.gate_mv, the worse gate's mean level over whole tank cycles up to
       ready (project row wakeup_gate, 5 mismatch samples at every corner)
     - covered
   * - S3
     - The first cut's varactor spanned 5 to 7 bank steps a code, so the gate resistor's noise
       converted to FM could have reached about -113 dBc/Hz at 1 MHz.
     - serious
     - The varactor is 80 um, about 1.8 bank steps of span, and the gate resistor is 1.7 Mohm.
       The model adds the gate noise as FM, K^2 S_v / (2 df^2), from a .noise of the gates'
       common mode and the tuning gain at the gates, to its Leeson term.
     - tuning bench at every corner (tuning gain per code); model bench prints
       model.phase_noise_fm_dbc beside model.phase_noise_leeson_dbc, and model.phase_noise_dbc
       is their total (rows phase_noise, phase_noise_stretch); known-answer test of the FM term
     - covered
   * - S4
     - At ss_cold the pairs' DC stack leaves the tail 31 mV, so the tail carries about a third of
       its final current until the swing builds up. Longer pairs would not fit the tuning budget.
     - serious
     - None within the tuning budget. The loop gain at ss_cold still starts the core.
     - model.loop_gain at every corner (project row model_loop_gain); the project row
       tail_at_kick, which missed at ss_cold for this reason, is retired (U3)
     - accepted
   * - S5
     - An off bank node rests at vdd and its MIM carries most of the swing onto it, so the off
       switch saw 1.76 V between gate and drain at ff_hot against the kit's 1.65 V.
     - serious
     - The off bank nodes are pulled up to 0.6 vdd from a rhigh divider that runs only while the
       core is enabled.
     - tuning bench, project row bank_stress (tuning.bank_stress_v at most 1.65 V)
     - covered
   * - S6
     - en is both the state flops' asynchronous reset and the clock gate's input, so an en that
       rises in a clk_ref high phase can leave the one-hot state all-zero.
     - serious
     - The state flops leave reset through a two-flop reset synchroniser on clk_gated. The and2
       gate stays, because the kit's latch-based gate draws 1.43 uA with clk_ref running.
     - enable_phase bench (project row enable_phase, 16 enable phases at every corner);
       sequencer_tb enables at random phases and 50 ps either side of both clock edges; planted
       fault reset_release_bypass; wakeup enables in a high phase
     - covered
   * - S7
     - The detector bench drove the plan's early common-mode estimates, not the core's, and the
       threshold barely follows vref.
     - serious
     - The detector bench takes the tank common mode from the enabled core's operating point in
       the same deck, and prints the threshold's slope against vref stepped by 20% either way.
     - detector bench, detector, comparator and dead-tank rows with 5 mismatch samples at every
       corner; the offset was redesigned so that both margins hold 28 mV or more in mismatch at
       every corner, and vref is held at 0.07 V because it moves the threshold by only about
       -0.2 mV per mV (design notes)
     - covered
   * - S8
     - The tank starts from the enable step before a kick at en + 10 ns.
     - serious
     - Every start-up bench kicks at en + 5 ns.
     - wakeup prints wakeup.kick_amplitude_mv, the amplitude over the nanosecond before the kick
     - covered
   * - S9
     - The start-up model shrank the core's passive loss with the pairs' gain and missed the
       transistors by a third.
     - serious
     - The model takes G_m(A) from DC sweeps of the core, with the tank centre and tail at levels
       balanced for each amplitude, keeps the passive loss constant, predicts its own final
       amplitude and loads every deck with the buffer, divider and detector.
     - model bench, model_startup at tt (3.1% in the CI run at f17f320, extracted core), the
       error printed at every corner (6.2% at ss_cold, 9.2% at ff_hot); unit tests with a tanh stage
       and a cubic stage of closed-form envelope time
     - covered at tt
   * - S10
     - No planted circuit fault was shown to move a model figure.
     - serious
     - A pair finger-count slip, entered in the schematic and the layout's size table alike, is
       planted and judged on the model's loop gain.
     - fault pair_finger_slip, project row model_loop_gain (at least 2 at every corner)
     - covered
   * - S11
     - No standard-cell flop of the kit divides 2.30 to 2.50 GHz at ss, 1.08 V.
     - fatal for the row
     - The specified standard-cell divider stays, and clock_divider is printed as unmet at the
       slow corners with its records. The datasheet gives the divider's highest input frequency
       at each corner and states that the band top is out of reach at the slow corners.
     - clock bench at every corner (spec row clock_divider); divider bench at ss, 1.08 V, 85 C
       (project row divider_slow_hot); both listed as unmet in the pending list
     - covered; the rows stay unmet
   * - S12
     - CI took 31 minutes, with single runs of 12 to 14 minutes.
     - serious
     - The clock bench runs the band top at every corner and code 4 at tt only, the power bench's
       active run is made at tt only, and each whole-macro run stops 14 to 40 ns after ready.
     - CI prints each bench's CPU time; the CI run at 22d6a2d took 75 minutes, with the clock
       bench at tt (868 CPU-s) and the model bench (757 CPU-s) over 10 minutes
     - still open
   * - S13
     - Each 0.1 ohm of tank wire costs about 3% of the tank's parallel resistance, and the
       extraction is capacitance only.
     - serious once drawn
     - The tank bus runs on TopMetal2 with TopMetal1 under its bars, estimated by hand at about
       0.02 ohm a side.
     - the estimate in the design notes, from the drawn layout
     - covered
   * - T1
     - Each tank MIM's bottom plate left through a 0.3 um Metal5 line and one Via4 cut, about 66
       ohm from the centring MIMs to vss against 44 ohm of reactance, and the pairs' vdd and tail
       came through 48 ohm lines. The capacitance-only extraction hid it, and with wire resistance
       the core swung 0.14 to 0.21 V at tt and stopped at ss_cold.
     - fatal
     - Every bottom plate is strapped on Metal5 as tall as its MIM with via arrays, the bank
       switches and varactors sit beside their MIMs, and the pairs' rails run on wide straps. Each
       path is counted by hand in the design notes, with Q of 82 or more for the bank and centring
       MIMs and 2.2 mV or less of drop. Every configuration extracts the core with wire resistance.
     - project row core_swing (signoff/osc_core.toml) and every whole-macro row on the core
       extracted with parasitics = "rc"; the hand count in the design notes (Tank current paths)
     - covered
   * - T2
     - The varactors, pairs and bank switches ran the kit's quasi-static model, which gave the
       varactor a Q over 1000 against 2.3 to 4.3 from the kit's RF model.
     - serious
     - The varactors run the RF model (rfmode=1) at L 0.35 um, W 130 um in 26 fingers. The pairs and
       bank switches stay at rfmode=0 (U1). The centring MIMs were re-balanced to 31.2 um.
     - project row varactor_q from the tuning_gain bench (.ac over vtune in 0.05 V steps) at every
       corner; the tuning, swing and model rows at every corner
     - covered
   * - T3
     - The drawn core was not mirror-symmetric. tankp had 79.6 fF to vdd and tankn 75.5 fF, the
       enable logic and the delay MIM sat on the n side, and the n-side bank tracks were twice as
       long as the p-side ones.
     - serious
     - The p-side groups are drawn as the mirror image of the n-side ones, the plates' halves
       alternate between rows, and the delay MIM and the enable logic sit on the axis.
     - project row mirror_symmetry (symmetry bench on the extracted core, signoff/osc_core.toml)
     - still open
   * - T4
     - The nominal tank started from the enable step and never from the kick. Even finger counts
       gave unequal junctions, the buffer's dummy stage was no true copy, and tail_at_kick read a
       tank already at full swing at tt.
     - serious
     - Odd finger counts on the pairs and bank switches, a true-copy buffer dummy gated with the
       live stage, and the n half drawn as the flipped p half. The kick cannot be put in charge of
       the nominal tank (U3), so tail_at_kick is retired.
     - wakeup.kick_amplitude_mv at every corner and sample; model.wakeup_startup_error_pct, the model
       against the wake-up envelope of the nominal run
     - covered
   * - T5
     - bank_stress read a settled window only. In the wake-up at ff_hot, code 7, the on-bit nodes
       fell to -0.33 V and a switch saw 1.647 V.
     - serious
     - The stress is read over the whole wake-up as well, from enable on.
     - project row bank_stress_wakeup from the wakeup bench at every corner and sample
     - covered
   * - T6
     - The project's own rule script repeated checks that signoff's drc already makes with the
       kit's maximal deck, and its two 'tool:' rows were not true.
     - serious
     - The rule script, its rows, cases and tests are removed. The planted layout fault drops the
       lower row's substrate tap strips, which LU.b in signoff's drc refuses.
     - fault dropped_tie_row in signoff/osc_core.toml
     - covered
   * - T7
     - The coil fit's pass gate is an RMS error of S, not the specification's inductance and Q.
       It refuses double-pi data with 0.3 to 1% noise and accepts data with an unmodelled 5 GHz
       resonance, and it deletes the good netlist before it reads a bad file.
     - serious
     - The fit is judged on inductance within 3% and Q within 10% from 0.5 to 8 GHz against the
       data, after the data's noise is estimated and printed and its departure from the fit is
       smoothed. A residual that holds structure over 3 times the noise's fails with a plain
       message. The netlist is replaced only after the fit passes, and a row of the wrong column
       count fails with its line.
     - tests/test_coil.py with Touchstone files in tests/cases: 1% noise on Y and on S of the
       project's own networks pass; the 100 ohm, 5 GHz resonance fails and keeps the old netlist;
       a short row fails. Over 36 noisy sets outside the tests one was refused (design notes)
     - covered
   * - T8
     - ready never falls if the oscillation stops after ready, because the sequencer ignores det
       after its count.
     - serious
     - None yet. A clock-loss mode, beyond the specification, is planned.
     - none yet
     - next work
   * - T9
     - make wakeup runs six simulations, ends with an error over a row that the pending list
       already explains, names no waveform and takes no code, vtune or corner. A failed build
       leaves netlists that make takes as finished.
     - serious
     - make wakeup runs one wake-up without mismatch, at code 4 and 0.6 V at tt unless CODE, VTUNE
       and CORNER say otherwise, and refuses values outside the ports' ranges before it builds.
       It prints ready, the final swing and frequency, signoff's word on its two rows, the waveform
       and a plot with ready and the 150 ns limit, and ends with exit 0 once the run has finished.
       The Makefile checks PDK_ROOT and FLOW_HOME first, has a help target and deletes a target
       whose recipe fails (.DELETE_ON_ERROR).
     - make wakeup on a clean clone with an empty HOME (817 s); tests/test_wakeup_run.py; project rows
       wakeup_ready_typical and wakeup_settled_typical
     - covered
   * - T10
     - CI took 61 minutes against its 30-minute aim, and extraction with resistance adds cost.
     - serious
     - The tuning bench that the locked rows read runs the band edges and the smallest-swing points
       only, and monotonicity, gain and varactor Q run in a second bench. The core faults are judged
       on the loop-gain bench (seconds a corner) and the threshold fault on the detector alone. The
       model's DC sweep takes 0.1 V steps. CI prints each bench's CPU time and runs the block
       configurations beside the whole macro's, and the design notes keep a cost table.
     - the CI log's per-bench CPU times; the design notes (CI runs at 9f116bc, c9260eb, 58047de
       and 24dd6c3): 96 minutes with all four blocks extracted and the configurations one after
       another, 87 minutes with the blocks' own beside the whole macro's, bound by about 34,900
       CPU-s, then 105 minutes and 40,366 CPU-s with the detector bench from a power-up and the
       wider comparator, and 86 minutes and 34,945 CPU-s at 24dd6c3, still near three times the
       30-minute aim
     - still open
   * - U1
     - rfmode=1 also turns on the kit's non-quasi-static model, and on every tank finger it made
       the core bench more than 20 times slower.
     - fatal
     - rfmode=1 on the varactors only. The pairs and bank switches keep rfmode=0, backed by a .ac of
       the extracted core at ss_cold and a timed core run, each made both ways.
     - the design notes (RF model on the pairs and switches)
     - covered
   * - U2
     - The varactor's Q depends on the view, and its minimum lies where the device passes from
       depletion into inversion, which a print at 0.2, 0.6 and 1.0 V misses.
     - serious
     - Q is judged on the extracted core over vtune in 0.05 V steps at every corner. At L 0.4 um a
       5 um finger gave 4.93 at ss_cold, so the varactor runs at L 0.35 um with its width raised to
       130 um for the span.
     - project row varactor_q (tuning_gain bench) at every corner
     - covered
   * - U3
     - Leaving the kick in charge of the nominal tank at tt needs a p/n balance of about 3e-8, a
       seed of 14 nV or less that grows by e^9 to e^11 before the kick at en + 5 ns. The drawn core
       had 4.1 fF of imbalance to vdd and 2.7 fF from bank0n to en_on, and no layout reaches that
       balance. tail_at_kick, whose premise was that the kick starts the whole macro's tank, read a
       tank already at full swing at tt.
     - serious
     - tail_at_kick is retired: it never held at ss_cold (S4), the model's start-up is compared on
       the model bench, where the core is biased before its kick, and booster_settle keeps the
       tail's settling under a row. The n half is drawn as the flipped p half, and the
       wake-up bench prints the amplitude before the kick.
     - wakeup.kick_amplitude_mv at every corner and sample; the model bench enables the core
       from rest, kicks it 5 ns later and prints model.wakeup_startup_error_pct, the model
       started from the seed measured before the kick against that envelope; project rows
       booster_settle and mirror_symmetry
     - covered
   * - U4
     - Drawn blocks are simulated finger by finger, and with four blocks drawn CI would reach 90 to
       100 minutes.
     - serious
     - The buffer is drawn with 38 fingers for the 104 first planned, the detector with 19 and the
       comparator with 14 devices besides its standard cells. The CI run at 9f116bc took 96
       minutes: the whole macro holds 1,047 MOS devices, device evaluation is 72% of a wake-up
       run, and the wake-up bench's 16 runs are 43% of the CPU time. CI now runs the block
       configurations beside the macro's run and took 87 minutes at c9260eb, and 105 minutes at
       58047de, over the limit. The model's AC deck now runs on KLU and the detector's runs start
       first; the CI run at 24dd6c3 took 86 minutes, under the limit, and the one at e26b91c 107
       minutes on a slower machine. With the sequencer's logic co-simulated (W1) and shorter
       wake-up, detector and core-swing runs, the one at 47b0be4 took 109 minutes, over the
       30-minute aim (ci_time, pending).
     - the design notes (CI runs at 9f116bc and 24dd6c3, bench cost with the loads drawn); the CI
       log's per-bench CPU times
     - open: ci_time in signoff/pending
   * - V1
     - ready claimed that clk_out is valid where the kit flop fails: every code at the slow
       corners, the band top at tt, 1.08 V, -40 C. en high during the supply ramp leaves the
       sequencer unreset.
     - serious
     - The datasheet states both limits.
     - documents only
     - accepted
   * - V2
     - With the passives crossed against the transistors no code covered the band: code 0 reached
       2430.0 MHz at ff with wcs MIMs, code 7 2350.1 MHz at ss with bcs MIMs.
     - minor
     - Bank and varactors 1.55 times larger, centring MIMs smaller.
     - crossed_* rows in signoff/crossed.toml
     - covered
   * - W1
     - The wake-up and dead-tank benches co-simulate the sequencer's logic, so a view that
       drifts from the gate netlist would judge logic that is not built.
     - serious
     - Output cells stay transistors; make sequencer checks them against the gate netlist.
     - mentank/cosim_view.py in make sequencer; tests/test_cosim_view.py
     - covered
   * - X1
     - The kit's LU.b passes a shape that touches a tie's reach, so the comparator's latch nMOS
       lay 27.8 um from a tie.
     - serious
     - A tie between them on the axis, and a per-part check.
     - latchup rows, tests/test_latchup.py
     - covered
