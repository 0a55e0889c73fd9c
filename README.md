# mentank

mentank is a 2.4 GHz differential LC oscillator hard macro for IHP SG13G2 at 1.2 V. It clocks
accelerator tiles that gate their clock between bursts, so its wake-up is defined: after enable
a booster brings the tail current up within a few nanoseconds, an amplitude detector that is
referenced to the tank's own level waits for the swing, and a small sequencer counts four
reference cycles and asserts ready, within 150 ns of enable. With enable low the macro draws
leakage only. The coil is off the macro and is modelled by a fitted wide-band network.

```
                 coil (fitted double-pi, off the macro)
              coil_p o-------------------o coil_n
                 |  |                     |  |
   +-------------+--+---------------------+--+--------------+
   | osc_core: pMOS and nMOS pairs, tail with booster,      |
   |           3-bit MIM bank, pMOS varactors               |
   +--+----------+------------+-------------+---------------+
      | ibias    | trim[2:0]  | vtune       | tail_en
      |
      +-> detector: peak followers against a replica on the tank centre,
      |             offset by vref --> comparator --det--> sequencer
      |
      +-> buffer (AC-coupled self-biased inverter) --> dfrbp /2 --> clk_out
                                                          ^ div_run
   clk_ref --> and2(en) --> comparator, sequencer --> ready, tail_en, buf_en, det_arm
```

## Quick start

You need:
- the IHP SG13G2 kit, with `PDK_ROOT` set to the folder that holds `ihp-sg13g2`;
- OpenROAD-flow-scripts, with `FLOW_HOME` set to its `flow` folder;
- ngspice 45, xschem, Yosys, Icarus Verilog (iverilog, vvp), Magic, Netgen, KLayout, OpenROAD,
  GNU make and patch;
- Python 3.11 with the packages of `requirements.txt`
  (`python3 -m pip install -r requirements.txt`);
- `signoff`, the project's sign-off command.

The Makefile checks `PDK_ROOT` and `FLOW_HOME` before it builds anything and says which is
missing. `make help` lists the targets.

Simulate one wake-up of the whole macro at the typical corner:

    make wakeup

It builds the netlists, the coil, the sequencer and the layouts, extracts the drawn blocks and runs
one transient of 118 ns on one core. On a clean clone with an empty HOME at 69d12c2, when the
run was 130 ns long and the whole sequencer ran as transistors, it took 14 minutes (817 s, of
which 798 s ngspice CPU, with nothing else running) and printed ready 98.55 ns after enable,
0.827 V of swing and 2343 MHz. It prints the ready time, the final swing and
frequency, signoff's word on the rows it read, and the paths of the waveform and of a plot
(`build/wakeup/wakeup.png`) with ready and the 150 ns limit marked. It ends with exit 0 whenever
the simulation ran, and names any missed row and whether `signoff/pending` lists it. You can
choose the trim code, the tuning voltage and the corner:

    make wakeup CODE=0 VTUNE=0.2 CORNER=ss_cold

CODE is 0 to 7, VTUNE 0.2 to 1.0 V, and CORNER tt, ss_cold or ff_hot. Other values are refused
with a message before anything is built.

Run the tests (this is the command that CI runs):

    make test

It builds everything, the sequencer's OpenROAD flow included, and runs the Python tests, which
took about a minute on a clean clone with 8 cores (CI log, building and testing steps).

The benches include the coil netlist fitted to the reference network. To fit your own coil from
a two-port Touchstone file instead, run `make -B coil COIL_TOUCHSTONE=coil.s2p` (the datasheet's
Coil section gives the conventions and how the fit is judged). A fit that misses leaves the
previous netlist in place.

Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failing item is on the pending list, `signoff/pending`, which gives each one its
reason. CI (`.ci/run`) installs what it uses, builds from source, runs the tests, runs `signoff
run` on every configuration in `signoff/` (the blocks' own and the crossed passives' beside the whole macro's), prints each
bench's CPU time and prints `signoff/pending`. The CI run on a clean clone at 3c559ea passed in 51
minutes (3046 s) on 8 cores, the whole macro's configuration taking 49 minutes of it. That is under the
120-minute landing limit and over the 30-minute aim (`ci_time` in `signoff/pending`). Unchanged
configurations have taken up to twice as long on a slow day, so such a day may bring CI near the limit.
The design notes give where the time goes, run by run.

## Results

The tables below are generated from one `signoff run` of each configuration, which their first
line names, by `make tables RUN="..."` (mentank/tables.py). The corners are tt (1.2 V, 27 C),
ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 85 C). Each row gives its worst figure over the
corners and mismatch samples, where it occurred and the view it was simulated on. Every analog
bench of the whole macro simulates the drawn core, buffer, detector and comparator from their
layouts extracted with wire resistance, the kit's cells for the logic, and the fitted coil. A row
marked pending is listed in `signoff/pending` with its reason. The figures at each corner are in
the datasheet (`doc/datasheet.md`).

<!-- generated rows mentank: * -->
Generated by `make tables` (mentank/tables.py) from spec/values.csv of `signoff run signoff/mentank.toml`. Run: CI run on a clean clone at 3c559ea, 2026-12-28. Edit the generator or the markers, not this block.

| Row | Figure | Limit | Worst | Where | View | Result |
|---|---|---|---|---|---|---|
| `wakeup_ready` | Enable to ready asserted | at most 150 ns | 98.757 ns | ss_cold sample 5 | schematic | met |
| `wakeup_after_amplitude` | Ready less the time the amplitude stays within 10% of final | at least 0 ns | 83.138 ns | ss_cold sample 3 | schematic | met |
| `wakeup_after_frequency` | Ready less the time the frequency stays within 1% of final | at least 0 ns | 84.328 ns | ss_cold sample 3 | schematic | met |
| `tuning_low_edge` | Lowest frequency reached by any code | at most 2300 MHz | 2212.8 MHz | ff_hot | schematic | met |
| `tuning_high_edge` | Highest frequency reached by any code | at least 2500 MHz | 2590.9 MHz | ff_hot | schematic | met |
| `tuning_overlap` | Smallest overlap between adjacent codes | at least 0 MHz | 31.576 MHz | ff_hot | schematic | met |
| `swing` | Smallest differential peak swing over every code and tuning voltage | at least 0.4 V | 0.68788 V | ff_hot | schematic | met |
| `active_power` | Supply and bias power, oscillator running and ready | at most 10 mW | 4.7519 mW | tt | schematic | met |
| `powerdown_current` | Supply current with enable low and the reference clock running | at most 2 uA | 1.1035 uA | ff_hot | schematic | met |
| `clock_typical` | Divided output at code 4 and 0.6 V tuning, ready asserted | 1150 to 1250 MHz | 1158.3 MHz | tt | schematic | met |
| `clock_divider` | Divided output against half the tank frequency, ready asserted | at most 1 % | 150.09 % | ss_cold | schematic | missed, pending |
| `buffer_startup` | Self-bias within 20 mV of final after enable | at most 50 ns | 6.0139 ns | ss_cold | extracted | met |
| `buffer_stability` | Phase margin of the resistive-feedback loop | at least 45 deg | 83.654 deg | ss_cold | extracted | met |
| `phase_noise` | At 1 MHz from 2.4 GHz, a Leeson estimate from .noise densities | at most -108 dBc/Hz | -118.55 dBc/Hz | ff_hot | model | met |
| `phase_noise_stretch` | Stretch goal at 1 MHz from 2.4 GHz | at most -115 dBc/Hz | -118.55 dBc/Hz | ff_hot | model | met (stretch goal) |
| `model_startup` | Model start-up time against the transistors, same kick | at most 5 % | 0.53196 % | tt | model | met |
| `coil_inductance_fit` | Fitted netlist against reference data, 0.5 to 8 GHz | at most 3 % | 0 % | tt | model | met |
| `coil_q_fit` | Fitted netlist against reference data, 0.5 to 8 GHz | at most 10 % | 0 % | tt | model | met |
| `coil_recovery` | Largest element error when fitting a network of known values | at most 2 % | 0 % | tt | model | met |
| `coil_self_resonance` | Fitted netlist | at least 15 GHz | 27.298 GHz | tt | model | met |
| `coil_inductance` | Fitted netlist, differential, at 2.4 GHz | 1.9 to 2.1 nH | 2 nH | tt | model | met |
| `coil_q` | Fitted netlist, differential, at 2.4 GHz | 9.5 to 10.5 | 10 | tt | model | met |
| `sequencer_bench` | Self-checking bench against the reference model, Icarus | at most 0 | 0 | tt | RTL | met |
| `sequencer_reset` | Outputs unknown after reset, Icarus | at most 0 | 0 | tt | RTL | met |
| `flow_routing` | Detailed-route violations in the stock OpenROAD flow | at most 0 | 0 | tt | routed | met |
| `flow_setup_slow` | Worst setup slack, slow corner, 5% derate | at least 0 ns | 5.3516 ns | tt | routed | met |
| `flow_hold_slow` | Worst hold slack, slow corner, 5% derate | at least 0 ns | 0.2263 ns | tt | routed | met |
| `flow_setup_fast` | Worst setup slack, fast corner, 5% derate | at least 0 ns | 5.6706 ns | tt | routed | met |
| `flow_hold_fast` | Worst hold slack, fast corner, 5% derate | at least 0 ns | 0.0375 ns | tt | routed | met |
| `latchup_osc_core` | Farthest distance from any part of the N+ Activ outside the wells to a substrate tie, in the drawn osc_core (latch-up rule LU.b) | at most 20 um | 15.604 um | tt | drawn | met |
| `latchup_buffer` | Farthest distance from any part of the N+ Activ outside the wells to a substrate tie, in the drawn buffer (latch-up rule LU.b) | at most 20 um | 13 um | tt | drawn | met |
| `latchup_detector` | Farthest distance from any part of the N+ Activ outside the wells to a substrate tie, in the drawn detector (latch-up rule LU.b) | at most 20 um | 3.0009 um | tt | drawn | met |
| `latchup_comparator` | Farthest distance from any part of the N+ Activ outside the wells to a substrate tie, in the drawn comparator (latch-up rule LU.b) | at most 20 um | 6.2192 um | tt | drawn | met |
| `wakeup_ready_typical` | Enable to ready asserted, without mismatch | at most 150 ns | 98.583 ns | tt | schematic | met |
| `wakeup_settled_typical` | Ready less the time the amplitude stays within 10% of final, without mismatch | at least 0 ns | 91.35 ns | tt | schematic | met |
| `booster_settle` | Tail mirror gate within 5% of final after tail_en rises | at most 5 ns | 4.1503 ns | ss_cold | schematic | met |
| `tail_current` | Tail current of the running core, against the plan's 2.5 mA | 2 to 3.2 mA | 2.8877 mA | tt | schematic | met |
| `core_off_current` | Core supply current with tail_en low, worst of codes 0 and 7 and vtune 0.2 and 1.0 V | at most 0.5 uA | 0.33006 uA | ff_hot | schematic | met |
| `tuning_monotonic` | Largest rise of frequency from one tuning voltage to the next (0.2 to 1.0 V in 0.2 V steps) in codes 0 and 7 | at most 0 MHz | -2.3314 MHz | ff_hot | schematic | met |
| `varactor_q` | Smallest Q of the varactor with its wiring at 2.4 GHz, from its divider with the gate MIM under a differential drive, gates released, over vtune 0.2 to 1.0 V in 0.05 V steps | at least 5 | 5.4959 | ff_hot | schematic | met |
| `detector_idle_margin` | Detector output below the comparator threshold, armed, no swing | at least 20 mV | 26.13 mV | ss_cold sample 5 | schematic | met |
| `detector_swing_margin` | Detector output above the comparator threshold at 0.36 V differential peak | at least 20 mV | 33.829 mV | ff_hot sample 4 | schematic | met |
| `detector_response` | Arm rising to det high with 0.4 V differential peak | at most 40 ns | 20.728 ns | ss_cold sample 2 | schematic | met |
| `detector_false_alarm` | 1 if det ever rises with no swing, armed or not | at most 0 | 0 | tt sample 1 | schematic | met |
| `detector_off_current` | Detector supply current, disarmed, clk running, tank at vdd | at most 0.1 uA | 0.022098 uA | ff_hot sample 5 | schematic | met |
| `comparator_latch_off` | Worst distance of a latch node from its nearest rail while disarmed, in % of vdd | at most 10 % | 0.10379 % | ss_cold sample 3 | schematic | met |
| `comparator_off_current` | Comparator supply current, disarmed, clk running | at most 0.1 uA | 0.087507 uA | ff_hot sample 4 | schematic | met |
| `enable_phase` | Cases, of 16 enable phases across one clk_ref period, that miss det_arm, raise ready or stick in an all-zero state | at most 0 | 0 | tt | schematic | met |
| `powerdown_every_corner` | Supply current with enable low and the reference clock running, at every corner | at most 2 uA | 1.1035 uA | ff_hot | schematic | met |
| `kick_branch_off` | Kick branch current with enable low | at most 10 nA | 0.0005267 nA | ff_hot | schematic | met |
| `dead_tank_ready` | Ready asserted (1) with a 20 ohm kit resistor across the coil | at most 0 | 0 | tt sample 1 | schematic | met |
| `dead_tank_detector` | Detector output high (1) with a 20 ohm kit resistor across the coil | at most 0 | 0 | tt sample 1 | schematic | met |
| `divider_slow_hot` | Buffer and divide-by-2 at 2.50 GHz and the smallest swing, divided output against two tank periods | at most 1 % | 100 % | ss_cold temp=85 | schematic | missed, pending |
| `buffer_clock_rise` | 20-80% rising edge at the divider clock pin, 2.50 GHz, smallest swing | at most 30 ps | 27.634 ps | ss_cold | extracted | met |
| `buffer_clock_fall` | 20-80% falling edge at the divider clock pin, 2.50 GHz, smallest swing | at most 30 ps | 23.312 ps | ss_cold | extracted | met |
| `buffer_clock_low` | Shortest low phase at the divider clock pin at 2.50 GHz and the smallest swing, against the flop's minimum low pulse in the slow Liberty | at least 0.214 ns | 0.22836 ns | tt | extracted | met |
| `wakeup_gate` | Mean level of the worse varactor gate against vss over whole tank cycles up to ready | -5 to 5 mV | -2.4626 mV | ss_cold sample 5 | schematic | met |
| `bank_stress_wakeup` | Largest gate-to-drain or gate-to-source voltage of any bank switch or pull device from enable to the end of the wake-up, code 4, against the kit's rating for sg13_lv | at most 1.65 V | 1.6276 V | ff_hot sample 2 | schematic | met |
| `bank_stress` | Largest gate-to-drain or gate-to-source voltage of any bank switch or pull device, against the kit's rating for sg13_lv | at most 1.65 V | 1.3324 V | ff_hot | schematic | met |
| `model_amplitude` | Model's final amplitude, where G_m(A) = G_loss, against the transistors' settled swing | at most 5 % | 0.96792 % | ff_hot | model | met |
| `model_loop_gain` | Small-signal loop gain of the core on the coil at its DC point | at least 2 | 2.5265 | ss_cold | extracted | met |

View: RTL, the sequencer's RTL in Icarus; drawn, the GDS of each drawn block as `make layout` draws it; extracted, every drawn block on the bench (buffer, comparator, detector, osc_core) from its extracted layout (capacitance and wire resistance); model, the project's Python model or the fitted coil network; routed, the sequencer routed by the stock OpenROAD flow, timed in OpenSTA; schematic, every block drawn here (buffer, comparator, detector, osc_core) from its extracted layout (capacitance and wire resistance), and the kit's standard cells on the bench (the sequencer's, the divider flop and the output buffer) from their SPICE netlists, with no layout extracted; in the wake-up and dead-tank benches the sequencer's flops and next-state logic run as its gate netlist in Icarus, and only its output cells as transistors.
<!-- end generated -->

The tuning band is also judged with the passives crossed against the transistors, in
`signoff/crossed.toml`. Its four corners pair high MIM capacitance with fast and typical
transistors and low MIM capacitance with slow and typical ones, where the MIM and MOS shifts add
instead of cancelling as they do at ss_cold and ff_hot:

<!-- generated rows crossed: * -->
Generated by `make tables` (mentank/tables.py) from spec/values.csv of `signoff run signoff/crossed.toml`. Run: CI run on a clean clone at 3c559ea, 2026-12-28. Edit the generator or the markers, not this block.

| Row | Figure | Limit | Worst | Where | View | Result |
|---|---|---|---|---|---|---|
| `crossed_low_edge` | Code 7 at 1.0 V, the band's lowest frequency, passives crossed against the transistors | at most 2300 MHz | 2280.7 MHz | ss_cold_bcs | schematic | met |
| `crossed_high_edge` | Code 0 at 0.2 V, the band's highest frequency, passives crossed against the transistors | at least 2500 MHz | 2520.6 MHz | ff_hot_wcs | schematic | met |

View: schematic, every block drawn here (buffer, comparator, detector, osc_core) from its extracted layout (capacitance and wire resistance), and the kit's standard cells on the bench (the sequencer's, the divider flop and the output buffer) from their SPICE netlists, with no layout extracted; in the wake-up and dead-tank benches the sequencer's flops and next-state logic run as its gate netlist in Icarus, and only its output cells as transistors.
<!-- end generated -->

The drawn core is judged on its own in `signoff/osc_core.toml`:

<!-- generated rows osc_core: * -->
Generated by `make tables` (mentank/tables.py) from spec/values.csv of `signoff run signoff/osc_core.toml`. Run: CI run on a clean clone at 3c559ea, 2026-12-28. Edit the generator or the markers, not this block.

| Row | Figure | Limit | Worst | Where | View | Result |
|---|---|---|---|---|---|---|
| `core_swing` | Smallest differential peak swing of the core alone on the fitted coil with its tank loads, codes 0 and 7 at vtune 0.2 and 1.0 V | at least 0.4 V | 0.68884 V | ff_hot | extracted | met |
| `mirror_symmetry` | Largest difference between a p-side net's capacitance to any net and its n-side mirror's to the mirrored net, tankp, bank0p to bank2p, vgp and vgp_hold against their n-side nets, pieces of each net summed | at most 1 fF | 4.104 fF | tt | extracted | missed, pending |

View: extracted, every drawn block on the bench (buffer, detector, osc_core) from its extracted layout (capacitance and wire resistance).
<!-- end generated -->

<!-- generated checks osc_core: drc lvs pex -->
Generated by `make tables` (mentank/tables.py) from report.json of `signoff run signoff/osc_core.toml`. Run: CI run on a clean clone at 3c559ea, 2026-12-28. Edit the generator or the markers, not this block.

| Check | Item | Status | Words of signoff |
|---|---|---|---|
| drc | buffer | pass | no violation |
| drc | detector | pass | no violation |
| drc | osc_core | pass | no violation |
| lvs | buffer | pass | 22 devices and 6 ports match |
| lvs | detector | pass | 26 devices and 8 ports match |
| lvs | osc_core | pass | 81 devices and 11 ports match |
| pex | buffer | pass | 103.7 fF and 343 resistors of wiring in build/signoff/osc_core/netlists/buffer.spice |
| pex | detector | pass | 169.7 fF and 214 resistors of wiring in build/signoff/osc_core/netlists/detector.spice |
| pex | osc_core | pass | 2012 fF and 3250 resistors of wiring in build/signoff/osc_core/netlists/osc_core.spice |
<!-- end generated -->

The buffer, the detector and the comparator are each judged alone in a configuration of their own
(`signoff/buffer.toml`, `signoff/detector.toml`, `signoff/comparator.toml`), with one row on the
extracted block at every corner:

<!-- generated rows buffer: * -->
Generated by `make tables` (mentank/tables.py) from spec/values.csv of `signoff run signoff/buffer.toml`. Run: CI run on a clean clone at 3c559ea, 2026-12-28. Edit the generator or the markers, not this block.

| Row | Figure | Limit | Worst | Where | View | Result |
|---|---|---|---|---|---|---|
| `buffer_alone_clock_low` | Shortest low phase at the divider clock pin at 2.50 GHz and the smallest swing, extracted buffer alone, against the flop's minimum low pulse in the slow Liberty | at least 0.214 ns | 0.22836 ns | tt | extracted | met |

View: extracted, every drawn block on the bench (buffer) from its extracted layout (capacitance and wire resistance).
<!-- end generated -->

<!-- generated checks buffer: drc lvs pex -->
Generated by `make tables` (mentank/tables.py) from report.json of `signoff run signoff/buffer.toml`. Run: CI run on a clean clone at 3c559ea, 2026-12-28. Edit the generator or the markers, not this block.

| Check | Item | Status | Words of signoff |
|---|---|---|---|
| drc | buffer | pass | no violation |
| lvs | buffer | pass | 22 devices and 6 ports match |
| pex | buffer | pass | 103.7 fF and 343 resistors of wiring in build/signoff/buffer/netlists/buffer.spice |
<!-- end generated -->

<!-- generated rows detector: * -->
Generated by `make tables` (mentank/tables.py) from spec/values.csv of `signoff run signoff/detector.toml`. Run: CI run on a clean clone at 3c559ea, 2026-12-28. Edit the generator or the markers, not this block.

| Row | Figure | Limit | Worst | Where | View | Result |
|---|---|---|---|---|---|---|
| `detector_alone_swing_margin` | Detector output above the comparator threshold at 0.36 V differential peak, extracted detector loaded by the extracted comparator, no core, tank driven through 125 ohm a side at the core's common mode | at least 20 mV | 39.245 mV | ff_hot | extracted | met |

View: extracted, every drawn block on the bench (comparator, detector) from its extracted layout (capacitance and wire resistance).
<!-- end generated -->

<!-- generated checks detector: drc lvs pex -->
Generated by `make tables` (mentank/tables.py) from report.json of `signoff run signoff/detector.toml`. Run: CI run on a clean clone at 3c559ea, 2026-12-28. Edit the generator or the markers, not this block.

| Check | Item | Status | Words of signoff |
|---|---|---|---|
| drc | comparator | pass | no violation |
| drc | detector | pass | no violation |
| lvs | comparator | pass | 117 devices and 7 ports match |
| lvs | detector | pass | 26 devices and 8 ports match |
| pex | comparator | pass | 139.8 fF and 522 resistors of wiring in build/signoff/detector/netlists/comparator.spice |
| pex | detector | pass | 169.7 fF and 214 resistors of wiring in build/signoff/detector/netlists/detector.spice |
<!-- end generated -->

<!-- generated rows comparator: * -->
Generated by `make tables` (mentank/tables.py) from spec/values.csv of `signoff run signoff/comparator.toml`. Run: CI run on a clean clone at 3c559ea, 2026-12-28. Edit the generator or the markers, not this block.

| Row | Figure | Limit | Worst | Where | View | Result |
|---|---|---|---|---|---|---|
| `comparator_decision` | Wrong decisions of the extracted comparator at 20 mV input differential, both polarities, common mode 0.03, 0.1 and 0.3 V below vdd, clk at 50 MHz | at most 0 | 0 | tt sample 1 | extracted | met |

View: extracted, every drawn block on the bench (comparator) from its extracted layout (capacitance and wire resistance).
<!-- end generated -->

<!-- generated checks comparator: drc lvs pex -->
Generated by `make tables` (mentank/tables.py) from report.json of `signoff run signoff/comparator.toml`. Run: CI run on a clean clone at 3c559ea, 2026-12-28. Edit the generator or the markers, not this block.

| Check | Item | Status | Words of signoff |
|---|---|---|---|
| drc | comparator | pass | no violation |
| lvs | comparator | pass | 117 devices and 7 ports match |
| pex | comparator | pass | 139.8 fF and 522 resistors of wiring in build/signoff/comparator/netlists/comparator.spice |
<!-- end generated -->

The planted faults of the configurations, each a patch that the run applies to a copy:

<!-- generated checks mentank: faults -->
Generated by `make tables` (mentank/tables.py) from report.json of `signoff run signoff/mentank.toml`. Run: CI run on a clean clone at 3c559ea, 2026-12-28. Edit the generator or the markers, not this block.

| Check | Item | Status | Words of signoff |
|---|---|---|---|
| faults | single_det_sample | pass | caught by spec:sequencer_bench: 80 (at most 0) at tt |
| faults | reset_release_bypass | pass | caught by spec:sequencer_bench: 164 (at most 0) at tt |
| faults | pair_finger_slip | pass | caught by spec:model_loop_gain: 1.08136 (at least 2) at ss_cold; 3 values from 1.0814 to 3.5326, 1 outside |
| faults | mirror_reference_slip | pass | caught by spec:model_loop_gain: 1.19437 (at least 2) at ff_hot; 3 values from 1.1944 to 1.2674, 3 outside |
<!-- end generated -->

<!-- generated checks osc_core: faults -->
Generated by `make tables` (mentank/tables.py) from report.json of `signoff run signoff/osc_core.toml`. Run: CI run on a clean clone at 3c559ea, 2026-12-28. Edit the generator or the markers, not this block.

| Check | Item | Status | Words of signoff |
|---|---|---|---|
| faults | dropped_tie_row | pass | caught by drc:osc_core/LU.b: KLayout: 28 of '7.2. LU.b : Max. space from any portion of N+Activ inside PWell to an pSD-PWell tie is 20.0 um' at (-0.5, -3.25), (12.28, -4), (10.15, -3.25) and 25 more |
<!-- end generated -->

The rows still open stand in `signoff/pending`, each with its reason and its best figure.
`doc/design_notes.md` gives the causes, and `doc/design_review.rst` the review findings with the
runs that cover them.

## Layout of the project

| Folder | Contents |
|---|---|
| cells | xschem leaf cells: osc_core, buffer, detector, comparator |
| spice | top level, `mentank.spice` |
| rtl, synth | wake-up sequencer in SystemVerilog and its Yosys script |
| mentank | coil model and fit, gate-netlist converter, bench measurements |
| benches | ngspice testbenches |
| verify | the sequencer's self-checking Icarus testbench |
| layout | one Magic script a drawn block (osc_core, buffer, detector, comparator), the GDS finishing step and the layout plot |
| signoff | sign-off configurations, the locked rows and the pending list |
| tests | unit tests, planted faults (tests/faults) |
| doc | datasheet, design review table, design notes |
