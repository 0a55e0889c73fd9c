Design review
=============

The plan was reviewed against the specification and the locked rows before any circuit was
drawn, by reading and hand calculation only. A second review of the plan added the cases C1 to
C4. The buffer became a self-biased stage and two inverters, and the detector's first comparator
decision comes about 20 ns after arming; neither changes a budget of the plan. The table gives
each failing case, its severity, the fix that the circuit carries and the run
or test that covers it. "Covered" means that the named bench runs in CI and prints the figure;
"pending" means that the run or part does not exist yet, and "still open" that it runs and misses;
both stand in the pending list.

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
       en + 10 ns.
     - core bench, project row booster_settle (mirror gate within 5% in 5 ns); wakeup prints
       wakeup.tail_at_kick_pct (project row tail_at_kick); the kicked start-up moved by 0.35%
       with the step halved (design notes); model_startup is unmet and pending
     - partly pending
   * - R5
     - The tuning budget missed the low band edge at ff_hot and the high edge at ss_cold.
     - serious
     - Each band edge is budgeted at its own corner with MIM and MOS capacitance scaled apart.
     - tuning bench at every corner; the crossing run at ff, 1.08 V, 85 C is pending
     - covered at the three corners
   * - R6
     - Pairs sized to the first capacitance budget have a loop gain of about 0.75 at ss_cold
       and do not start.
     - serious
     - The pairs are sized for a loop gain of 2 or more at ss_cold and at ss, 1.08 V, 85 C.
     - model bench prints model.loop_gain at every corner; wakeup and tuning at ss_cold; the
       crossing run at ss, 1.08 V, 85 C is pending
     - covered at the three corners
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
     - detector bench, comparator.latch_mid_pct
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
