# Design notes

Each entry is a failure met while building mentank, with its cause and the fix.

## Sequencer bench saw unknown outputs after reset
The flops clear on the falling edge of en, so an en that is low from time zero never clears them
in RTL simulation, and every output stayed unknown. The bench now drives en from unknown to low
before the first clock edge, which is what a host does at power-up. A reduction over the outputs
(`^{...} === 1'bx`) detects unknowns, because Icarus returned true from `$isunknown` on a
concatenation of known nets.

## A comparison in a control script wrote a file
In an ngspice control script `let x = a > 0` redirects output to a file named 0 and leaves x equal
to a. The wake-up bench with a dead tank therefore printed the peak voltage instead of a 0/1 flag.
The scripts use `gt` and `lt`.

## Whole-macro transient cost
With a 5 ps maximum step the whole macro cost about 1.6 s of CPU per simulated ns (a 40 ns slice
with stand-in analog cells), so the 300 ns wake-up run alone would take 8 minutes or more. The step
count, not the tolerance, set the cost: a 10 ps maximum step halved it. The whole-macro benches use
10 ps, which is 40 points per tank cycle, and the wake-up run stops at 220 ns.

## The tank started before the kick
With the pairs sized for a loop gain of 2 at ss_cold, the loop gain at tt is about 5 and the tank
envelope grows by e in 0.3 ns. The bench kick came 10 ns after enable, by which time the tank had
already grown to full swing from the solver's picovolt residue. A 1 pF kick network on coil_p alone
made it worse, because it turned the common-mode step at enable into a differential one. Every
bench now puts an equal network without the pulse on coil_n. The model's start-up transient starts
with the core biased and kicks it 1 ns in, where the kick's 0.14 mV projection exceeds the residue
by seven orders of magnitude. In the whole-macro benches the tank still starts from residue, which
is harmless there because the sequencer, not the growth, sets the time to ready.

## Start-up model against the transistors
The small-signal growth rate and the kick's projection onto the tank mode agree with the
transistor transient to about 1% (3.32 per ns against 3.35 per ns). The large-signal approach to
the final amplitude does not. A van der Pol envelope gave 22% error, a tanh describing function 39%
and a hard current limit 34% (all on the core schematic at tt, with the coil's own loss as the
tank loss). The transistor envelope approaches its final value about twice as fast as the coil's
loss alone predicts, so the large-signal loss of the pairs and varactors is missing from the model.

## Start-up against the time step
The kicked start-up of the core on the coil (model bench transient, tt, core schematic) took
3.686 ns from the kick to 90% of the final swing with a 10 ps maximum step and 3.673 ns with 5 ps,
a change of 0.35%. It was run outside CI with `python3 -m mentank.model FOLDER --max-step-ps 5`
on the header and netlist of a `signoff sim ... model --corner tt` run folder. The whole-macro
benches start from solver residue before the kick (see above), so their growth phase is not
step-independent; their ready time is set by the sequencer.

## ibias switch starved the mirror at ss_cold
An nMOS pass switch on ibias, with its gate at vdd, had no overdrive above the mirror gate at about
0.75 V, and the tail carried only 0.7 mA at ss_cold. The switch is now a pMOS driven by the inverted
enable.

## Too little varactor span
An 80 um varactor gave 19 MHz of span at tt against a 43 MHz bank step, so adjacent codes could
not overlap. The varactors are now 320 um at L = 0.5 um, which gives 55 to 120 MHz of span.

## Tuning curve is not monotonic
With drain, source and bulk on vtune, the tank common mode (0.61 V at ss_cold, 0.77 V at tt, 0.94 V
at ff_hot) puts the varactor into accumulation at vtune = 0.2 V. The frequency therefore peaks
near vtune = 0.6 V at tt and ss_cold. Every code still covers a continuous range, and the tuning
rows judge that range, but the slope of frequency against vtune changes sign inside the range.
The varactor gates are now AC-coupled and held at vss, as the next entries describe.

## Mirror gate dropped when the boost ended
The boost source turned off one gate delay before its sink, and the 10-to-1 diode then pulled the
mirror gate down, so the tail fell to 1.25 mA. The sink switch now sits on the diode's drain side,
the source turns off one inverter later, and the switch is 4 um wide to cut gate coupling.

## Boost level moved with the corner
The pMOS boost current was about 340 uA at tt and 570 uA at ff_hot, which overshot a 0.75 pF
L = 0.5 um mirror gate by 17% at ff_hot. The mirror is now L = 0.25 um (50 um tail, 1 um
reference, about 0.2 pF of gate), so the reference absorbs the error in about 1 ns.

## Tail current depends on the oscillation
Before the tank oscillates, the tail drain sits at 0.20 V; with full swing it sits at 0.35 V. At
tt the tail current rises by about 10% as the swing builds. At ss_cold the tail is in triode at
the DC point (about 0.7 mA against 2.2 mA oscillating), so the tail current at the kick is only
36% of its final value there, although the mirror gate settles in 2.75 ns. It stays open.

## Loop gain at ss_cold
With 150 um nMOS the loop gain at the ss_cold DC point was about 1.7 by hand estimate. The nMOS
are now 250 um, and the centring MIM went from 1.6 to 1.3 pF a side to hold code 4 near 2.4 GHz.
The model bench prints the loop gain from the small-signal admittance of the core on the coil:
3.25 at ss_cold and 5.3 at tt.

## Buffer edges at the slow corners
The two-stage buffer of the plan gave edges of 55 ps or worse, and at ss_cold it did not toggle: at
1.08 V and -40 C an L = 0.13 um self-biased inverter sits in weak inversion with a gain of about 1.2
at 2.5 GHz. The first stage is now L = 0.25 um (lower threshold and output conductance, a gain of
about 4 at ss_cold), followed by a two-inverter taper.

## Buffer low phase
When the first stage clips, its output average equals its bias, so the duty cycle tracks the bias.
The first cut gave a low phase of 0.188 ns against the flop's 0.214 ns minimum low pulse. A
stronger first-stage nMOS puts the bias at about 0.42 vdd and the low phase at 0.221 ns (tt).

## Buffer off current
The 32 um header and the dummy's last stage drew 0.55 uA at ff_hot with the buffer off. A 24 um
header and a dummy last stage of gate-only loads brought it to 0.24 uA.

A dummy of gate-only loads has no drain junctions, so the tank saw unequal junctions on its two
sides and started from the enable step with a seed of its own (design review, third round). The
dummy's last stage (M17, M18) is now a true copy of the live one, gated with it, and drives an
unloaded node clk_dummy. Its leakage is counted in the off current, which rises to 0.30 uA at ff_hot
(buffer bench, schematic, `signoff sim signoff/mentank.toml buffer --corner ff_hot`). The same run
gives rise and fall times of 13.0 and 12.3 ps and a low phase of 0.228 ns.

## The kit flop cannot divide the band top at the slow corners
Driven by an ideal clock with 8 ps edges, sg13g2_dfrbp_1 with Q_N to D toggles only up to about
2.2 GHz at ss, 1.08 V, 85 C, and fails from 2.2 GHz at ss_cold, for low phases of 40 to 60% and with
no load on Q. sg13g2_dfrbp_2 and a pair of sg13g2_dllr_1 and sg13g2_dlhr_1 latches did no better.
The limit is the flop's own clock-to-Q_N plus setup. A nine-transistor true single-phase-clock
divide-by-2 driven by this buffer divided correctly at ss 85 C and at ss_cold in a run on copies
of the divider deck, but the specification names a standard-cell flop, so the divider stays a kit
cell and the divide rows stay open at the slow corners.

## Detector threshold too high
The first detector had an offset of about 93 mV between its branches, so the margin at 0.36 V of
differential swing was 0 mV at tt and -27 mV at ff_hot. The valley follower's gain is only about
0.5, because of its exponential conduction and droop between peaks. A 600 kohm path from outp to
vref (0.1 V at every corner), 150 fF hold capacitors and 8 um followers fixed it.

## Comparator hysteresis
The NAND output latch loaded the StrongARM differently after each decision, which gave 21 mV of
hysteresis. Buffers between the StrongARM and the latch removed it.

## False det at arming
With plain AND gating of the clock, det_arm rising while clk was high made the latch decide at once
on a detector still leaving reset, with a margin of about zero, and det went high at ss_cold. Two
clock-enable flops now pass the clock from the second falling edge after arming, so the first
decision comes about 19.5 ns after det_arm rises.

## Comparator offset and kickback
Small input and latch devices gave an input offset of 18 mV (one sigma). Inputs of 16/0.5 um and
latch devices of 4/0.26 um (nMOS) and 2/0.26 um (pMOS) bring it to 6.5 mV (eight samples at tt,
on a deck that is not in the project). The larger input pair kicked the filter outputs by 10 to
20 mV after each decision, so the filter capacitors went to 400 fF.

## Off-current readings on the detector bench
Each clock edge puts a spike of about 20 uA on the supply, so averages over part of a clock period
misread the off current. The bench now integrates over whole periods. The 400 fF filter
capacitors recharging after disarm read as 0.4 uA at ss_cold, so reset pMOS devices now hold the
filter outputs at vdd while disarmed.

## Comparator leakage
The comparator drew 0.093 uA at ff_hot with the clock gated, almost all of it standard-cell
leakage. Its tail is stacked and its output buffer was dropped. It has its own supply in the
detector bench, so the detector's 0.1 uA row stands alone.

## Detector idle margin at the fast, low-supply crossing
With vref at 0.1 V the detector's idle margin was 19.9 mV at ff, 1.08 V, 85 C against its 20 mV
row, and 19.0 mV in one of five ss_cold mismatch samples. A lower vref draws more current through
the 600 kohm threshold resistor and raises the threshold by about 1 mV for each 30 mV. At 0.07 V
the crossing gives 21.1 mV and ss_cold 24.0 mV, while the swing margin at ff_hot falls from 36.4 to
35.3 mV (detector bench, schematic). The mismatch samples were not rerun.

## Crossing runs
Outside CI (`make crossings`, schematic), tuning at ss, 1.08 V, 85 C gave 2184.6 to 2558.8 MHz
with 49.9 MHz of overlap and 0.70 V of swing, and at ff, 1.08 V, 85 C 2206.6 to 2545.9 MHz with
78.2 MHz of overlap and 0.69 V. Wake-up at ss, 1.08 V, 85 C gave ready at 102.9 ns, 92.6 ns after
the amplitude settled. The clock bench there read 789 MHz at code 4 with a divide error of
89.8%, the kit flop's failure described above. These runs used vref = 0.1 V.

## CI run time
The whole CI run on a clean clone took 31 min 6 s on 8 cores (build 53 s, tests 5 s, the spec
check 28 min, the planted faults 2 min), one minute over the 30-minute aim. The wake-up bench
used 95 CPU-minutes of its 18 runs, and under the run's full load the longest single runs were
the clock bench at ss_cold (14.1 min) and the power bench (11.7 min), over the plan's 10 minutes a
run. Each of them simulates the whole macro through the sequencer's 113 ns to ready twice or
more. The run was made at reltol 1e-3 for the whole-macro benches; at 1e-4 it would take about
twice as long.

## Relative tolerance of the whole-macro benches
A 40 ns slice of the wake-up bench cost 135 s at reltol 1e-4 and 62 s at 1e-3, while doubling
the maximum step saved little, so the whole-macro benches set reltol to 1e-3. At tt (schematic,
signoff sim of the wakeup bench) the two tolerances gave the same ready time (102.56 ns) and
amplitude settling (5.91 and 5.92 ns), a final swing of 0.879 and 0.874 V and a final frequency of
2386.8 and 2375.7 MHz; the two runs also differed in length (220 and 170 ns), so the frequency's
0.5% includes the different final window.

## Varactor gates coupled through MIMs
Each varactor gate now has its own node (vgp, vgn). A 2.5 pF MIM couples it to its tank node, a
560 um rhigh holds it at vss (about 1.7 Mohm at tt, 1.1 Mohm at ff_hot and 2.4 Mohm at ss_cold
from the kit's sheet resistance and temperature coefficient),
and an nMOS switch clamps it to vss while div_run is low. The switch now sits behind an RC filter
(see Varactor gates off vss at ready). V_BG then equals vtune, so the device
moves from depletion into inversion only. The 320 um varactor would then have spanned 5 to 7 bank
steps, so it is now 80 um at L = 0.5 um, and the coupling MIM is five times its largest
capacitance, estimated at 0.5 pF as a quarter of the 320 um device's 2.0 pF. The first run with the old bank and centring MIM (tuning bench, tt,
schematic, three points a code) gave 2697.6, 2659.9 and 2611.9 MHz at code 0 for 0.2, 0.6 and
1.0 V, with a 48 MHz step to code 1. The tuning was monotonic, but the band sat about 150 MHz too
high, because the smaller varactor behind its coupling MIM loads each tank node much less.

## Band placement at the corners
Runs of codes 0 and 7 at 0.2 and 1.0 V at ss_cold and ff_hot (a reduced copy of the tuning deck,
not kept) set the remaining sizes. The centring MIM grew from 1.3 to 1.75 pF a side to bring the
top of code 0 to about 2550 MHz at ss_cold, and the bank MIMs shrank by 10% (LSB about 72 fF
differential) with their switches (18, 36 and 72 um). The varactor then spans about 1.8 bank
steps at every corner. The tuning bench then gave the following (schematic, final sizes).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Highest, code 0 at 0.2 V (MHz) | 2544.9 | 2548.1 | 2537.9 |
| Lowest, code 7 at 1.0 V (MHz) | 2254.2 | 2232.3 | 2275.8 |
| Smallest overlap of adjacent codes (MHz) | 25.3 | 26.6 | 19.5 |
| Smallest differential swing (V) | 0.84 | 0.89 | 0.76 |
| Largest reverse step (MHz) | -2.6 | -7.7 | -1.2 |
| Tuning gain, code 0 and code 7 (MHz/V) | 85 and 67 | 94 and 71 | 73 and 58 |
| Bank stress (V) | 1.22 | 1.16 | 1.34 |

The tuning curve flattens at the top of the range at ff_hot (1.2 to 1.6 MHz from 0.8 to 1.0 V),
because the varactor's capacitance saturates above about 0.7 V there. It stays monotonic, but the
monotonic row has only about 1 MHz of margin at ff_hot.

## Bank switch stress at ff_hot
With the off bank nodes pulled up to vdd, the MIM carried the tank swing onto them, and they
peaked at 1.76 V at ff_hot (tuning bench, schematic), against the kit's 1.65 V for sg13_lv. The
pull-ups now go to bank_bias, which a rhigh divider (40 and 60 kohm) holds at 0.6 vdd while
en_on is high. The divider draws about 12 uA when enabled. With en low its foot switch opens, so
bank_bias rests at vdd and draws no current. The worst gate voltage across a bank device is now
1.34 V at ff_hot, set by the on switches' gates at vdd. The core's off current at ff_hot stayed at
0.30 uA (core bench, schematic, against 0.31 uA before the change). After enable the off bank
nodes move from vdd to bank_bias through the long pull-ups in tens of nanoseconds, which shifts
their junction capacitance slightly. The wake-up bench was not run on this change.

## Tuning bench start
The tuning bench used to start each point from an .ic of 0.9 and 0.3 V on the tank nodes. The
operating point then drove several hundred mA through the coil's series resistance, and the
release gave a differential peak of about 2.9 V in the first 50 ps. That pumped the bank and
gate nodes through their junctions and left the p-side bank nodes 0.5 V above their bias for the
whole run, about 0.5 V above the divider's 0.79 V, so the bank stress read 1.70 V at ff_hot
where the settled circuit gives 1.34 V. Each
point now starts from its true operating point, and a 1 pC differential current pulse at 0.5 ns
puts about 0.6 V across the tank.

## Tuning bench length
The tuning bench now runs 8 codes at 5 tuning voltages. At 30 ns a point, and the 22 s a point
of the first tt run, it would take about 15 minutes, so each point is 14 ns and the figures come
from the last 5 ns. At codes 0 and 7 and at 0.2 and 1.0 V, the frequency from 7 to 9 ns differs
from that of 9 to 14 ns by at most 0.13 MHz at tt, 0.25 MHz at ss_cold and 0.08 MHz at ff_hot. The bench took 6 min
15 s at tt, 5 min 34 s at ss_cold and 6 min 9 s at ff_hot, each with one other simulation
running on the machine.

## Model after the varactor change
With the new varactor, bank and centring MIM, the model bench gives a loop gain of 5.13 at tt,
3.10 at ss_cold and 4.73 at ff_hot, and phase noise of -121.7, -126.5 and -119.5 dBc/Hz
(schematic). The start-up error at tt went from 33% to 34.5%. The model's decks hold div_run high,
which is the running state after ready, so their small-signal figures leave out the loss of the
gate switches, which are closed during start-up in the macro.
With the gate filter of Varactor gates off vss at ready, whose resistor also loads the tank with
div_run high, the model bench (schematic) gives a loop gain of 5.09 at tt, 3.06 at ss_cold and
4.70 at ff_hot, phase noise of -121.6, -126.3 and -119.4 dBc/Hz, and a start-up error at tt of
34.8% (5.07 ns against 3.76 ns).

## Varactor gate level after release
Once div_run has opened the gate switches, each gate rests on its rhigh alone, and on every
negative swing the off switch's drain goes about 0.39 V below vss. At ff_hot (code 0, 0.2 V, a
reduced copy of the tuning deck with div_run rising at 3 ns) the mean gate level was 7.7 mV from
3 to 6 ns and 23 mV from 6 to 14 ns. The level that it reaches through the 1.1 Mohm resistor over
microseconds was not simulated. Each 10 mV on the gate moves the frequency by up to 1 MHz at the
tuning gains above.
These figures come from the first hold network, with the switch on the gate node. The switch
now sits behind an RC filter and sees about 8 mV of swing, and the reduced run was not repeated.

## Wake-up with the coupled gates
The wake-up bench (whole macro, schematic, no mismatch samples) gave the following. The
mismatch samples were not run after this change.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Ready after enable (ns) | 102.56 | 102.9 | 102.39 |
| Frequency settled after enable (ns) | 6.96 | 11.97 | 5.49 |
| Final frequency (MHz) | 2349.7 | 2349.7 | 2353.8 |
| Final swing (V) | 0.87 | 0.93 | 0.78 |

## Enable in a clk_ref high phase
en cleared every flop asynchronously and also fed the and2 clock gate, so an en that rose while
clk_ref was high released the reset and clocked the flops one gate delay later. If the IDLE flop
captured and the next state flop did not, the one-hot state would go all-zero and stay there until en
toggled. The hazard was found in review, and the old netlist was not simulated at the failing phase. A two-flop reset synchroniser on clk_gated now holds the state flops in reset, and they
leave it one clock-to-Q after an edge, so only the synchroniser sees the race. Ready comes as many
edges after en as before. In the stock flow the state flops' removal slack at that release is 0.58
ns at the slow corner and 0.16 ns at the fast one. The enable-phase bench (schematic, no mismatch)
enables at 16 phases of one clk_ref period and finds no failing case at tt, ss_cold or ff_hot.
det_arm rises 16.3 to 25.6 ns after en at tt. With en 50 ps before a falling edge, the and2 passes
a runt that the synchroniser ignores, so the count starts at the next rising edge. The first deck
took 2 min a case, because a 5 ps time step set a 5 ps maximum step; a 200 ps maximum step brought
a case to about 12 s at tt.

## Varactor gates off vss at ready
The first hold network put a 1/0.13 um nMOS switch straight on each gate node. The wake-up bench
at tt (schematic, no mismatch) then read the gates at +61 mV while the switches were on and at
+49 mV (vgp) and +61 mV (vgn) at ready, against the 5 mV of the project row. The worse gate read
+121 mV at ss_cold and +30 mV at ff_hot.

Each gate carries about 0.37 V of tank swing through its MIM. A MOS switch in triode conducts
I = k((V_GS - V_T) V - V^2/2) for either sign of the voltage V across it. The current is not
linear in V, and the MIM passes no DC, so the node settles where the mean current is zero, about
A^2 / (4 (V_GS - V_T)) above vss for a swing of amplitude A. That is about 43 mV for 0.37 V of
swing and 0.8 V of overdrive, and more at ss_cold, where the overdrive is smaller. Once div_run
opens the switch, the gate node becomes its source on every negative peak, with V_GS near 0.37 V.
The switch then conducts in reverse and pumps the gate up faster than the 1.7 Mohm resistor
(about 5 us with the gate's capacitance) pulls it back.

Only linear devices now touch vgp and vgn. Each gate reaches its hold switch through a 3 kohm rppd
resistor (RIP, RIN) into a hold node (vgp_hold, vgn_hold) that has a 1 pF MIM to vss (CHP, CHN).
The MIM is 66 ohm at 2.4 GHz, so the hold node carries about 8 mV of the swing, and the switch
neither rectifies while on nor conducts on the negative peaks while off. The switches grew to
4 um (about 200 ohm on) to stay well under the filter resistor. After the enable step the gate
settles with a time constant of about 9 ns (3.2 kohm and about 2.9 pF), well before div_run rises
about 60 ns after en. The rhigh stays on the gate node. The filter resistor loads each gate and
costs the tank about 3% of its parallel resistance. A first cut with 2 kohm (the wake-up bench at
tt and ss_cold, schematic, no mismatch) held the gate at -1.8 and -1.1 mV, but it loads the tank
more.

The wake-up bench with the 3 kohm filter gave the following (schematic, no mismatch).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Worse gate level at ready (mV) | -2.30 | -2.64 | -2.14 |
| Ready after enable (ns) | 98.55 | 98.88 | 98.39 |
| Ready after amplitude within 10% (ns) | 92.12 | 85.67 | 93.41 |
| Ready after frequency within 1% (ns) | 92.43 | 88.13 | 93.72 |
| Amplitude at the kick (mV) | 190.9 | 0.17 | 694 |
| Tail current at the kick (%) | 94.9 | 35.5 | 102.4 |

With the 5 mismatch samples of the row at tt, the worse gate read -1.52, -2.31, -2.28, -2.23 and
-2.09 mV (wakeup bench, schematic). The gates now sit about 2 mV below vss at every corner, and the cause of that small offset was
not traced. The tail current at the kick at tt moved with the change. The same bench on the first
hold network gave 90.5% with 76 mV of amplitude at the kick, the 2 kohm cut 93.7% with 164 mV, and
the 3 kohm filter 94.9% with 191 mV, each under the row's 95%. The tail_at_kick row, already open
at ss_cold, stays in the pending list.

## Tank running before the kick
With the kick at en + 5 ns, the wake-up bench at tt (schematic, no mismatch) reads 289 mV of
differential amplitude just before the kick, and at ff_hot 717 mV: the tank has grown from the
enable step within 3 ns. At ss_cold it reads 0.25 mV, so the kick starts the tank there. Ready is
set by the sequencer, not by the growth, so neither changes the wake-up rows.
With the varactor gate filter the same bench reads 191 mV at tt, 694 mV at ff_hot and 0.17 mV at
ss_cold before the kick.

## Detector bench false alarm at the end of a stepped window
The threshold windows first dropped the swing at the instant arm fell. det fell a few hundred
picoseconds after arm, while the swing already read zero, and the bench counted a false alarm
(det_idle_high = 1 at tt). The swing now falls 5 ns after arm, as in the other windows.

## Whole-macro run time
The whole macro now costs 2 to 4.5 s of CPU per simulated nanosecond, well above the plan's 0.7 s,
and most at ss_cold. Each whole-macro run now enables within the first clk_ref period and stops 14
to 40 ns after ready. The clock bench runs code 4 at the typical supply only, and the power bench
runs its active part there only, because active power and the centre frequency are specified at tt.
On the shared machine at a load of four to seven, the slowest single runs made while building were
the wake-up bench at ss_cold (545 s for 145 ns), the clock bench at ss_cold (570 s for one run of
125 ns, before its stop moved to 118 ns) and the clock bench at tt (510 s for two runs of 118 ns).
The power bench at ss_cold fell from 597 s to 70 s. These are under the 10-minute aim but with
little room, so a fully loaded CI run can still exceed it. Summed over corners and mismatch
samples, the wake-up, dead-tank, detector, clock, power and enable-phase benches alone take about
3.5 CPU-hours, which is about 27 minutes on 8 cores before the other benches and the planted
faults. The whole CI run is therefore likely to exceed its 30-minute aim, and it was not run with
these benches.

## Detector bench run time
Taking the common mode from the core doubled the detector bench's cost, because the core and its
tank loads stayed in the transient with the tail off. They now sit under `.if (core_on == 1)`,
so the reset after the operating point drops them: 132 s instead of 201 s at tt, with the same
figures. The comparator rows are judged from the same run, where a second bench used to repeat it.

## Tank bus resistance
The tank current (about 27 mA peak) flows from each coil pin through the TopMetal2 band along
the top edge, into a TopMetal2 plate over each half of the pairs and into a TopMetal2 bar down
each MIM column, with TopMetal1 under the bar. The figures use the larger of the kit's values
(Magic's extraction rules for the kit and the kit's typical interconnect file): TopMetal2
0.015 ohm/sq, TopMetal1 0.021 ohm/sq (so 0.0088 ohm/sq for the two in parallel), TopVia2 1.1 ohm
and TopVia1 2.2 ohm a cut, Via1 to Via4 9 ohm a cut. Squares and cuts are counted on the drawn
layout (commit of the bank bias divider) from the pin's centre (x = 39 um, band 14 um tall) to the
centre of each load.

| Branch (tankn side) | Squares and cuts | Resistance |
|---|---|---|
| pairs: band to the pair plate | 11 / 14 = 0.79 sq of TopMetal2 | 0.012 ohm |
| pairs: pair plate down to the tank straps | 13.8 / 25.5 = 0.54 sq of TopMetal2 | 0.008 ohm |
| pairs: TopVia2 onto the tankn straps | 48 cuts (60 on tankp) | 0.023 ohm |
| pairs: TopMetal1 straps to the far half of the row | 0.021 x 27 / 11.3 = 0.050 ohm, half the current spread evenly, so 1/12 of it | 0.004 ohm |
| pairs, total | | 0.047 ohm (tankp 0.042) |
| centring MIM: band to the column bar | 24 / 14 = 1.71 sq of TopMetal2 | 0.026 ohm |
| centring MIM: bar to its centre | 17.7 / 26 = 0.68 sq of the bar | 0.006 ohm |
| centring MIM: TopVia2 over it | 216 cuts | 0.005 ohm |
| centring MIM, total | | 0.037 ohm |
| gate MIM, total | band, 2.24 sq of bar, 252 cuts | 0.050 ohm |
| bank MIMs, total | band, 3.3 to 4.3 sq of bar, 72 to 48 cuts | 0.070 to 0.087 ohm |

The bank branches are above 0.05 ohm on their own, but they carry at most a fifth of the tank
current (all bits on). Referred to the whole tank current with each segment weighted by the square
of its share of the current (pairs and fixed MOS 0.45, centring MIM 0.30, bank 0.20 at code 7, gate
MIM 0.05), the bus adds about 0.020 ohm a side, under the 0.05 ohm budget. Below the TopMetal1
straps, the via stacks into the pair rows add 0.055 ohm in series with the pairs alone (tankn:
256 TopVia1, 1,130 each of Via4 to Via2, 402 Via1 cuts), which the weighting turns into about
0.011 ohm more. These are hand estimates from the drawn geometry, not a simulation. They were
counted before the centring MIMs shrank from 34.1 to 31.6 um and the gate filter MIMs joined the
foot of each column. The smaller MIM takes about 190 TopVia2 cuts for 216, so its branch rises by
about 0.001 ohm, and the filter MIMs carry no tank current.

## Magic leaves the resistor markers out
The first comparison found no rppd or rhigh in the layout: Magic writes neither EXTBlock (111/0)
nor, for rhigh, nSD (7/0) into its GDS, so the kit does not recognise the resistors. The script
now lists every resistor body it draws, and `layout/finish_gds.py` adds both layers over each
body grown by 0.18 um.

## Resistor contacts and the salicide block
The kit's deck wants the salicide block edge exactly 0.20 um from the head contacts of rppd and
rhigh (Rppd.c and Rhi.d). With the contacts centred in 0.6 um heads they were 0.27 um from the body,
which is where Magic puts the block edge. The contacts now sit 0.32 um from the outer end of each
head, exactly 0.20 um from the body.

## TopVia2 widened the TopMetal2 bar
The TopVia2 arrays over the wide MIMs carried TopMetal2 of their own beyond the 28 um bar, and the
merged metal was 39 um wide, over the 30 um a plate may have without slits. The vias are now clipped
to the bar. Where the band meets a bar or a pair plate, the largest circle that fits in the corner
must also stay under the slit width, so the band is 14 um tall and the bars 26 and 25.5 um wide.

## A MIM's tab crossed another lane
The delay MIM's bottom-plate tab ran outward across the lane that its own top-plate tap had taken
further out, shorting delay to vss. A tab crosses only lanes further out, so every lane further out
must belong to a lower tap. The top tap, which sits higher, now takes its lanes first.

## Bank switch risers coupled drain to source
The first layout took a Metal3 riser from every stripe of every device up to the track band. On
the bank switches the drain and source risers ran side by side 0.23 um apart for about 40 um, and
the extraction put 145 fF between bank2p and bank2n. With the switch off, that sat in series
between the two bank MIMs, and with the other bits it pulled code 0 at 0.2 V down to 2515 MHz at
ss_cold (extracted core, signoff sim of bench core), close to the 2.50 GHz it must reach there. The
bank switches now join their drains and sources on Metal2 straps with one riser each. The coupling
fell to 14 fF and code 0 at 0.2 V rose to 2595 MHz at ss_cold.

## Integer division in the resistor heads
The 1 um wide bias resistors came out with their head contacts on the poly edge (Cnt.d) and the
resistor markers short of the poly (Rhi.c, Rhi.e). Tcl divided the integer width 1 by 2 as an
integer, so every head centre was 0.5 um off. The script divides by 2.0.

## Tank wiring capacitance
The extracted core carries about 250 fF of wiring capacitance on each tank node, 57 fF of it from
tankp to tankn, against the 10 fF a side that the schematic estimated. Most of it is the stacked
tank plates over the pair rows, which face the source stripes and straps below them. With the
MIM sizes from before the core's last resize, the core alone at tt gave 2701 MHz at code 0 and
0.2 V from the schematic (signoff sim with --schematic) and 2590 MHz from the extracted layout
with the bank switches strapped (signoff run of osc_core.toml), 4% lower. After the core's resize for the band edges (centring MIMs of 34.1 um), the extracted core alone
reaches only 2452 MHz at code 0 and 0.2 V at ss_cold (signoff run of osc_core.toml), under the
2.50 GHz that the band top needs. The centring MIMs must be sized against the extracted
capacitance, or the tank plates thinned. The tuning benches of the whole macro now simulate the
extracted core and were not rerun with it here.

## Tail current probes on the extracted core
The core and wake-up benches read the tail current as the current of the tail device, which the
extracted core no longer has under that name: Magic renumbers the devices, so ngspice stopped
with "no such vector tail" and the runs gave no figure. The benches now follow the tail current
by the voltage across its series switch (tail_sw), which is a net of the layout and sits deep in
triode, so tail_at_kick_pct is the ratio of that voltage at the kick to its final value. The
core bench gives the core its own ground through a sense source, and tail_ma is the core's
ground current, which also carries the 50 uA reference and the 12 uA bank bias divider. The core's
supply current is no measure of the tail: at ff_hot the tank's positive peaks forward-bias the pMOS
pairs' drain junctions into the n-well, and on the schematic the supply read 2.38 mA against a tail
device current of 2.83 mA.

## Centring MIM against the drawn tank wiring
With the drawn core, each tank node carries about 250 fF of wiring, and code 0 at 0.2 V fell to
2452 to 2468 MHz. The centring MIMs went from 1.75 to 1.5 pF a side (34.1 to 31.6 um), which
takes out about 0.12 pF of differential capacitance. The figures after the change are in the
tuning results.

## Booster timing with the drawn wiring
The booster's delay node picked up about 30 fF of wiring, and with it the boost ran about 2 ns
longer at ss_cold. The mirror gate then sat at the boost level, 13% under its running value,
until the tank started, and booster_settle read 5.38 ns at ss_cold against its 5 ns (core bench,
extracted core). The delay MIM went from 8.2 to 6.6 um square, about 35 fF less, and the core
bench on the extracted core then gave 3.59, 4.47 and 4.21 ns at tt, ss_cold and ff_hot.

## Tuning bench on the extracted core
The extracted core has 367 MOS devices against about 80 in the schematic, because every finger of
the interdigitated pairs is its own device, and a tuning point cost 35 to 50 s instead of 9 s.
Two points of code 0 at tt were run three ways: 14 ns at reltol 1e-4 gave 2525.3 and 2463.9 MHz,
10 ns gave 2525.5 and 2464.0 MHz, and 10 ns at reltol 1e-3 gave 2524.4 and 2463.2 MHz, with the
swing within 0.1%. The bench now runs 10 ns a point at reltol 1e-3.

## Operating point of the whole macro at ss_cold
With the extracted core, the wake-up bench at ss_cold stopped before its transient: dynamic and
true gmin stepping and source stepping all failed within ngspice's default 100 iterations, with
the trouble at the bench's bias mirror, which the off macro leaves with nowhere to sink its
current. A copy of the deck with only the operating point converged with 1000 iterations allowed,
so the whole-macro benches now set itl1 and itl2 to 1000.

## Varactor gate kicked at release
On the extracted core with the gate filter, the wake-up bench gave gate_mv of -3.7 mV at tt and
-4.1 mV at ff_hot, against the 5 mV of the project row. Over whole cycles, vgp fell by about
3 mV when div_run rose and vgn by about 0.5 mV. The gate_hold track ran beside the vgp track in
the Metal4 band, and the extraction put 6.0 fF between them against 2.1 fF to vgn, so gate_hold's
falling edge pushed charge onto vgp. gate_hold now runs beside div_run, and the coupling from
gate_hold to either gate is under 0.05 fF.

## Solver for the extracted core
With the extracted core the wake-up bench at ss_cold did not finish in 30 minutes. A 2 ns slice
of it showed why: 2555 Newton iterations, 2141 of them in the operating point, took 85 s of
matrix factoring, because Magic's coupling capacitors fill in the matrix of ngspice's default
sparse solver. With `.option klu` the same slice took 14.7 s against 118.9 s, with 0.5 s of
factoring, and the full wake-up bench at tt gave the same figures to the last printed digit
(ready 98.548 ns, gate -1.8505 mV, final frequency 2341.1 MHz). Every transient deck that
simulates the core now solves with KLU. The model bench's noise decks keep the default solver,
because KLU breaks .noise. Its transients and its DC sweep moved to KLU once the core was
extracted with wire resistance: at tt the kicked transient took 152 s against 545 s with the same
envelope (0.8263 V, 90% at 4.855 ns), and one 551-point slice of the DC sweep took 33 s against
57 s. KLU found that sweep's operating point singular at wiring pieces held only by capacitance,
so the DC deck gives every node a 1 Tohm shunt, which moved no current by more than 4 uA in 0.1 A
(runs by hand on copies of the model bench's decks). The sweep's centre axis then went from
0.05 to 0.1 V steps. Fed the tt sweep with every other centre value, the model moved its
amplitude error from 0.411 to 0.414% and its start-up error from 0.962 to 0.960%, while a 0.1 V
step on the tail or differential axis moved the amplitude by 0.2 to 0.6%.

## Crossing runs on the drawn core
`make -j4 crossings` ran each block's shortest bench once, outside CI, at ss, 1.08 V, 85 C and at
ff, 1.08 V, 85 C, on the extracted core, without mismatch except for the detector's five samples.
The core, buffer, detector and enable-phase runs were made before the benches moved to KLU and
before gate_hold moved away from the gate tracks, which changes neither their circuits nor their
figures.

| Bench, figure | ss, 1.08 V, 85 C | ff, 1.08 V, 85 C |
|---|---|---|
| core: booster settling | 4.03 ns | 3.54 ns |
| core: tail current (core ground current) | 2.47 mA | 2.48 mA |
| core: tail at the kick | 68.5% | 105.3% |
| core: off current | 0.006 uA | 0.21 uA |
| buffer: self-bias settling, loop phase margin | 6.38 ns, 83.8 deg | 5.25 ns, 86.9 deg |
| buffer: clock edges, shortest low phase | 22.2 and 21.8 ps, 0.225 ns | 15.8 and 15.1 ps, 0.227 ns |
| detector, 5 samples: idle margin | 30.5 to 34.5 mV | 31.8 to 38.7 mV |
| detector, 5 samples: swing margin | 29.7 to 33.1 mV | 28.8 to 34.6 mV |
| detector, 5 samples: det after arming, false alarms | 20.4 to 20.5 ns, none | 20.1 ns, none |
| comparator, 5 samples: off current | 0.017 uA | 0.077 to 0.080 uA |
| enable_phase: failing cases of 16 | 0 | 0 |

Every row these benches carry holds at both crossings. The core bench's tail at the kick, whose
row the wake-up bench carries, reads 68.5% at ss, 1.08 V, 85 C, for the reason given at ss_cold.

The tuning bench at ff, 1.08 V, 85 C (with KLU) met every tuning row: 2299.9 to 2540.0 MHz, 14.3 MHz
of overlap, 0.70 V of swing, a largest rise of -1.1 MHz between vtune steps and 1.10 V across a
bank device. Its low edge meets 2300 MHz by 0.1 MHz, so this crossing, not a locked corner, sets
the low end of the band. The clock bench at ss, 1.08 V, 85 C read 681 MHz at the band top with a
divide error of 89.0%, the kit flop's failure described above. The tuning bench at ss, 1.08 V,
85 C and the wake-up bench at both crossings were started at the lowest scheduling priority beside
the CI run, were starved of CPU, and did not finish within their time limits, so they have no
figures here.

## CI run with the drawn core
The CI run on a clean clone with an empty HOME took 3101 s (52 min) on 8 cores: build and tests
107 s, the whole macro's sign-off 44 min (spec 2031 s, planted faults 607 s) and the core's own
sign-off 6 min. The wake-up bench used 7824 CPU-seconds over its 18 runs, and the longest single
runs were the tuning bench at 909 s, the clock bench at 655 s and the wake-up bench at 476 s. The
30-minute aim is missed because every macro bench now simulates the extracted core, whose 367 MOS
devices cost several times the schematic's 81.

That run ended in SIGNOFF FAIL for the whole macro, with three causes, each mended afterwards. The
core bench's power-down operating points at ss_cold did not converge under KLU, so booster_settle
and tail_current had no figure there, and the mirror_reference_slip fault could catch nothing on a
row that already failed; the core bench went back to the default solver and then gave 4.60 ns and
2.45 mA at ss_cold (`signoff sim`, core bench, extracted core). The threshold_resistor_slip fault
made the detector measurement stop at its threshold search, so the fault's run gave no figure;
the measurement now leaves the threshold figures out in that case and still judges the margins.
The detector, comparator, dead-tank and gate-level rows carried their five mismatch samples at tt
only, because a row without a corner list is sampled at the typical corner alone; they now list
every corner. The core's own sign-off ended in SIGNOFF OPEN. The whole CI was not rerun after
these changes within this work.

## Detector swing margin in mismatch at ff_hot
With its five mismatch samples at ff_hot, the first detector gave swing margins of 18.4 to 24.9 mV,
three of them under the project row's 20 mV, while its idle margin at ss_cold fell to 26.7 mV. The
offset path to vref gave about the same offset at every corner, and the window between the two
margins was narrowest at ff_hot, so no single offset suited both corners. Each attempt below was
run on copies of the detector bench without mismatch (schematic, the core's common mode taken from
the extracted core), and gives the worst of idle and swing margin over tt, ss_cold and ff_hot.

| Attempt | Change | Worst margin |
|---|---|---|
| first cut | 9 uA a branch, 600 kohm offset resistor | 22.4 mV (swing, ff_hot) |
| 1 | a second offset path to the tank centre | 9.0 mV (idle, ss_cold); the centre's 15 kohm source lets the current lift the replica, so the offset falls |
| 2 | hold capacitors doubled | 22.4 mV (swing, ff_hot); the droop does not narrow the window |
| 3 | half the bias current, offset resistor 690 kohm | 26.3 mV (idle, ss_cold) |
| 4 | as 3, with the peak branch at half the replica current and the offset resistor at 480 kohm | 30.3 mV (idle, ss_cold) |

Attempt 3 passed without mismatch, but its ss_cold mismatch sample 5 raised det with the tank held
at vdd. The followers are cut off there, the offset path alone sets the margin, and at -24 mV it was
inside the comparator's offset at that high common mode. Attempt 4 keeps the half current and runs
the peak followers at half the replica's current. In weak inversion that lowers their Vgs by
n Ut ln 2, which grows with temperature and so takes offset away at ff_hot, and the stronger offset
resistor makes up for it at the cold corner and gives about -40 mV with the tank at vdd. With five
mismatch samples at each corner (`signoff sim`, detector bench) it gives idle margins of 31.3, 28.8
and 31.0 mV or more and swing margins of 41.2, 35.3 and 33.7 mV or more at tt, ss_cold and ff_hot,
with no false det. The threshold now moves by -0.15 to -0.25 mV per mV of vref. The planted
threshold fault drives the swing margin to -671 mV at tt in a patched copy.

## Power-down operating point of the core bench
The core bench's power-down operating points at ss_cold failed every DC method and passed only by
the transient fallback, and with the planted mirror slip the fallback failed too, so the fault
could catch nothing there. The tank, tail and reference nodes are held only by femtoampere leakage
while off. `.option rshunt=1e12` puts 1 Tohm from every node to ground, which costs under 2 nA of
supply current over the deck's 1764 nodes, so the off current can only read higher. The points then
converge by gmin stepping, and the bench gives 4.58 ns booster settling, 2.44 mA tail current and
1.3 nA off current at ss_cold, and 0.44 mA tail current with the mirror slip (`signoff sim`, core
bench, extracted core).

## Start-up model on the pairs' describing function
The start-up model now follows the envelope equation dA/dt = (G_m(A) - G_loss) A / 2C. G_m(A) is
the describing function of the pairs, from DC sweeps of the core's differential current against
the differential tank voltage. G_loss is the coil's conductance plus the core's passive
conductance, which is the core's small-signal conductance at resonance (from .ac, on the coil)
less the pairs' small-signal G_m, and it stays constant with amplitude. The model finds its own
final amplitude where G_m(A) = G_loss and integrates from the kick's projection to 90% of it. The
transistor reference is the same bench's kicked transient. Every model deck now carries the
buffer, divider and detector from `benches/tank_loads.inc`, which lowers the tank frequency at
code 4 and 0.6 V from 2386 to 2360 MHz at tt and lengthens the transistors' start-up from 3.77
to 3.81 ns. Three ways of taking the sweep were tried, each at tt on the extracted core, with a
loss of 3.99 mS (3.37 mS coil, 0.63 mS core) and the transistors at 3.81 ns and 0.863 V.

| Attempt | Sweep | Model start-up | Error | Model final amplitude |
|---|---|---|---|---|
| 1 | one sweep with the tank centre and the tail free | 4.72 ns | 23.7% | 0.847 V |
| 2 | tank centre and tail held at their DC-point levels | 2.88 ns | 24.5% | 1.06 V |
| 3 | centre and tail held within a cycle, at levels balanced for each amplitude | 3.70 ns | 3.1% | 0.848 V |

In the first attempt the pair current is limited by the DC tail current at every instant, so G_m
falls too early. In the tank, the centring MIMs and the pair capacitance hold the tank centre and
the tail node through each cycle, and only their mean currents must balance. The second attempt
holds them but ignores that balance, so the current is never limited. The third takes a grid of
sweeps (differential voltage 0 to 1.4 V, tank centre 0.3 to 1.2 V, tail 0 to 0.65 V, all in
50 mV steps) and, at each amplitude, finds the centre and tail levels at which the cycle means
of their currents are zero. The currents bend sharply with those levels, so they are read with
cubic interpolation. Linear interpolation gave 3.78 ns but put the pairs' small-signal G_m 3%
above the .ac value, so the cubic form, which agrees with .ac to 0.01%, was kept. The model
bench uses the third form.

The same model (`signoff sim signoff/mentank.toml model`, extracted core) gives the following.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Model start-up from the kick | 3.70 ns | 7.79 ns | 3.42 ns |
| Transistor start-up from the kick | 3.81 ns | 8.31 ns | 3.76 ns |
| Start-up error | 3.1% | 6.2% | 9.2% |
| Final amplitude, model and transistors | 0.848 and 0.863 V | 0.919 and 0.926 V | 0.765 and 0.777 V |
| Loss, coil and core | 3.37 and 0.63 mS | 2.80 and 0.57 mS | 3.70 and 0.61 mS |

The model_startup row is judged at tt, where it holds. At ff_hot the transistors' G_m, read from
the slope of their envelope, falls below the model's from about 0.1 V of swing upwards (7.5
against 8.7 mS at 0.5 V), so some loss that grows with amplitude is not in the constant
G_loss, and it was not traced. The transistors' small-signal growth also differs from the .ac
value (2.84 against 2.96 per ns at tt, 2.85 against 3.06 at ff_hot, 1.21 against 1.17 at
ss_cold). At ff_hot a 2.5 ps step raised the transient's growth to 2.94 per ns but moved its
start-up by only 0.45% (3.75 against 3.76 ns), so the step does not explain the gap. The growing
tank rings about 80 MHz below the frequency where the susceptance crosses zero (2.28 against
2.36 GHz at tt), as the complex root of the .ac admittance also shows, because the core's
conductance changes with frequency; the root's growth rate matches the model's to 0.6%.

## Varactor gate noise as FM
The model adds the phase noise that the varactor gate resistors cause, K^2 S_v / (2 df^2).
S_v is the noise density of the common mode of vgp and vgn, from a .noise of the biased core on
the coil from 10 kHz to 10 MHz. K is the tuning gain of the gates, which move the varactors as
vtune does in the other direction, from the resonance of two .ac runs at vtune 0.55 and 0.65 V
(code 4). The bench's own vtune resistor is kept out of the noise. At 1 MHz the term is -135.6,
-139.5 and -136.3 dBc/Hz at tt, ss_cold and ff_hot, 14 to 17 dB under the Leeson term, with a
small-signal gain of 36.3, 58.9 and 24.7 MHz/V. Below about 40 kHz, the corner of the 1.7 Mohm
resistor with the gate capacitance, the term takes over from the Leeson term.

## Model figures on a core that barely starts
With the planted pair finger slip, the core at ss_cold (loop gain 1.51) was still growing at the
end of the model's 30 ns transient, so the model stopped before printing any figure and the
loop-gain row that the fault is judged on had no value. The model now prints its small-signal
figures in every case, and leaves out the start-up and phase-noise figures, with the reason in
its log, when the transient or the envelope cannot be read. Their rows then fail as not measured.
A `signoff sim` of the model bench at ss_cold on a patched copy gave a loop gain of 1.51 against
the row's 2, with both other rows not measured.

## Second CI run with the drawn core
After the detector, power-down operating point, start-up model and coil changes above, the CI run
on a clean clone at f17f320 with an empty HOME took 3661 s (61 min) on 8 cores and exited 0: build
and tests 87 s, the whole macro's sign-off 3321 s (spec 1977 s, planted faults 1344 s) and the
core's own sign-off 253 s. The whole macro ended in SIGNOFF OPEN with 50 of 53 items met and 5 of 5
planted faults caught; the three open rows are clock_divider, divider_slow_hot and tail_at_kick,
all in the pending list. The core ended in SIGNOFF OPEN with DRC and LVS passed, core_swing met on
the schematic loads and the two rule rows left open for the tool's limit given in the pending
list. The model's start-up error read 3.1% at tt, 6.2% at ss_cold and 9.2% at ff_hot.

The longest single runs were the tuning bench at 723 s, the clock bench at 544 s and the wake-up
bench at 354 s, so none exceeded 10 minutes. The wake-up bench used 5764 CPU-seconds over its 18
runs. The faults took twice as long as in the first run because the threshold_resistor_slip fault
now runs the detector bench with five mismatch samples at each of the three corners (16 runs,
about 22 minutes from its first to its last log). The 30-minute aim is missed by 31 minutes.

## Tank current paths
The first drawing fed each tank MIM's bottom plate through a 0.3 um Metal5 line and one Via4
cut, about 66 ohm against the centring MIM's 44 ohm of reactance. Every bottom plate now leaves
on a Metal5 strap as tall as the MIM (28 um at most, under the slit width) that runs to the
axis, where a via array takes it to what it feeds:
- the bank MIMs' straps reach their switch, which sits on the axis between its two MIMs, through
  a Metal2 to Metal4 stack;
- the centring MIMs' straps meet on a Metal4 bar across the axis, so the differential current
  never leaves the row, and the bar is tied to MS's source, where the vss port is;
- the gate MIMs' straps cover their varactors, which sit beside the axis, and drop onto each gate
  bar through a stack 1.3 um tall.

The series resistance of each path is counted below, from the MIM's centre to the coil pin on
the top side and to the device's stripes on the bottom side. Sheet and cut resistances are the
typical values of Magic's extraction rules for the kit (`libs.tech/magic/ihp-sg13g2-extract.tech`):
Metal1 0.110 ohm/sq, Metal2 to Metal5 0.088 ohm/sq, TopMetal1 0.018 ohm/sq and TopMetal2 0.011
ohm/sq, Via1 to Via4 9 ohm a cut, TopVia2 1.1 ohm, contact 17 ohm and poly contact 15 ohm. Its
high-end variant is about 1.2 times higher for metal and 2.2 times for cuts. Squares come from the
script's dimensions. Cut counts were read from the GDS with KLayout. Current that enters a plate,
strap or stripe evenly along its length is counted as a third of its end-to-end resistance. The
MIM is taken at 1.5 fF/um2 and Q = X / R at 2.5 GHz.

| Path, one side | Main pieces | R (ohm) | C | X (ohm) | Q |
|---|---|---|---|---|---|
| CCP, centring | strap 1.44 sq of Metal5 0.127, 348 Via4 0.026, half the axis bar 0.026, plate 0.028, TopMetal1 and 2 to the pin 0.034 | 0.24 | 1.46 pF | 43.6 | 180 |
| CB2P, bank bit 2 | strap 3.68 sq of Metal5 0.324, 60 Via4 0.150, 24 Via1 0.375, 104 contacts 0.163, plate 0.104, device strap 0.094, stripes 0.083, top 0.041 | 1.36 | 573 fF | 111 | 82 |
| CB1P, bank bit 1 | strap 0.324, 54 Via4 0.167, 15 Via1 0.600, 55 contacts 0.309, rest 0.30 | 1.70 | 286 fF | 222 | 131 |
| CB0P, bank bit 0 | strap 0.324, 48 Via4 0.188, 9 Via1 1.000, 30 contacts 0.567, rest 0.31 | 2.39 | 143 fF | 445 | 186 |
| CGP, varactor gate | strap 1.42 sq of Metal5 0.125, 94 cuts each of Via4 to Via2 0.287, 47 Via1 0.191, 57 poly contacts 0.263, rest 0.083 | 0.95 | 2.50 pF | 25.5 | 27 |

The bank and centring MIMs hold Q of 82 or more, over the 50 they need. The gate MIM's path is
counted against its own capacitor as asked, but its current is set by the varactor in series
with it (about 0.33 pF, 190 ohm), against which the same 0.95 ohm is a Q of about 200. The bank
switch's own resistance is not counted: it is the design's. The bank figures hold for the MIM
sizes of this drawing and scale with the reactance when the bank is re-balanced.

The pairs' supply and tail carry the DC tail current, taken as 2.35 mA (tt, schematic core, design
review third round). Each row's source strap
runs the full row on Metal2 to Metal5, 1.2 um tall. The vdd port sits at the middle of the pMOS
row's strap. The nMOS row's strap leaves at both ends and comes down a Metal2 to Metal4 stack 2 um
wide on each side to a bar 3.3 um tall over MT's drain. MT has a Metal2 island along each stripe
(ten Via1 cuts a drain stripe) because a strap at the end of a 5 um finger takes only four.

| Path | Pieces | R (ohm) | Drop at 2.35 mA |
|---|---|---|---|
| vdd port to the pMOS sources | strap 0.083, 106 Via1 0.085, contacts 0.015 | 0.18 | 0.43 mV |
| nMOS sources to MT's drain | strap 0.083, 106 Via1 0.085, row exits and stacks 0.106, bar 0.115, 50 Via1 on MT 0.180 | 0.57 | 1.34 mV |
| MT's source through MS to the vss port | 42 Via1 and 42 Via2 on MT 0.43, Metal3 link 0.11, MS's cuts and strap 0.40 | 0.94 | 2.2 mV |

Both straps of the pairs stay under 2 mV. The last row is the tail devices' own access and is
given for the headroom at ss_cold. These are hand counts on the drawn geometry, not a simulation.
The straps are on the Metal2 to Metal5 stack, not on the top metals, because TopMetal1 and
TopMetal2 over the rows carry the tank plates and the tank bus.

## Narrow via stacks left the risers open
The first extraction of the redrawn core matched nothing on the bank and bit nets, the tail or the
mirror's gate. The stack helper set every via 0.1 um inside its metal, so on the 0.3 um risers of
the axis channel each Via1 to Via4 was 0.1 um wide, and Magic wrote no cut for it ("no room for
contacts"). The inset now shrinks so that each via keeps its least size.

## A TopVia2 array too short for one cut
The nMOS pair row's lower tank plate (tankp) had TopMetal1 only 2.54 um tall. With the TopVia2
array inset 0.35 um from it, Magic found no room for a 0.9 um cut and its enclosure, and the row's
tankp stripes were left off the tank bus. The inset is now 0.3 um.

## The pMOS pair's well tap
After those fixes the pMOS pair's n-well was still a net of its own. Its tap strip's Metal1 met
the Metal1 run out to the supply riser only over its last 0.02 um, and the extraction did not join
them (a Metal1 painted across the whole strip did). The tap's Metal1 now runs as one strip from
riser to riser, for the two vss taps of the nMOS row as well.

## Rule findings on the redraw
The kit's deck (signoff's drc) found three faults in the redraw, all mended in the script:
- Metal4 notches (M4.b) where a bank riser's pad stood 0.09 um from its own side stack; the pad
  is now joined to the stack.
- Via2 spacing (V2.b) where the switch strap's via array met the side stack's and Magic cut the
  union in two arrays; the strap's vias now stop at the device.
- TopMetal1 spacing (TM1.b) of 1.60 um between a gate filter MIM's top plate and the tank bar
  above it; the bar starts 0.6 um higher.

## Mirror imbalance of the first redraw
Summing the extracted core's capacitances for each net and comparing each p-side net with its
n-side mirror (signoff extract, then a short script over the netlist) showed where the redraw was
still lopsided:
- In the axis channel, bank2p ran beside bias and bank2n beside vtune, 22 fF against 13 fF. The
  single nets now sit in the middle between two vdd lines, and the paired nets outside them.
- In the lower row the bank pulls were placed in reverse order on the p side but not turned
  over, so each pull's gate riser ran beside the neighbouring bit's drain riser on one side only
  (7 fF between bank1n and bit2, 0.3 fF between bank1p and bit2). The p-side groups are now drawn
  as the mirror image of the n-side ones, each device turned over, and the row's middle part is
  centred on the axis. In the track band, each p-side net shares its track with its n-side mirror.
- MT's drain bar ran 0.6 um under the nMOS row's lower plate (tankp), 12 fF more to the tail than
  the upper plate (tankn). The row moved 3 um up. The pMOS row's upper plate (tankp) had 5 um more
  TopMetal1 than its lower one, and both rows now grow their upper plate by the same 1.2 um.
- The delay MIM sat in the n column only. It now sits on the axis under the lower row's logic.

After these changes the largest difference between a tank or bank net and its mirror, towards any
other net, is 4.1 fF (tankp 71.0 fF and tankn 66.9 fF to the tail), then 3.4 fF to vss and 2.6 fF
to vdd. Each tank node's plates are the upper plate
of one row and the lower plate of the other, and the rows' surroundings above and below differ (the
vdd tap above the pMOS row, MT and a vss tap below the nMOS row), which leaves this remainder. The
bank nets differ by 0.6 fF or less, and the varactor gate nets and their filter nodes by 1.0 fF
or less.

## Varactor on the RF model
The varactors (MV1, MV2) run the kit's RF model (rfmode=1), which adds the gate resistance and the
non-quasi-static channel that the quasi-static model leaves out. Its Q is lowest where the device
passes from depletion into inversion, so the tuning gain bench reads it over vtune 0.2 to 1.0 V in
0.05 V steps. Each varactor is L 0.35 um and W 130 um in 26 fingers of 5 um. A shorter channel
raises Q, and the width keeps the span of about 1.5 bank steps at ff_hot. The centring MIMs went
to 31.2 um square to bring the band edges back after the change. The pairs and bank switches stay
on the quasi-static model (see the section on the RF model on the pairs and switches).

The figures below come from `signoff sim signoff/mentank.toml tuning_gain --corner C` and
`signoff sim signoff/mentank.toml tuning --corner C`, one corner at a time, on the core extracted
with wire resistance (buffer, detector and divider from their schematics). At ss_cold the Q
figures come from `python3 -m mentank.measure.tuning_gain` rerun on that run's folder once the
cap below was added.

| Corner | Lowest Q | At vtune | Varactor C, 0.2 to 1.0 V | Low edge | High edge | Overlap | Smallest swing |
|---|---|---|---|---|---|---|---|
| tt | 8.27 | 0.35 V | 254 to 634 fF | 2255.9 MHz | 2518.9 MHz | 23.4 MHz | 0.806 V |
| ss_cold | 8.19 | 0.45 V | 225 to 570 fF | 2233.8 MHz | 2518.3 MHz | 25.0 MHz | 0.851 V |
| ff_hot | 7.70 | 0.30 V | 324 to 716 fF | 2278.6 MHz | 2517.8 MHz | 20.2 MHz | 0.730 V |

The capacitance is read against the gate MIM's drawn 2.50 pF and includes the gate wiring. Every
tuning row holds at the three corners, and the frequency falls at every step of vtune in codes 0
and 7 (tuning_monotonic, -3.3 MHz at tt as the largest step).

## Varactor Q read through the vtune wiring
The first form of the tuning gain bench drove both tank nodes in common mode and read the
varactors' admittance as the current in the vtune source over the gate voltages. On the core
extracted with wire resistance this gave a Q of 0.88 at tt (vtune 1.0 V), because the common-mode
current also runs through the vtune port's 61 ohm line, which carries no differential current
in the oscillator. The bench now drives the tank differentially and reads the ratio of the gates'
differential voltage to the tank's. The gate MIM and the varactor form a divider, and that ratio
gives the varactor's Q with every wire between them, whatever the MIM's exact value. The gates
are also released (div_run high) for this sweep, because the hold switches would otherwise sit
across the varactors. At the accumulation end the divider's phase falls below a milliradian and
its sign is no longer resolved (-0.06 mrad at ss_cold, 1.0 V), so Q is capped at 1000 there.

## RF model on the pairs and switches
The varactors MV1 and MV2 are simulated with the kit's RF MOS model (rfmode=1, which also turns
on the model's non-quasi-static charge). The cross-coupled pairs (MP1, MP2, MN1, MN2) and the bank
switches (MSW0 to MSW2) stay at rfmode=0. Two comparisons at ss_cold (ss, 1.08 V, -40 C, worst-case
resistors and capacitors) on the extracted core with wire resistance back that choice. For each,
`mentank.rfmode` copies the netlist of `signoff extract signoff/osc_core.toml` into a run folder
and adds rfmode=1 to the 200 pair fingers and the 29 switch fingers. The varactor fingers keep
their rfmode=1, and the dummy fingers of the pair rows stay at rfmode=0. The study writes the
corner's model sections, temperature and supply itself, so it does not use a signoff run folder,
and every run uses one ngspice thread.

The small-signal comparison is `make rfmode-study`, which runs `benches/rfmode_ac.sp` both ways.
The deck biases the core as the core swing bench does (enabled, varactor gates released, coil and
tank loads) and drives a differential AC current across the tank. The resonance is where the
tank's differential susceptance crosses zero. The core conductance is the tank's net conductance
there less the coil's own, so it holds the pairs' negative conductance together with the losses
of the banks, varactors and loads.

| Code, vtune | Resonance, rfmode 0 | Resonance, rfmode 1 | Shift | Core conductance, rfmode 0 | Core conductance, rfmode 1 | Magnitude change |
|---|---|---|---|---|---|---|
| 0, 0.2 V | 2546.29 MHz | 2583.30 MHz | +37.0 MHz | -8.197 mS | -8.100 mS | -1.2% |
| 0, 1.0 V | 2458.61 MHz | 2491.94 MHz | +33.3 MHz | -8.100 mS | -8.006 mS | -1.2% |
| 7, 0.2 V | 2292.20 MHz | 2315.63 MHz | +23.4 MHz | -7.762 mS | -7.676 mS | -1.1% |
| 7, 1.0 V | 2227.16 MHz | 2248.66 MHz | +21.5 MHz | -7.708 mS | -7.625 mS | -1.1% |

The RF model lowers the tank's differential capacitance by 47 to 54 fF (1.9 to 2.8%) and the net
negative conductance by 0.7 to 0.8% (-5.765 against -5.725 mS at code 0 and 0.2 V). The coil's
parallel resistance at resonance rises by 1.6 to 2.4% only because the resonance moves up (411
against 421 ohm at code 0 and 0.2 V, a coil Q of 12.8 against 13.0). The ratio of the core's
conductance to the coil's changes by under 1.3% (3.37 against 3.41 at code 0 and 0.2 V, 2.54
against 2.55 at code 7 and 1.0 V). The rfmode=0 and rfmode=1 runs took 17.3 and 29.2 CPU seconds for
their four points (19.8 and 32.4 s in a repeat with the same figures).

The transient comparison is the core swing bench at code 0 and vtune 0.2 V, reduced to that one
setting, run with `python3 -m mentank.rfmode tran --code 0 --tune 0.2 --stop 10n` and, for the
30 ns runs, `--stop 30n`. The swing is the smallest half-cycle peak over the last 5 ns,
as the core_swing row reads it.

| Pairs and switches | Simulated | CPU | Time points | Peak memory | Swing | Frequency |
|---|---|---|---|---|---|---|
| rfmode 0 | 10 ns | 65.9 s | 3481 | 0.19 GB | 0.954 V | 2517.2 MHz |
| rfmode 1 | 10 ns | 2100.1 s | 94232 | 10.4 GB | 0.947 V | 2547.9 MHz |
| rfmode 0 | 30 ns | 175.6 s | 10108 | 0.43 GB | 0.953 V | 2517.6 MHz |

With rfmode=1 the run takes 27 times as many time points and 32 times the CPU time, so the cost
comes from the time step that ngspice chooses, not from the cost of a step. The oscillation
frequency rises by 30.7 MHz, in line with the small-signal shift. The resident memory
also grows with the time points. A second run of the 10 ns rfmode=0 case took 83.6 s on the
shared machine, so you should read the ratio as 25 to 32. The full 30 ns bench at rfmode=1 was
stopped after 1680 CPU seconds at 9.4 GB, to keep the shared machine's memory free, so no 30 ns
figure exists for it.

The RF model moves the ss_cold band up by about 1% and the start-up margin by about 1%, and it
changes the swing by 0.7%. That changes no conclusion. The small-signal low edge (code 7, 1.0 V)
stays 51 MHz under the 2300 MHz row instead of 73 MHz, and the top edge stays above 2500 MHz. The
pairs and bank switches therefore stay at rfmode=0 in every bench. Note that the band the benches
report at ss_cold is 20 to 40 MHz lower than the RF model gives. Only ss_cold was run, and the
transient only at code 0 and 0.2 V. The tuning bench, the other corners and the schematic were
not run with the RF model on the pairs and switches.

The benches' lowest band edge is at ff_hot, 2278.6 MHz at code 7 and 1.0 V against the row's
2300 MHz (tuning bench, extracted core). If the RF model moved it as much as it moves code 7 at
ss_cold (21.5 to 23.4 MHz), that edge would sit at the limit. This was not simulated at ff_hot,
and it is the first check to make when the band is next re-centred.

## CI run stopped on the model's sweep at ss_cold
The first CI run with the core extracted with wire resistance, on a clean clone with an empty HOME
at 59822cb, was stopped after 68 minutes in its planted faults, because it could no longer pass.
The model bench's DC sweep, then on KLU, failed every DC method at ss_cold ("trouble with node
xbias.ref"), so the model rows had no figure there. The sweep is back on the default solver. Its
spec stage took 3760 s, and three kinds of run were over 10 minutes: the core bench (1071 s a run
on average, 1193 s at most), the clock bench at tt (1117 s, two 118 ns runs) and the wake-up
bench (697 s at most). The core bench now solves with KLU as the other transient benches do,
with the 1 Tohm shunts that it already carried. At ss_cold it then took 350 s against 1150 s, and
booster_settle read 4.156 ns against 4.137 ns with the tail current unchanged at 2.5248 mA. The
dead-tank bench runs with a 40 ps step limit in place of 10 ps, because its tank never swings.
At ss_cold its five samples then took 109 CPU seconds each against 317 s, with the same ready
and det figures (0 in every sample); its printed idle margin, which no row reads, read 0.4 to 1.1
mV higher. The wake-up bench stops at 130 ns in place of 145 ns, 27 ns after ready.

## CI run at c7b9528
The CI run on a clean clone with an empty HOME at c7b9528, with the core extracted with wire
resistance in both configurations, took 4179 s (70 min) on 8 cores and exited 1. The tests passed.
The whole macro's spec stage took 2223 s and met 53 of 55 items, the two misses being
clock_divider (100.133% at ss_cold) and divider_slow_hot (85.68%), both in the pending list; the
model gave its figures at ss_cold on the default solver. The planted faults took 1550 s and 4 of
5 were caught; pair_finger_slip was not (next section). The core's own sign-off passed DRC, LVS
and extraction, held core_swing for its unlaid-out loads and read mirror_symmetry 4.104 fF
against 1 fF. Runs over 10 minutes: the clock bench at tt (871 CPU-s, two 118 ns runs) and the
model bench at every corner (625 to 678 CPU-s, of which the DC sweep is about 5 minutes).

## Pair finger fault lost its layout match
In the CI run at c7b9528 the pair_finger_slip fault, which entered the nMOS pair with 10 fingers
and 51 um, gave no figure for the model's loop-gain row at any corner, so signoff did not count
it as caught. The patched layout did not match its schematic (44 nets against 43, `signoff
extract` on a patched copy): the nMOS row had become shorter than the pMOS row, whose end set
where the tail strap left the row, so the strap no longer touched it. With the match lost, the
extracted netlist kept no schematic net names, the model's probes of xdut.tail and xdut.vgp
named nodes that did not exist, and the operating points failed (singular matrix at xdut.vgp at
tt; at ss_cold the failed operating point took 19 CPU minutes). The tail and vdd straps now leave
from each row's own end; with equal rows the layout is unchanged (strmcmp of the two GDS files
found no difference). With the match restored, the nMOS slip still left the loop gain at 3.64
at tt against 4.39 (`signoff sim` model bench on a patched copy), because the pMOS pair carries
most of the core's transconductance; ss_cold was not run. The fault now enters the pMOS pair
with a fifth of its width, a slip that the layout draws and matches: the loop gain then reads
3.47 at tt and 1.30 at ss_cold against 2 (`signoff sim` model bench at tt and ss_cold on a
patched copy).

## CI run at 22d6a2d
After the pair straps and the fault above, the CI run on a clean clone with an empty HOME at
22d6a2d took 4470 s (75 min) on 8 cores and exited 0: build and tests 60 s, the whole macro's
sign-off 3944 s (spec 2273 s, planted faults 1670 s) and the core's own sign-off 466 s. The whole
macro ended in SIGNOFF OPEN with 53 of 55 items met and 5 of 5 planted faults caught; the two
misses are clock_divider (100.1% at ss_cold, clk_out 627 MHz) and divider_slow_hot (85.68%), both
in the pending list. With the core extracted with wire resistance, the rows met before are met
again at every corner: swing 0.806 V at tt, 0.851 V at ss_cold and 0.730 V at ff_hot; tuning low
edge 2255.9, 2233.8 and 2278.6 MHz, high edge 2518.9, 2518.3 and 2517.8 MHz and overlap 23.5,
25.0 and 20.2 MHz; ready 98.4 to 98.9 ns after enable in every sample; varactor Q 7.70 at least
(ff_hot); bank stress over the wake-up 1.616 V against 1.65 V. The core's own sign-off passed
DRC, LVS and extraction with resistance and ended in SIGNOFF OPEN: core_swing read 0.802, 0.850
and 0.733 V, held for its unlaid-out loads, and mirror_symmetry 4.104 fF against 1 fF. The
runs over 10 minutes are the clock bench at tt (868 CPU-s) and the model bench at every corner
(up to 757 CPU-s).

## Bench cost
CPU seconds of each bench of the whole macro's spec stage in the CI run at 22d6a2d, as the CI log
prints them (`python3 -m mentank.runtimes`). Every run uses one ngspice thread. The model's cost
per ns is dominated by its DC sweep of 4060 points, about 5 minutes a run, and its AC and noise
decks. The core's own bench (core_swing, 4 runs of 18 ns a corner) took 1217 CPU-s over its 3
runs, 420 s at most. The last column is an estimate, not a run, of each bench's cost with the
buffer, detector and comparator drawn and extracted with resistance. It scales by element
count: the extracted core has 388 MOS devices, 3226 resistors and 2055 capacitors against 61
devices in its schematic, and the loads drawn finger by finger would add about 100 devices
(buffer, 104 fingers), 27 (detector) and 22 (comparator) with their wiring. The factors are 1.3
for the whole-macro benches, which carry all four blocks (wake-up, dead tank, clock, power,
enable phase), 1.15 for the benches that carry the loads on the tank only (core, tuning,
tuning gain, model), 1.8 for the detector bench and 5 for the buffer bench.

| Bench | ns a run | Runs | CPU-s | CPU-s per ns | Longest run, s | Fault reruns | Estimated CPU-s with the loads drawn |
|---|---|---|---|---|---|---|---|
| buffer | 33 | 3 | 35 | 0.35 | 12 | none | 176 |
| clock | 118 (236 at tt) | 3 | 1813 | 3.84 | 868 | none | 2357 |
| core | 140 | 3 | 800 | 1.90 | 290 | mirror_reference_slip, 3 runs | 920 |
| detector | 925 | 18 | 1567 | 0.09 | 96 | threshold_resistor_slip, 3 runs | 2820 |
| divider | 40 | 1 | 12 | 0.30 | 12 | none | 12 |
| enable_phase | 960 | 3 | 404 | 0.14 | 142 | none | 526 |
| model | 62 and a DC sweep of 4060 points | 3 | 2132 | 11.46 | 757 | pair_finger_slip, 3 runs | 2452 |
| power | 200 (322 at tt) | 3 | 618 | 0.86 | 453 | none | 803 |
| tuning | 133 | 3 | 1189 | 2.98 | 411 | none | 1367 |
| tuning_gain | 70 and 17 AC points | 3 | 723 | 3.44 | 244 | none | 832 |
| wakeup | 130 | 15 | 6804 | 3.49 | 509 | none | 8846 |
| wakeup_dead | 140 | 15 | 1188 | 0.57 | 96 | none | 1544 |

The spec stage used 17286 CPU-s; the estimate gives about 22650 CPU-s, 1.31 times as much. Scaled
alike, the spec stage would take about 2980 s, the faults about 2170 s and the core's sign-off
about 530 s, so CI would take about 95 minutes, over its 90-minute limit. The longest runs would
be the clock bench at tt (about 1130 s), the model bench (about 870 s) and the wake-up bench
(about 660 s). The wake-up bench's 15 runs are 39% of the spec stage's CPU time, the clock bench
at tt runs two 118 ns transients, and the model's DC sweep is most of its run, so these are where
runs must be cut before the loads are drawn.

The planted faults rerun benches without samples: mirror_reference_slip the core bench (81 to 193
CPU-s a corner), threshold_resistor_slip the detector bench's nominal runs (78 to 92 CPU-s) and
pair_finger_slip the model bench (505 CPU-s at tt, 769 at ff_hot and 358 at ss_cold, where the
run stops once the tank dies out); the two sequencer faults rerun the logic simulation. The
model fault is the costly one, and the fault stage took 1670 s of wall-clock time against 2271
CPU-s of fault runs.

## Coil fit judged on the specification's figures
The coil fit refused a double-pi only by its RMS error of S over 0.1 to 20 GHz (0.02). That
refused true double-pi data with 0.5 to 1% complex noise on Y, whose even mode is small, so the
noise there is large in S, and it passed data with an unmodelled 100 ohm, 5 GHz series resonance
whose fit was 14.6% off in inductance and 47% in Q. A bad file also removed the old netlist before
it was read, so the benches lost their coil. The fit is now judged on inductance within 3% and Q
within 10% from 0.5 to 8 GHz against the data, after the data's noise is estimated (a cubic
Savitzky-Golay window over a fifth of the points) and its departure from the fit is smoothed by
the same window, and a residual that holds structure (smoothed, over 3 times what the noise alone
leaves) fails. The netlist is written to a new file and moved over the old one only after the fit
passes.

Smoothing the data's S parameters before taking the impedance left the Q of noisy Y data 18.7%
off, because the coil is close to a short at 0.5 GHz and the impedance there is a small
difference of S entries. Smoothing the impedance's inductance and resistance instead bent the
clean reference by 3.2% in Q near the band's top, where the resistance curves sharply. Smoothing
only the departure from the fit removes that bias (0.27% on the clean reference). A spline sized
by the local noise smoothed less than the window and refused 10 of 36 noisy sets.

The three networks (the reference and two networks of the project's own), each with 1% complex
noise on Y or on S and seeds 1 to 6, gave these results (python3 run of mentank.coil.judge
outside the tests, figures are inductance / Q error against the smoothed data in %):

| Network | Noise on | Worst inductance | Worst Q | Refused |
|---|---|---|---|---|
| reference | S | 1.6 | 8.6 | 0 of 6 |
| reference | Y | 0.4 | 3.5 | 0 of 6 |
| own, 1.25 nH | S | 1.4 | 7.3 | 0 of 6 |
| own, 1.25 nH | Y | 0.4 | 3.3 | 0 of 6 |
| own, 0.85 nH | S | 2.6 | 12.7 | 1 of 6 (seed 4) |
| own, 0.85 nH | Y | 0.5 | 6.8 | 0 of 6 |

1% noise on S is therefore near the edge of what the 10% Q limit can tell apart from a miss at
0.5 GHz, where the coil's Q is lowest. The fits themselves stay within 0.2% in inductance and
2.7% in Q of the noise-free networks.

## Buffer drawn with fewer fingers
The schematic buffer had 51 fingers a side, so its extracted netlist would have held about 104
devices. With rfmode=1 on the first stage (M1, M2 and their dummy-side copies, whose gates sit on
the AC-coupled tank node) the 51-finger buffer gave a 34.4 ps rising edge at ss_cold against 23.3
ps without it (buffer bench, schematic), over the 30 ps limit. Every device at 2 fingers gave 31.1
ps, and M1 and M2 back at 10 and 9 fingers 38.3 ps, because the edge follows the first stage's
duty cycle. The drawn set (M3 2, M1 2, M2 2, M4 1, M5 4, M6 1, M7 4, M8 2 fingers a side) gives
27.3 ps on the schematic and 25.4 ps extracted at ss_cold, with 38 MOS devices in all. The plain
kit symbols do not pass rfmode into the netlist, so M1, M2, M11 and M12 used the kit's RF symbols;
they are now on the quasi-static model (section "Buffer first stage on the quasi-static model").

The loop-gain probe of the buffer bench looked for gates on the net bias_p by its exact name. With
wire resistance the gates sit on pieces of the net (bias_p__label0xt2), so the bench stopped with
"no transistor gate on bias_p". The probe now also takes the pieces of the net, and fails when no
gate is found.

Layout rules met while drawing: no via may sit under a MIM (MIM.i), so R1 runs under C1 and reaches
the gate pad on Metal2; and the kit reads an n-well island narrower than 2.28 um as a pnp, so the
enable inverter's well is 2.6 um wide.

## Detector drawn with its followers on the RF model
The followers M8 to M11 are drawn as 2 fingers of 4 um (4 in the schematic before) with rfmode=1,
the replica too so that it stays a copy of the peak followers. On the macro's detector bench at tt
(schematic, no mismatch) the swing margin moved from 45.0 to 44.4 mV and the idle margin from 32.7
to 33.1 mV, and the run cost 223 CPU-s against 88, because rfmode=1 also turns on the kit's
non-quasi-static model (112,130 time points against 49,255). The two runs without rfmode were
ngspice reruns of the same deck with the netlist edited, not signoff runs.
The followers are now on the quasi-static model (section "Detector followers on the
quasi-static model").

Layout rules met while drawing: a 1.4 um stack from a resistor contact up to TopMetal1 left no room
for a TopVia1 cut once inset, so the comparison found the resistor's tank end open (the stack is
now 1.8 um wide); and the follower wells stood 1.4 um apart where Magic's nBuLay under them needs
1.5 um (NBL.b), now 1.9 um.

The threshold fault changed only the schematic's R6. With the detector drawn every bench simulates
the extracted R6, so the fault would no longer have reached the benches; its patch now shortens R6
in the layout script too, and the patched layout still matches (20 rhigh segments become 12).

## Estimated wire loads taken out of the drawn blocks
The buffer's schematic carried 1.8 um MIMs on tankp and tankn (C3, C4, about 5 fF for 50 um of
Metal3 to the core) and the detector's 1.2 um MIMs (C5, C6, 2 fF a tank tap), which stood for wiring
while the blocks had no layout. Drawn as MIMs they would have been devices that no layout needs,
so they are gone from both schematics and layouts, and the blocks' own tank wiring comes from the
extraction (4.2 fF a side in the buffer, 4.9 fF in the detector). The wiring between blocks is not
drawn, because the top level is not, so the top level keeps its two estimates on the divider's
clock and output nets.

## Tank loads drawn
The series resistance of each path that carries tank-frequency current in the buffer and the
detector is counted by hand below, per side, with Magic's sheet and cut values (Metal1 110
mohm/sq, Metal2 to Metal5 88 mohm/sq, TopMetal1 18 mohm/sq, Via1 to Via4 9 ohm a cut, contact 15
ohm a cut, TopVia1's 2.2 ohm a cut standing in for the MIM contact) and 7 ohm/sq for gate poly
(the kit's rsil figure). Cut counts were read from the GDS. Q is the path's reactance over its
resistance at 2.5 GHz.

| Path | Pieces | Series R | Load | Q |
|---|---|---|---|---|
| buffer, coupling MIM C1 (216 fF) to the first stage's gates | TopMetal1 0.01, 64 MIM cuts 0.03, Metal5 plate 0.09, Via4 to Via1 at 50 cuts each 0.72, 98 contacts 0.15, gate poly 1 sq a finger on 4 fingers 1.75 | 2.75 ohm | 295 ohm | 107 (97 at ss_cold, MIM 10% larger) |
| detector, tank strap to the follower gates (M8, M9) | TopMetal1 2.2 sq 0.04, 1 TopVia1 2.2, Via4 to Via2 at 16 cuts each 1.7, 2 Via1 4.5, 3 contacts 5.0, Metal1 bar 0.06 | 13.5 ohm | gate about 22 fF, 2.9 kohm | 215 |
| detector, tank strap to the centre resistors R2, R3 | TopMetal1 0.14, TopVia1 2.2, Via4 to Via2 at 12 cuts each 2.25, 1 Via1 9, 1 contact 15 | 28.6 ohm | 30 kohm resistor | 0.1% of the resistor |

With the gate poly of the followers (two 4 um fingers contacted at one end, about 103 ohm at the
kit RF model's 20 ohm/sq, plus the model's own 22 ohm) the follower path comes to about 139 ohm,
a Q of about 21, which loads each tank node like 90 kohm, under 0.2% of the tank's loss. Magic's
extraction, which has no poly resistance, gives 0.93 ohm from the coupling MIM's plate to the
buffer's gates. The comparator carries no tank current, so it has no such path.

The extracted counts are 38 MOS devices in the buffer (104 fingers in the first schematic), 19 in
the detector (27) and 116 in the comparator, of which 104 are the kit's standard cells (125 with
the first finger counts).

## Comparator drawn
With the latch clock's track beside reset_b only, the extracted latch decided 4 of 9 judged inputs
wrong at tt, because the clock coupled 3.4 fF to reset_b and 1.4 fF to set_b. set_b and reset_b
now run between vss shield tracks, the clock stays out of their span and crosses both halves'
risers alike on a Metal4 bar, and the two output buffers are mirrored about the axis. The nominal
extracted threshold moved from +5 mV (shields only) to -1 mV.

The kit's filler cells carry floating poly and active, which the extraction with resistance left
as a floating net, and the transient then made no progress in 5 minutes. The gap on the axis
holds only rails and well. With KLU the extracted comparator's operating point failed every
stepping method, so its bench keeps the default solver. A Via1 centred on a 5 nm half grid lost
its cut and left a flop's D pin open, which the comparison found; via spots are on a 10 nm grid.

## Faults on short benches, and a coarser model grid
With all four blocks extracted, each planted fault on the core would have rerun a bench of
minutes at three corners. Both core faults are now judged on the loop-gain bench, the model's AC
run alone (about 24 CPU-s a corner at tt). On a patched copy, read with `signoff sim` at each
corner, mirror_reference_slip gave a loop gain of 1.39 at tt, 1.41 at ss_cold and 1.31 at ff_hot
against at least 2; the row it was judged on before, the tail current, needed the core bench.
The threshold fault moved to the detector's own configuration, where its row is judged on the
detector alone (about 45 CPU-s a corner); the whole macro's nominal detector row, which existed
only for that fault, is gone.

The model's DC sweep of the pairs' currents went from 0.05 V to 0.1 V steps in the differential
voltage and the tail. Read again on the coarser grid, the DC tables of the CI run at 22d6a2d
moved the model's amplitude and start-up figures by 0.22% or less at every corner; a 0.15 V step
in the tank centre moved the amplitude by 8.7%, so the centre keeps 0.1 V.

## Bench cost with the loads drawn
CPU seconds of one run at tt with all four blocks extracted with resistance, from `signoff sim
signoff/mentank.toml BENCH --corner tt` on this machine while other runs shared it, so they read
high; the CI run at 22d6a2d (core alone extracted) in brackets. These are single runs, not the
CI's figures.

| Bench | CPU-s at tt | At 22d6a2d |
|---|---|---|
| core | 440 | 253 |
| tuning | 524 | 411 |
| tuning_gain | 303 | 237 |
| model (before the grid cut) | 806 | 635 |
| detector, nominal run | 376 | 83 |
| power | 826 | 453 |
| wakeup, nominal run | 668 | 421 (a sample) |
| loop_gain | 24 | new |
| buffer alone (buffer.toml) | about 27 | new |
| comparator alone, a run (comparator.toml, 30 runs) | about 40 | new |
| detector alone, a run (detector.toml) | about 45 | new |

The detector bench costs most more: rfmode=1 on the three followers adds the RF model's gate
network to devices that run 925 ns. Scaling the CI run at 22d6a2d by these ratios gives about
29,600 CPU-s for the whole macro's spec stage, about 65 minutes on 8 cores at the earlier run's
use of them, against 38 minutes then; the core faults now cost seconds, so CI would come to
about 80 to 95 minutes with the three new configurations. The estimate is above the 30-minute
aim; the wake-up bench's 15 runs of 130 ns, fixed by the specification's five samples at three
corners, stay the largest part (about 10,800 CPU-s).

## CI run at 9f116bc
The first CI run with all four blocks drawn and extracted with wire resistance, on a clean clone
with an empty HOME at 9f116bc, took 5782 s (96 minutes) on 8 cores and exited 1: building 55 s,
testing 32 s, the three block configurations 359 s, the whole macro 4567 s and the core's own
sign-off 765 s, one after another.

- buffer, comparator and detector: SIGNOFF PASS each, with zero DRC errors, an LVS match and
  their rows at tt, ss_cold and ff_hot (buffer_alone_clock_low 0.228 ns at least; comparator:
  no wrong decision in 30 runs; detector_alone_swing_margin 38.5 mV at least; the threshold fault
  caught).
- osc_core: core_swing met on extracted loads (0.734 V at ff_hot at least), so its pending row
  went; mirror_symmetry still 4.104 fF against 1 fF (pending). SIGNOFF FAIL only because the
  pending row for core_swing had nothing left to hold.
- mentank: 53 of 56 rows met and 4 of 4 planted faults caught (both core faults on the loop-gain
  bench). The misses are clock_divider (150.3% at ss_cold, clk_out 544.6 MHz) and divider_slow_hot
  (100.03%), both pending and clock_divider recorded as out of reach, and
  detector_false_alarm (below), which was new; the run ended SIGNOFF FAIL on it.

Against the CI run at 22d6a2d, with the core alone extracted, the rows moved little: smallest
swing 0.730 V (0.730), tuning edges 2279.4 and 2519.8 MHz (2278.6 and 2517.8), ready 98.9 ns at
most (98.9), active power 4.71 mW (4.67), power-down current 1.08 uA (1.10), clock at tt
1171.4 MHz (1167.3), buffer edges 25.2 and 22.7 ps (23.3 and 21.5), the buffer's shortest low
phase 0.228 ns (0.221), the detector's idle margin 26.2 mV (28.3) and its swing margin 35.1 mV
(36.4).

CPU seconds of each bench of the whole macro, as the CI log prints them:

| Bench | Runs | CPU-s | Longest run, s |
|---|---|---|---|
| wakeup | 16 | 14,892 | 1214 |
| detector | 15 | 6,347 | 515 |
| clock | 3 | 3,726 | 1612 |
| model | 3 | 1,895 | 657 |
| tuning | 3 | 1,779 | 654 |
| wakeup_dead | 15 | 1,478 | 110 |
| core | 3 | 1,237 | 461 |
| power | 3 | 1,162 | 905 |
| tuning_gain | 3 | 1,029 | 384 |
| enable_phase | 3 | 637 | 220 |
| loop_gain | 3 | 126 | 45 |
| buffer | 3 | 95 | 34 |
| divider | 1 | 37 | 37 |

The whole macro's spec stage used 34,440 CPU-s in 4477 s, 7.7 cores busy on average, so it was
bound by CPU time, not by its longest run. The estimate above (29,600 CPU-s) was 14% low: the
wake-up runs at ss_cold took 1190 to 1214 CPU-s. The core's own sign-off kept 3 runs of up to
747 s on 8 cores for 765 s, and the block configurations used 4 cores on average.

Where a wake-up run's time goes, from ngspice's rusage over the first 15 ns of the CI's tt run:
device evaluation 72% of the analysis time, matrix factoring 21% and solving 3%, at 3.4 Newton
iterations a time point. The whole macro holds 1,047 MOS devices: 388 in the extracted core, 428
in the sequencer's standard cells (ten flops of 32 devices), 116 in the comparator, 38 in the
buffer and 19 in the detector. The sequencer's flops are thus the largest share after the core.

Because the macro's run is bound by CPU time, CI now runs the block configurations and the core's
own sign-off one after another on two cores beside the macro's run on eight, which fills the cores
that the macro's run leaves idle and takes the core's own 765 s off the end. The runs' outputs are
printed in the order of the configurations. By the CPU times above (about 37,700 CPU-s in all) this
should bring CI to about 85 minutes; the next CI run measures it.

## False alarm with the tank at vdd
In the CI run at 9f116bc, detector_false_alarm read 1 at ss_cold in mismatch sample 3, with the
detector and comparator extracted; with their schematics it never fired. The window is the
bench's third armed window, with the tank held at vdd as a core whose tail never starts would
leave it. The sample was rerun to 520 ns from the CI's own deck with the detector outputs and the
comparator's inner nodes written. The followers are cut off, so outp and outn sit at 1.033 and
1.065 V (margin -32 mV, the right sign). At the first latch decision after arming (495.4 ns) the
input pair discharges mid_n faster than mid_p (0.727 against 0.836 V at 495.6 ns), as it should,
but the latch then regenerates the other way: set_b 0.47 V against reset_b 0.54 V at 496.0 ns, and
det rises. The latch nodes were kicked to 1.11 V, above vdd, by the clock, and the outputs fall
by about 100 mV at each decision, which is the kickback into the followers' high-impedance nodes.
With an input common mode so near vdd the input pair runs far above threshold with little gain,
so the latch pair's own mismatch wins. The comparator's own configuration judges its decision at
the detector's normal output level only. The row is pending; the fix needs the comparator to
decide right at an input level near vdd (a latch with less mismatch or an input pair that keeps
its gain there), with a row of the comparator alone at that level.
The fix that followed is in Comparator near vdd, and its tail held while disarmed.

## Crossing runs with all four blocks drawn
`make -j4 crossings` ran once outside CI at 9f116bc, from the CI clone's build, with nothing else
beside it, in 2027 s of wall-clock time on 8 cores. Each bench ran once at ss, 1.08 V, 85 C and at
ff, 1.08 V, 85 C, with all four blocks extracted with wire resistance (signoff calls the view
schematic because the kit's standard cells have no layout), without mismatch except for the
detector's five samples. Every run finished. By the CPU times in their logs, the wake-up runs
took 648 CPU-s at ss, 1.08 V, 85 C and 643 at ff, 1.08 V, 85 C, the tuning runs 507 and 493, the
clock run 704 and each detector sample 437 at most; those that did not finish last time were
starved of CPU, not stuck.

| Bench, figure | ss, 1.08 V, 85 C | ff, 1.08 V, 85 C |
|---|---|---|
| core: booster settling | 3.95 ns | 2.93 ns |
| core: tail current | 2.37 mA | 2.83 mA |
| core: off current | 0.008 uA | 0.21 uA |
| buffer: self-bias settling, loop phase margin | 6.31 ns, 85.1 deg | 5.31 ns, 88.4 deg |
| buffer: clock edges, shortest low phase | 24.9 and 23.8 ps, 0.235 ns | 17.0 and 16.6 ps, 0.234 ns |
| detector, 5 samples: idle margin | 27.8 to 29.7 mV | 25.0 to 29.6 mV |
| detector, 5 samples: swing margin | 34.6 to 36.7 mV | 43.2 to 47.9 mV |
| detector, 5 samples: det after arming, false alarms | 20.6 to 20.7 ns, none | 20.2 ns, none |
| detector, 5 samples: off current, detector and comparator | 0.0001 and 0.020 uA | 0.007 and 0.083 uA |
| comparator, 5 samples: latch node from its rail while disarmed | 0.094% | 0.096% |
| enable_phase: failing cases of 16 | 0 | 0 |
| tuning: band, overlap | 2218.4 to 2506.3 MHz, 21.5 MHz | 2289.4 to 2534.6 MHz, 22.0 MHz |
| tuning: smallest swing, bank stress | 0.669 V, 1.085 V | 0.676 V, 1.096 V |
| wakeup (code 4, 0.6 V): ready after enable | 98.9 ns | 98.5 ns |
| wakeup: ready less amplitude settled, less frequency settled | 87.2 and 88.0 ns | 92.2 and 93.2 ns |
| wakeup: final swing and frequency | 0.703 V, 2308.7 MHz | 0.693 V, 2358.1 MHz |
| wakeup: varactor gate level, bank stress | -1.43 mV, 1.431 V | 1.23 mV, 1.354 V |
| clock at code 0, 0.2 V: clk_out, divide error | 682.0 MHz, 85.3% | not run |

Every row these benches carry holds at both crossings but the divider's: the clock bench at ss,
1.08 V, 85 C reads 682.0 MHz at the band top, a divide error of 85.3%, the kit flop's failure
that clock_divider (out of reach) and divider_slow_hot record in the pending list. The tuning
band's low edge at ff, 1.08 V, 85 C is now 2289.4 MHz, 10.6 MHz inside the 2300 MHz limit (2299.9
MHz in the earlier crossing run, before the loads were drawn). The clock bench's clock_typical
row reads no value at ss, 1.08 V, 85 C, because the deck runs the centre code at the typical
supply only, as the specification gives that row at tt. The false alarm that the CI run found at
ss_cold (1.20 V, -40 C) in sample 3 did not appear at either crossing.

## CI run at c9260eb
With the block configurations and the core's own sign-off running beside the whole macro's, the
CI run on a clean clone with an empty HOME at c9260eb took 5194 s (87 minutes) on 8 cores, under
the 90-minute limit: building 47 s, testing 26 s, the whole macro 5116 s, and beside it the buffer
87 s, the comparator 929 s, the detector 299 s and the core 1458 s. The whole macro's benches used
about 34,870 CPU-s, as before. The buffer, comparator and detector ended SIGNOFF PASS again and
the core SIGNOFF OPEN (mirror_symmetry, pending).

The run exited 1. In the detector bench at ss_cold, mismatch sample 5 gave no figures: the
operating point of the enabled core, which the bench takes the tank common mode from, failed
dynamic gmin, true gmin and source stepping ("trouble with node xibias.ref", the bench's bias
mirror), so the six rows of that bench other than the false alarm had no value there and failed.
In the CI run at 9f116bc the same sample had converged. The detector and comparator netlists that
signoff extracted were the same in both runs, and the ss_cold sample 3 false alarm came back with
the same figures, but the core's extracted netlist differs from run to run (the two
configurations of one run give two orders of the same 434 devices from GDS files that differ only
in their time stamps), so a sample's seed draws its variation on other core devices each time.
The failing sample's own deck, rerun with its operating point alone, converged without KLU
(tank common mode 0.545 V) and failed again with it, the same KLU failure as the comparator's.
Two fixes were tried on decks of the bench and neither is in the product: the whole bench without
KLU failed the transient's own operating point, with the core left out, in sample 1 of another
extraction, and so did the bench with the default solver for the core's operating point and
`option klu` set in the control section before the transient. On the failing sample's own
deck with KLU, ngspice's transient operating point set by `optran 1 1 1 1n 200n 0` failed
("trouble with node tail_en"), `optran 1 1 1 10n 1u 0` failed as before, and `optran 0 0 0 1n
100n 0` gave no result within 300 s. The next step is an operating point for the core that does
not depend on the solver, for example the tank common mode from the core bench's own run at the
same corner and sample.

## Detector bench from a power-up
The detector bench solved two operating points: the enabled core's, for the tank common mode, and
the transient's own, with the extracted comparator's latch and the sample flop in both. Each
failed once in a CI run at ss_cold, mismatch sample 5 (the core's at c9260eb, the transient's at
9635aa7), with KLU, and the comparator bench had already found the extracted latch's operating
point failing every stepping method with KLU. The deck now runs in two passes. The first holds the
enabled core alone with its tank loads and solves its operating point with the default solver; the
latch and the flop are not in it. The second holds the detector, the comparator and the flop, raises
every source from 0 V over its first 2 ns, so that its operating point is the one with every node at
0 V, switches to KLU after its reset, and keeps its waveforms from 20 ns on, because det rises for
about 0.1 ns while the supplies come up. Its first event stays at 80 ns. One correction to the
notes of the run at c9260eb: `option klu` given before `reset` leaves ngspice on its default solver
(a two-line deck prints the solver it uses); only after the reset does it switch, so the attempt
recorded there as "default solver for the core, KLU for the transient" ran both on the default
solver.

With the comparator as it was, the new deck at ss_cold (signoff sim, five samples, all four blocks
extracted with wire resistance) gave the old deck's figures: idle margin 26.24 mV against 26.17 mV
at least, swing margin 37.16 mV, det 20.62 ns after arming, and the false alarm in sample 3. The off
currents changed, because the disarmed windows now read a state the bench reaches through a
transient rather than the operating point: 76 ns after the power-up the comparator's tail node,
which floated while disarmed, sat at 0.83 V against 1.05 V at the operating point, the comparator
drew 11.6 nA against 0.6 nA, and the detector's supply read -3.6 nA (a rerun of that sample's deck
to 78 ns, both ways). At ff_hot the comparator's supply fell from 140 to 96 nA over the first
disarmed window and again over the second; its figure, the worst window's mean, read 0.0990 to
0.1029 uA in five samples, against 0.0997 uA at most in the CI run at 9f116bc and the row's 0.1 uA.

## Comparator near vdd, and its tail held while disarmed
With the tank held at vdd the detector's outputs sit within 0.03 V of vdd, where the comparator's
input pair has little gain and the latch's own mismatch sets the offset. The comparator bench now
decides 20 mV of both signs at 0.03 V below vdd too, beside 0.1 and 0.3 V, and `--at drop_mid=0.03`
moves its threshold ramp there. Extracted offsets at 0.03 V below vdd, ten samples (signoff sim of
signoff/comparator.toml):

| Latch nMOS, pMOS; precharge | tt | ss_cold | ff_hot |
|---|---|---|---|
| 4/0.26, 2/0.26; 1/0.13 (before) | not run | -13 to 9 mV, one beyond the 20 mV ramp | not run |
| 8/0.52, 4/0.52; 1/0.5 | one beyond 20 mV | -7 to 19 mV | one beyond 20 mV |
| 16/1.04, 8/1.04; 1/0.5 | -7 to 15 mV | -5 to 9 mV | one beyond 20 mV |
| 16/1.04, 8/1.04; 1/0.13 | -15 to 5 mV | -9 to 5 mV | -17 to 7 mV |
| 16/0.26, 8/0.26; 1/0.13 (now) | -15 to 9 mV | -17 to 11 mV | -15 to 7 mV |

Each redraw orders the extracted devices anew, so a sample number draws on other devices in each
row. The sample beyond 20 mV in the second row had drawn 9.5 mV between the latch nMOS, 3.5
sigma at that size (read from ngspice's expanded listing of that sample). On schematics with
mismatch the precharge length narrowed the spread from 18 to 12 mV at 8/0.52, but the extracted
runs did not repeat it. The 1.04 um latch regenerates far more slowly than the 0.26 um one, as its gain over its gate
capacitance falls with the square of its length: in the detector bench both latch nodes then fell past the output buffers' threshold before
they parted, det rose for about 1.5 ns at every decision, and detector_false_alarm read 1 in all
15 samples. The latch is now four times as wide at its old length, which keeps its speed.

The comparator's off current was at the row's limit before any of this. At the operating point
with its inputs at vdd the schematic comparator draws 81 nA at ff_hot, 79 nA of it in the kit's
cells. After each disarm its tail node, left floating, climbed back to vdd through the pair's
subthreshold current, and the comparator drew 109 nA 35 to 55 ns after the disarm, 95 nA 75 to 95 ns
after and 87 nA 175 to 195 ns after (schematic at ff_hot, inputs at 1.2 and 1.17 V, clk running). Two
pMOS of 0.5/0.13 um, M13 and M14, one beside each half of the pair, now hold the tail at vdd while
arm is low: 89, 85 and 82 nA at the same times. Each sits in an n-well island of its own at least
2.28 um each way, because the kit's GDS reading takes a smaller island of n-well for a pnp, which
the layout comparison then found in place of the transistor.

With both changes the detector bench (signoff sim of signoff/mentank.toml, five samples at each of
tt, ss_cold and ff_hot, all four blocks extracted with wire resistance) ran every sample and met
every row: no false alarm in any of the 15 (ss_cold sample 3 included), idle margin 27.1 mV at
least, swing margin 35.5 mV at least, det 20.07 to 20.75 ns after arming, detector off current
0.0009 to 0.0226 uA, comparator off current 0.0019 to 0.0872 uA (ff_hot sample 4 the highest),
latch nodes 0.10% of vdd from their rails at most. With the tail held, the detector's disarmed
supply no longer reads below zero. The comparator's own bench (signoff sim of
signoff/comparator.toml, ten samples at each corner) made no wrong decision at any of the three
common modes, with thresholds at 0.2 V below vdd of -3 to 3 mV at tt and ss_cold and -7 to 3 mV at
ff_hot. The comparator grew to 45.2 x 53.2 um (2,406 um2), its latch column being 16 um tall.

## CI run at 58047de
The CI run on a clean clone with an empty HOME at 58047de exited 0 after 6290 s (105 minutes) on
8 cores: building 54 s, testing 31 s, the whole macro 6199 s, and beside it the buffer 92 s, the
comparator 1423 s, the detector 380 s and the core 1690 s. The buffer, comparator and detector
ended SIGNOFF PASS, the core SIGNOFF OPEN (mirror_symmetry) and the whole macro SIGNOFF OPEN, with
only the two divider rows failing, both pending. Every detector sample ran, and detector_false_alarm
read 0 in all 15.

The run is over the 90-minute limit. The whole macro's benches used 40,366 CPU-s against 34,870 at
c9260eb: the detector bench 8,421 (6,227 before), the wake-up bench's 16 runs 15,970 (14,602), the
clock bench 4,335 (3,898), the model 2,844 (2,187), the tuning bench 2,092 (1,835). The detector
bench alone, with nothing beside it, had made 7,448 CPU-s in the run recorded in "Comparator near
vdd"; the comparator's configuration beside the macro ran 1423 s against 929 s (its bench is 16%
longer and its latch wider). Benches that did not change also read 11 to 30% more CPU-s, so part
of the rise is the load of the configurations running beside each other on 8 cores. Not yet tried:
the configurations one after another with this detector bench, fewer detector samples, or a shorter
wake-up bench.

## Operating point of the mismatch wake-ups, and cheaper model decks
The project's CI run on a5cd993 exited 1 after 5387 s: in the dead-tank bench at ss_cold, mismatch
sample 5, ngspice ended "Transient op failed, timestep too small", so dead_tank_ready and
dead_tank_detector had no value there. The same sample had run in the CI run at 58047de; the
extracted core's device order differs from run to run (pending, extraction_order), so its draws
did too. It did not repeat here: the dead-tank deck's operating point alone, at ss_cold with this
extraction, converged for seeds 1 to 40, and for seed 5 with 60 random orders of the core's 434
devices (171 to 2309 Newton iterations each; in most the direct Newton gave up after its 1000 and
dynamic gmin stepping converged).

The enabled core's operating point that KLU failed in the CI run at c9260eb (a copy of that run's
deck) converged in 3.2 s with `.option gmin=1e-10` and in 8.4 s with `.option rshunt=1e12`. On the
dead-tank deck at ss_cold, sample 4, the shunt made the operating point take 18,965 Newton
iterations and about 190 s, against 1196 and about 11 s without it, so the wake-up and dead-tank
benches, the two whole-macro benches with mismatch, now raise gmin to 1e-10 S instead; that deck
then took 98.7 CPU-s against 109.3. With it, `signoff sim signoff/mentank.toml wakeup --corner
tt` gave ready at 98.55 ns as before, final frequency 2342.69 MHz against 2342.66, gate_mv +0.353
mV against -0.357 (the other gate is now the worse one by a few microvolts), and the residue
before the kick 71.6 mV against 65.1 (no row reads it; it grows from the enable step's imbalance),
against the CI run at 58047de. The dead-tank bench at ss_cold, five samples, kept ready and det
low, with an idle margin of 24.85 to 28.88 mV.

The model bench's AC deck (three sweeps of 2001 points) still used ngspice's default solver. With
KLU it took 23 CPU-s against 105 at tt, and every impedance agreed within 2e-7 of the default
solver's. The loop-gain bench, which uses the same deck, read 4.7365, 2.7037 and 4.3807 at tt,
ss_cold and ff_hot in about 9 CPU-s a corner, against 4.7367, 2.7041 and 4.3810 in about 57 in
the CI run at 58047de.

signoff starts a configuration's runs in the order of its rows, and the detector's fifteen runs
(430 to 750 s each) came last in the CI run at 58047de, so the run ended on them. The detector's
rows and the typical wake-up now come first among the project's rows. Replaying that run's
durations on 8 slots in both orders (a short script outside the project) gives 6066 s against
6227 s.

Tried and not kept: the detector bench with its step limit at 200 ps instead of 20 ps, so that
the windows without swing take longer steps, took 443 CPU-s against 561 at tt, sample 1, with the
margins within 0.2 mV and det's delay the same, but comparator_off_ua read 0.0099 uA against
0.0055, a step-size effect on a row that reads 0.087 uA of its 0.1 uA at ff_hot.

## CI run at 24dd6c3
The CI run on a clean clone with an empty HOME at 24dd6c3 exited 0 after 5176 s (86 minutes) on
8 cores, under the 90-minute limit and near three times the 30-minute aim: building 44 s, testing
26 s, the whole macro 5101 s, and beside it the buffer 82 s, the comparator 1173 s, the detector
257 s and the core 1427 s. The buffer, comparator and detector ended SIGNOFF PASS, the core
SIGNOFF OPEN (mirror_symmetry) and the whole macro SIGNOFF OPEN, with only the two divider rows
failing, both pending. All 15 wake-up and 15 dead-tank samples ran.

The whole macro's benches used 34,945 CPU-s against 40,366 at 58047de: the wake-up bench 14,216
(15,970), the detector bench 7,119 (8,421), the clock bench 3,849 (4,335), the model 1,897
(2,844, its AC deck now on KLU), the tuning bench 1,850 (2,092), the dead-tank bench 1,622
(1,756) and the loop-gain bench 27 (212). Benches whose decks did not change fell by 3 to 12% as
well, so part of the fall, like part of the rise before it, is the machine's load rather than the
decks. The wake-up bench's 16 runs remain 41% of the CPU time.

## Band edges with the passives crossed against the transistors
Each band edge was budgeted at its own locked corner, where the MIM corner comes paired against
the transistors: high MIM capacitance (cap wcs) with slow transistors at ss_cold, low (cap bcs)
with fast ones at ff_hot. There the MIM and MOS shifts partly cancel. Crossed, they add, and no
code covered the band. `signoff/crossed.toml` runs the tuning bench at the four crossed corners,
with res and cap wcs at ff, 1.32 V, 85 C and at tt, and with res and cap bcs at ss, 1.08 V,
-40 C and at tt. On the circuit of the CI run at 24dd6c3 (core, buffer, detector and comparator
extracted with wire resistance) it gave:

| Corner | Code 0 at 0.2 V | Code 7 at 1.0 V | Smallest overlap | Smallest swing |
|---|---|---|---|---|
| ff, 1.32 V, 85 C, wcs | 2430.0 MHz, missed | 2170.3 MHz | 14.2 MHz | 0.695 V |
| ss, 1.08 V, -40 C, bcs | 2618.7 MHz | 2350.1 MHz, missed | 31.9 MHz | 0.892 V |
| tt, wcs | 2475.8 MHz, missed | 2202.9 MHz | 20.4 MHz | 0.787 V |
| tt, bcs | 2568.9 MHz | 2315.1 MHz, missed | 26.9 MHz | 0.825 V |

Each corner's range was about 260 MHz wide. At fixed transistors the MIM corner moved the whole
range by about 90 MHz (code 0 at 0.2 V at ff: 2430.0 MHz with wcs MIMs, 2519.6 MHz with bcs MIMs
in the CI run), most of it through the 1.46 pF centring MIMs, which do not tune. The range had
to reach about 70 MHz higher at the fast corner and 50 MHz lower at the slow one.

The tuning part now carries more of the tank and the fixed part less. The bank MIMs and switches,
the varactors and their gate MIMs are 1.55 times as large (bank LSB 112 fF differential,
varactors 201.5 um, gate MIMs 3.88 pF), and the centring MIMs shrank from 31.2 to 25.8 um square
(1.46 to 1.00 pF a side). The gate filter resistors went from 3 to 1.9 kohm, so that each gate
still settles with a time constant of about 9 ns after the enable step against its larger
capacitance. The sizes were first tried on the old extraction with the devices scaled in place
(25.6 um centring MIMs: 2533.8 MHz at ff wcs, 2287.2 MHz at ss bcs), then drawn. The first
drawing, with the varactors in 26 fingers of 7.75 um and 26 um centring MIMs, gave 2516.1 and
2278.7 MHz there. The tuning gain bench on it stopped at tt and ss_cold (below). The varactors
then went to 35 fingers of 5.76 um for their Q (2512.9 and 2275.0 MHz), and the centring MIMs to
25.8 um to even out the two edges' margins. That drawing made CI too slow (CI run at addc06d),
because each varactor finger runs the kit's non-quasi-static model, so the varactors went back to
26 fingers of 7.75 um. The final drawing gives the following (`signoff sim` of the tuning bench in
both configurations, extracted, no mismatch).

| Corner | Code 0 at 0.2 V | Code 7 at 1.0 V | Smallest overlap | Smallest swing | Bank stress |
|---|---|---|---|---|---|
| tt | 2611.5 MHz | 2192.0 MHz | 37.1 MHz | 0.755 V | 1.208 V |
| ss_cold | 2628.6 MHz | 2171.4 MHz | 39.4 MHz | 0.789 V | 1.116 V |
| ff_hot | 2592.0 MHz | 2212.8 MHz | 31.7 MHz | 0.688 V | 1.332 V |
| ff, 1.32 V, 85 C, wcs | 2521.4 MHz | 2107.6 MHz | 22.9 MHz | 0.652 V | 1.334 V |
| ss, 1.08 V, -40 C, bcs | 2706.8 MHz | 2281.9 MHz | 50.3 MHz | 0.837 V | 1.104 V |
| tt, wcs | 2575.8 MHz | 2139.9 MHz | 32.5 MHz | 0.734 V | 1.208 V |
| tt, bcs | 2649.6 MHz | 2248.1 MHz | 42.0 MHz | 0.775 V | 1.209 V |

The tuning gain rose with the varactor, to 135 and 99 MHz/V in codes 0 and 7 at tt. The tuning
bench at the crossings of `make crossings` (tuning_ss_85 and tuning_ff_108), on the final drawing,
gave 2151.3 to 2615.0 MHz at ss, 1.08 V, 85 C (overlap 35.1 MHz, swing 0.602 V) and 2221.7 to
2609.2 MHz at ff, 1.08 V, 85 C (34.9 MHz, 0.633 V).

The tuning gain bench reads the varactor's Q from the ratio r of the gates' differential voltage
to the tank's, with 1/r - 1 = C_v/C + R G + j(w R C_v - G/(w C)) for a varactor of admittance
G + jwC_v behind the gate MIM C and any series resistance R above the probe. The gate nets took
their names at the varactor gates, so the 1.1 to 1.3 ohm of gate wiring from each MIM's bottom
plate down to the gates lay above the probe, where it reads as a negative loss. With the first
drawing's larger varactor that term outgrew the varactor's own loss at the ends of the range, and
the measure refused the run ("gain, not loss"). A label now names each gate net at its MIM's
bottom plate, so the gate wiring counts as the varactor's own. The lag along the tank bus from
the coil pins to the gate MIM's top plate (2.5 mrad at ss_cold, 1.0 V, on the first drawing) is
still read against the coil pins and keeps the figure slightly optimistic. On the old circuit
with only the label added (a scratch copy at 0d82f74), the lowest Q at ff_hot read 5.79 at 0.3 V,
against the 7.70 of the old probe. The 35-finger drawing read 5.69 at ff_hot, and the final one
reads 5.49 at ff_hot (0.3 V), 5.69 at tt and 5.58 at ss_cold, against the row's 5: the wider
fingers' gate resistance costs about 4%.

At ss_cold the core's loop gain at its DC point fell from 2.70 to 2.52 (code 4, model bench) and
its kicked start-up took 10.4 ns against 9.2 ns, so the model's transient ended before the swing
had settled and the model gave no start-up or phase-noise figure there. The transient now runs
36 ns instead of 30, which leaves its last two 10 ns windows after the start-up. The model bench
then gave phase noise of -120.5, -125.2 and -118.6 dBc/Hz at tt, ss_cold and ff_hot (ss_cold on
the second drawing) and a start-up error of 0.57% at tt.

Other figures, each from `signoff sim` of one bench without mismatch on the 35-finger drawing,
with the final drawing's in brackets where it was run: the wake-up at tt gave ready at 98.55 ns,
gate_mv -0.79 mV and 2321.1 MHz at code 4, 0.6 V; at ff_hot ready at 98.39 ns (98.39) and gate_mv
+1.28 mV (+0.91). Its bank stress over the wake-up rose to 1.559 V at tt and 1.624 V at ff_hot
(1.625), against the kit's 1.65 V (1.616 V before, at 22d6a2d), because the larger
bit-2 MIMs couple more of the common-mode step at enable onto the on bit's nodes, which reach
-0.37 V at tt. Power-down current at ff_hot is 1.104 uA (1.078 before) and active power at tt
4.73 mW; the core's off current at ff_hot 0.330 uA; core_swing 0.691 V at ff_hot. The clock bench
on the first drawing read clk_out 523.8 MHz at the band top at ss_cold, a divide error of 150.01%
against the listed 150.41%, and at tt 1160.6 MHz at code 4, 0.6 V, with a divide error of 0.054%
at the band top, 2.61 GHz; the kit flop alone, Q_N to D on an ideal clock, divided correctly up
to 3.0 GHz at tt (a scratch run of the divider toggle deck). mirror_symmetry still reads 4.104 fF.

## CI run at addc06d
The CI run on a clean clone with an empty HOME at addc06d, the 35-finger drawing, exited 1 after
7460 s (124 minutes): the whole macro took 7341 s, and beside it the buffer 123 s, the comparator
1704 s, the crossed configuration 2168 s, the detector 413 s and the core 1915 s. Four wake-up
samples at ss_cold passed the wake-up bench's default 30 minutes and the clock bench's tt run its
45 minutes, so seven rows had no value there. Every row that had values was met but the two
divider rows, which are pending; crossed ended SIGNOFF PASS.

Configurations whose circuits did not change ran 45 to 60% longer than in the CI run at 24dd6c3
(the comparator 1704 s against 1173 s, the detector alone 413 s against 257 s), so the machine
was slower, and the change added CPU time of its own: the crossed configuration's whole tuning
bench at four corners (3142 CPU-s, which kept two cores busy beside the macro for 36 minutes), 18
more varactor fingers on the kit's non-quasi-static model (about 8% on a tuning run), and a model
transient 6 ns longer. The crossed configuration now runs only the band's two edge points (about
390 CPU-s for its four corners) and its whole tuning bench moved to `make crossings`; the
varactors went back to 26 fingers; the wake-up bench's time-out is 45 minutes and the clock
bench's 60, so that a slow machine does not void their runs.

## CI run at e26b91c
The CI run on a clean clone with an empty HOME at e26b91c (26 varactor fingers, the crossed
configuration on the band's edges alone, the detector bench at reltol 1e-3) exited 1 after 6444 s
(107 minutes): building 66 s, testing 50 s, the whole macro 6321 s, and beside it the buffer 121 s,
the comparator 1742 s, the crossed configuration 308 s (SIGNOFF PASS, 431 CPU-s), the detector
406 s and the core 1932 s. The whole macro's benches used 41,798 CPU-s: the wake-up bench 19,773
(all sixteen runs finished, the longest 1675 CPU-s), the clock bench 5,230, the detector bench
4,419, the tuning bench 2,678 and the model 2,589. The clock bench's 3 runs and the wake-up
bench's 16 took 36 to 39% more CPU-s than in the CI run at 24dd6c3. Between the two the core's
bank, varactors and centring MIMs changed, with the same device and finger counts, and the
comparator's configuration, whose circuit did not change, took 1742 s against 1173 s, so most of
the rise is the machine's. Every row with values was met but the two divider rows, which are
pending; seven detector rows had no value at two samples (below).

## Detector bench at a looser relative tolerance
The whole macro's detector bench (925 ns of a 2.4 GHz drive, fifteen mismatch runs) ran at the
configuration's relative tolerance of 1e-4, while the whole-macro benches run at 1e-3. Its runs
were the second largest CPU cost of CI after the wake-up bench: 7,119 CPU-s in the CI run at
24dd6c3 and 10,941 at addc06d. Copies of two runs of the CI run at addc06d (the bench's deck is
the same at both commits), each run once at 1e-4 and once at 1e-3 by bare ngspice, one beside
the other:

| Figure | ff_hot, sample 1, 1e-4 | 1e-3 | ss_cold, sample 1, 1e-4 | 1e-3 |
|---|---|---|---|---|
| ngspice analysis time | 404.6 s | 224.5 s | 774.5 s | 387.1 s |
| idle_margin_mv | 29.886 | 29.970 | 26.394 | 26.463 |
| swing_margin_mv | 42.965 | 42.736 | 38.790 | 38.615 |
| threshold_low_vref_mv | 232.507 | 232.310 | 227.422 | 227.629 |
| det_high_ns | 20.076 | 20.079 | 20.744 | 20.745 |
| det_idle_high | 0 | 0 | 0 | 0 |
| off_ua | 0.02090 | 0.02085 | 0.005630 | 0.005634 |
| latch_mid_pct | 0.0658 | 0.0644 | 0.0908 | 0.0939 |
| comparator_off_ua | 0.08734 | 0.08715 | 0.00114 | 0.00166 |

The 1e-4 runs gave the CI run's figures exactly. The largest move is comparator_off_ua at
ss_cold, 0.0005 uA against its 0.1 uA limit; at ff_hot, where it lies near the limit, it moved by
0.2%. An earlier try at a 200 ps step limit had moved it from 0.0055 to 0.0099 uA at tt (above),
so the step limit stayed at 20 ps and the bench set reltol to 1e-3 alone.

The CI run at e26b91c took the bench at 1e-3. Its fifteen runs used 4,419 CPU-s, but tt samples
3 and 4 stopped early, with "Timestep too small" at 195.6 and 475.6 ns, as arm
rose, with the trouble at an inner node of the detector's vss wiring (xdet.vss__label3xt6), so
the seven detector rows had no value there. Copies of the two decks, run by bare ngspice, failed
at the same time point, and also with itl4 raised to 100, with gmin at 1e-10, and with both. At
reltol 5e-4 and 3e-4, at 1e-3 with trtol 1, and at 1e-3 with trapezoidal integration both ran
through. The bench now runs at 5e-4, the loosest of these with the configuration's gear
integration. The copies' figures at tt, from the same decks and the bench's post script (each run
once, up to ten runs sharing the eight cores, so the times compare only roughly):

| Figure | Sample 3, 1e-4 | 3e-4 | 5e-4 | 1e-3, trap | Sample 4, 1e-4 | 3e-4 | 5e-4 | 1e-3, trap |
|---|---|---|---|---|---|---|---|---|
| ngspice analysis time, s | 740.6 | 499.5 | 461.5 | 327.2 | 734.6 | 518.5 | 470.6 | 336.5 |
| idle_margin_mv | 30.563 | 30.882 | 30.836 | 30.630 | 32.696 | 32.723 | 32.986 | 32.363 |
| swing_margin_mv | 45.104 | 45.007 | 44.934 | 45.313 | 41.705 | 41.606 | 41.533 | 41.890 |
| threshold_low_vref_mv | 223.811 | 224.032 | 224.016 | 223.421 | 230.485 | 230.720 | 230.722 | 230.089 |
| det_high_ns | 20.265 | 20.266 | 20.266 | 20.266 | 20.272 | 20.273 | 20.273 | 20.273 |
| det_idle_high | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| off_ua | 0.000871 | 0.000907 | 0.000899 | 0.000877 | 0.000926 | 0.000840 | 0.000918 | 0.000900 |
| comparator_off_ua | 0.00613 | 0.00629 | 0.00578 | 0.00622 | 0.00545 | 0.00578 | 0.00538 | 0.00609 |

At 5e-4 the margins and thresholds lie within 0.3 mV of 1e-4 and det's delay within 2 ps.

## CI run at 54f1ac2
The CI run on a clean clone with an empty HOME at 54f1ac2 (the detector bench at reltol 5e-4)
built in 79 s and tested in 45 s; its sign-off stage began at 22:49 and, 108 minutes later, was
still running: the buffer had ended in 135 s, the comparator in 2139 s (1742 s at e26b91c), the
crossed configuration in 294 s, the detector in 447 s and the core in 2500 s, and the whole
macro was in its detector runs and its clock bench, whose tt run had taken 2820 s of its 60
minutes (the ss_cold run ended at about 2950 s with 2617 CPU-s, against 2011 at e26b91c, and
the tt run after 3251 s with 2927 CPU-s, against 2155). The detector's five tt samples had ended, samples 3 and 4 with the figures of their
copies at 5e-4 above (idle margins 30.8358 and 32.9859 mV). The same decks ran slower than in the CI
run at e26b91c (the comparator's configuration, unchanged, 23% longer), and the first minutes of
the stage shared the cores with two reference runs of the detector decks at 1e-4 (above). With
the typical wake-up, the dead-tank, core, tuning-gain and enable-phase benches still to run, it
would end over the 120-minute landing limit; it was not finished, and its figures are not in the
tables (ci_time, pending). The wake-up bench's 16 runs are 47% of the
whole macro's CPU time, and its sequencer and divider run as the kit cells' transistor netlists;
that is where a further cut would come from.

## Sequencer co-simulated in the whole-macro wake-ups
The CI run at 54f1ac2 did not end within the 120-minute landing limit. In the wake-up bench, whose
16 runs were 47% of the whole macro's CPU time, the sequencer's 428 transistors were 41% of the
macro's 1,039, evaluated at every 5 ps step of the 2.4 GHz tank although they switch only at
the 100 MHz clk_ref edges. Copies of the typical wake-up of the CI run at e26b91c (130 ns), run
by bare ngspice on this machine, found no cheaper setting of the solver that kept the figures
(five copies side by side; ready and final frequency against the same run at the bench's own
settings):

| Setting | CPU-s | Time points | Newton iterations | ready_ns | final_mhz | gate_mv |
|---|---|---|---|---|---|---|
| bench's own (gear, reltol 1e-3) | 1288 | 24,157 | 91,715 | 98.5513 | 2324.90 | -0.767 |
| reltol 2e-3 | 1125 | 20,263 | 76,811 | 98.5506 | 2321.97 | -0.534 |
| trtol 10 | 1216 | 21,937 | 83,883 | 98.5506 | 2323.44 | -0.648 |
| trapezoidal | 1365 | 23,912 | 99,156 | 98.5499 | 2329.01 | -0.722 |
| step limit 20 ps | 1383 | 23,455 | 93,924 | 98.5500 | 2324.46 | -0.800 |

The step is set by the truncation error, not by the 10 ps limit, and the looser tolerances move
the frequency by 1.5 to 3 MHz for a sixth of the time at most. On a copy with the sequencer's
logic co-simulated, abstol 1e-9 and vntol 1e-5 cut the Newton iterations by 1 to 2.5% only.

The wake-up and dead-tank benches now include benches/sequencer_cosim.inc in place of the gate
netlist's transistors: the ten flops and the next-state logic run as the gate netlist on the
kit's Verilog cell models in Icarus, through d_cosim, and the five cells that drive tail_en,
buf_en, det_arm, div_run and ready stay the kit's transistor netlists, with the inputs that the
gate netlist gives them. clk, en and det carry the Liberty pin capacitance of the flop and gate
inputs that left the netlist, as kit MIMs. make sequencer checks that the view's cells are the
gate netlist's (mentank/cosim_view.py). The power bench keeps the whole transistor netlist,
whose leakage is part of the power-down current, and so does the enable-phase bench, whose
reset synchroniser race is the point of it. The clock bench took the view at first, but its tt
run holds two transients, and in the CI run at cc78987 the second one stopped at once with
"mismatched XSPICE/co-simulator input counts: 3/0": d_cosim starts Icarus once in an ngspice
run. clock_typical and the tt clock_divider run had no value, and the clock bench went back to
the whole transistor netlist.

Two findings on the way. With XSPICE devices in a deck, ngspice cuts trtol from 7 to 1 ("Reducing
trtol to 1 for xspice 'A' devices" in the run log); the view sets xtrtol to 7, so the analog
time steps stay those of the transistor benches (24,175 time points against 24,157). And d_cosim's
output delay defaults to 1 ns, against about 0.25 ns of a kit flop's clock-to-Q with its loads:
with the default, ready rose 0.77 ns later than with the transistor netlist (99.3256 against
98.5513 ns). The view sets 250 ps.

The typical wake-up (130 ns) on one extraction of the macro, run once with each sequencer, the
co-simulated one through `signoff sim signoff/mentank.toml wakeup --corner tt --samples 0` and the
transistor one from a copy of the same run folder with the gate netlist put back, final values
over 20 ns:

| Figure | Transistor sequencer | Co-simulated sequencer |
|---|---|---|
| CPU-s (runs sharing the cores) | 1145 | 849 |
| ready_ns | 98.5513 | 98.5792 |
| ready_after_amplitude_ns | 91.3220 | 91.3499 |
| ready_after_frequency_ns | 92.2816 | 92.3095 |
| final_swing_v | 0.787065 | 0.787066 |
| final_mhz | 2324.96 | 2324.96 |
| gate_mv | -0.777 | -0.528 |
| bank_stress_v | 1.55935 | 1.55935 |
| margin_first_sample_mv | 144.245 | 139.976 |

The analog figures agree to the last digit; ready moves by 28 ps, and with it the eight tank
cycles that gate_mv averages and the instant of the first margin sample.

Three more cuts came with it. The wake-up run ends at 118 ns, as the clock bench's do, and its
final values are the means over the last 12 ns (about 28 tank cycles); ready comes 98.4 to 98.9
ns after en, about 103 ns into the run, at every corner and sample of the CI run at e26b91c, so
the window lies after ready. The core's swing bench runs at reltol 1e-3 as the tuning benches
do: a copy of its ss_cold run of the CI run at e26b91c took 588 CPU-s (1191 in that run at 1e-4)
and moved the smallest swing from 0.787762 to 0.787434 V and the four frequencies by 1.7 MHz or
less. The detector bench stops at 560 ns: its two stepped windows from 560 to 925 ns gave only
the threshold's slope against vref, which no row reads; `make detector-threshold` runs them. Its
nominal tt run through `signoff sim` took 288 CPU-s and gave the margins of the mismatch
samples (idle 31.7 mV, swing 43.9 mV, det 20.27 ns after arm). The threshold moved by -0.10 to
-0.25 mV per mV of vref over the samples of the CI run at e26b91c.

Two tries were left out. The core enable bench at reltol 1e-3 saved a third of a run (405
against 597 CPU-s on a copy of its ss_cold run) but moved tail_ma from 2.339 to 2.371 mA. The
comparator bench at reltol 1e-3 halved a run (51 against 92 CPU-s on a copy of its ss_cold
sample 1, the same 14 decisions), but in `signoff sim signoff/comparator.toml comparator`, 6 of
its 30 runs stopped with too small a time step at node clk; it stays at 1e-4.

## CI run at cc78987
The CI run on a clean clone with an empty HOME at cc78987 (the sequencer co-simulated in the
wake-up, clock and dead-tank benches) exited 1 after 5486 s (91 minutes): building 70 s, testing
39 s, the whole macro 5368 s, and beside it the buffer 126 s, the comparator 1799 s (1742 s at
e26b91c), the crossed configuration 284 s (SIGNOFF PASS), the detector 427 s and the core 1124 s
(1932 s at e26b91c; its core bench 1418 CPU-s against 2749). The whole macro's benches used
35,311 CPU-s against 41,798 at e26b91c: the wake-up bench 13,656 (19,773; longest run 1075
CPU-s), the detector bench 3,893 (4,419 at reltol 1e-3 and 925 ns), the clock bench 4,055 with its
tt run cut short. The clock bench's tt run stopped its second transient at once (above), so
clock_typical and the tt clock_divider run had no value, and the whole macro's sign-off read
SIGNOFF FAIL. Every other row with values was met but the pending divider_slow_hot (100.028%)
and mirror_symmetry (4.104 fF). Ready came 98.49 to 98.75 ns after en at every corner and
sample, the final swing was 0.701 V or more and wakeup_gate lay within -2.33 to 1.30 mV.

## CI run at 47b0be4
The CI run on a clean clone with an empty HOME at 47b0be4 (the clock bench back on the whole
transistor sequencer) exited 1 after 6566 s (109 minutes): building 71 s, testing 54 s, the whole
macro 6434 s, and beside it the buffer 117 s, the comparator 1985 s, the crossed configuration
300 s, the detector 560 s and the core 1500 s. The whole macro's benches used 41,586 CPU-s: the
wake-up bench 15,401, the clock bench 6,882 (its tt run, two wake-ups with the transistor
sequencer, 2899 CPU-s, which ran about 48 minutes), so the clock runs ended late and the core,
tuning-gain and enable-phase runs after them. The power bench's tt run passed its default
30-minute time-out, so active_power and the tt powerdown_every_corner run had no value; the
bench now has 45 minutes, and the CI run at 207ea17 passed in 5979 s. Every other row with values was met
but the pending clock_divider (150.029% at ss_cold) and divider_slow_hot (100.028%).

## Run order and time-outs
The CI runs at caffa0b, ee839df, b2c4ae5 and 9a5e3f3 in this and the next sections were made on
commits that did not land, and their changes were committed again under other hashes: caffa0b's
in "Comparator: substrate tie between the latch nMOS", ee839df's in "Run order longest first,
longer time-outs for the model, tuning and clock benches", b2c4ae5's and 9a5e3f3's in "Detector
followers and buffer first stage on the quasi-static model, 1 Tohm node shunts". The latchup rows came before all of them and were in none of those runs.

The CI run on a clean clone with an empty HOME at caffa0b exited 1 after 8155 s (136 minutes):
the clock bench's tt run passed its 60-minute time-out and the model bench's tt command its 30
minutes, and every other row with values was met but the pending clock_divider (at ss_cold) and
divider_slow_hot. Run alone on
the same machine afterwards, the two took 55.4 and 27.5 minutes. The whole macro's spec stage
kept eight runs going until its last quarter hour, so it was bound by CPU time. Replayed on 8
slots with each run's wall time from that run (a short script outside the project), the runs end
at 7695 s in the order that signoff used; with the project's rows ordered so that their longest
runs start first (the typical wake-up, the core and tuning-gain benches, the detector, the enable
phase, then the short runs), at 7457 s; with every run sorted longest first, at 7452 s. The
included specification's rows always start first. The project's rows now come in that order, and
the rest is CPU time.

The same machine ran a 140 ns slice of the detector bench's tt deck (its nominal run of `signoff
sim` at caffa0b) by bare ngspice, one copy alone and then eight and ten copies side by side:

| Copies | CPU-s each | Wall time |
|---|---|---|
| 1 | 70.9 | 71 s |
| 8 | 88.3 to 91.6 | about 92 s |
| 10 | 90.0 to 92.4 | 120 s |

So a run costs about a quarter more CPU time when eight run at once, and ten runs on eight cores
do no more work than eight. The detector's tt runs took 517 to 556 CPU-s in that CI run, and its
nominal tt deck 344 CPU-s alone later the same day (384 CPU-s at 207ea17, before the comparator's
axis tie, run beside it), so the tie did not slow the detector; the rest of the difference is the
machine's speed over the day. The clock bench's time-out is now 90 minutes and the model bench's
45, so that a slow machine does not void their tt runs; neither changes a figure.

## CI run on the slowest day (ee839df)
The CI run on a clean clone with an empty HOME at ee839df (the order and time-outs above) exited 1
after 9120 s (152 minutes): building and testing 243 s, then the buffer 247 s, the comparator
2913 s (2543 s at caffa0b, same layout), the crossed configuration 432 s and the detector 776 s,
each SIGNOFF PASS, the core 1916 s, OPEN on the pending mirror_symmetry alone, and the whole
macro 8875 s, SIGNOFF FAIL with 49 of 56 items passed. The tuning bench's ss_cold run passed its
default 30 minutes with 17 of its 19 points written (the whole run took 1327 CPU-s at caffa0b),
so tuning_low_edge, tuning_high_edge, tuning_overlap, swing and bank_stress had no value there;
the bench now has 45 minutes. Every row with values was met but the pending clock_divider
(150.045% at ss_cold) and divider_slow_hot (100.028%). Under its 90 minutes the clock bench's tt
run used 3722 CPU-s and gave clock_typical 1162.5 MHz and a divide error of 0.036%; under its 45
the model's tt command gave phase noise -120.4 dBc/Hz, model_startup 0.64% and model_amplitude
0.78%. The whole macro's benches used 58,726 CPU-s against 51,810 at caffa0b, the wake-up bench
21,416 against 18,314, so the machine was slower again. With the new order, eight runs were going
until the last 290 s of the whole macro's 8787 s spec stage. At that day's speed the sign-off's
CPU time alone, spread over eight cores, is over the 120-minute landing limit in any order.

## Detector followers on the quasi-static model
After the CI run at ee839df, copies of the typical wake-up run folder (`signoff sim
signoff/mentank.toml wakeup --corner tt --samples 0`, all four blocks extracted with wire
resistance) were run for their first 25 ns by bare ngspice with `rusage all`, once as drawn and
once with rfmode=1 taken off the devices of one or more blocks in the extracted netlist (the
CPU-s with one to eight copies sharing the machine, so the time points are the firmer measure):

| RF model on | CPU-s | Accepted time points | Rejected time points | Newton iterations |
|---|---|---|---|---|
| varactors, buffer first stage, detector followers (as drawn then) | 125.5 | 3719 | 553 | 14,048 |
| varactors and buffer first stage | 99.7 | 2812 | 216 | 10,448 |
| varactors and detector followers | 127.3 | 3701 | 532 | 13,812 |
| detector followers alone | 133.2 | 3780 | 543 | 14,062 |
| buffer first stage alone | 100.1 | 2859 | 234 | 10,638 |
| varactors alone | 89.1 | 2577 | 4 | 8,840 |
| none | 73.6 | 2562 | 0 | 8,793 |

The cost of a device on the kit's RF model is not its own evaluation but the time steps it
forces: the non-quasi-static charge of a device that switches on and off every tank cycle (the
peak followers conduct near the peaks, the buffer's first stage is an inverter) is rejected by
the truncation test hundreds of times, while the 52 varactor fingers, which never turn off, cost
their evaluation alone. The same copies with chgtol 1e-12 or 1e-11, abstol 1e-10, vntol 1e-5,
itl4 40 or trtol 10 took the same steps; trtol changed nothing at all, as with XSPICE devices in
the deck ngspice takes xtrtol, which the view sets.

The design review asked for the RF model on the varactors, whose loss it carries, and kept the
pairs and bank switches off it, where its effect was about 1% of the tank loss. The followers
were put on it when the detector was drawn, because their gates sit on the tank; the buffer's
first stage because it made the edge at ss_cold, a limit of the specification, 11 ps slower on
the schematic buffer of 51 fingers. The
followers M8 to M11 now use the quasi-static model, as the pairs do, and so does the buffer's
first stage (next section). Both ways, on the same build (`signoff sim signoff/mentank.toml detector --corner
tt,ss_cold,ff_hot --samples 0` and `signoff sim signoff/mentank.toml wakeup --corner tt --samples
0`, extracted, runs sharing the machine):

| Figure | RF model | Quasi-static |
|---|---|---|
| detector idle margin, tt / ss_cold / ff_hot | 31.974 / 28.021 / 34.542 mV | 31.805 / 27.613 / 34.511 mV |
| detector swing margin, tt / ss_cold / ff_hot | 43.860 / 39.075 / 38.727 mV | 44.487 / 39.652 / 39.251 mV |
| det after arm, tt / ss_cold / ff_hot | 20.264 / 20.712 / 20.070 ns | 20.267 / 20.712 / 20.071 ns |
| detector off current, ff_hot | 0.0215 uA | 0.0211 uA |
| detector bench CPU-s, tt / ss_cold / ff_hot | 252 / 310 / 205 | 432 / 238 / 150 |
| wake-up at tt: ready | 98.577 ns | 98.579 ns |
| wake-up at tt: ready less amplitude settled | 91.558 ns | 91.344 ns |
| wake-up at tt: final swing | 0.7873 V | 0.7841 V |
| wake-up at tt: final frequency | 2324.9 MHz | 2319.7 MHz |
| wake-up at tt: varactor gate at ready | -0.549 mV | -0.865 mV |
| wake-up at tt: CPU-s | 793 | 500 |

The margins move by 0.6 mV or less against their 20 mV bar. The quasi-static model gives the
followers about 10 fF more differential capacitance while they conduct, so the running tank is
5.2 MHz (0.22%) lower: pessimistic for the band's top and for clock_typical's lower bound,
optimistic by as much for the band's bottom, whose margin was 87 MHz in the CI run at e26b91c.
The detector bench's tt run took more Newton iterations on the quasi-static model (268,984
against 152,415, with 29,347 time points against 45,271, rerun by bare ngspice with `rusage
all`), so that bench is not cheaper as a whole; the whole-macro benches, which run the followers
for every tank cycle after arming, are.

## Buffer first stage on the quasi-static model
The CI run on a clean clone with an empty HOME at b2c4ae5 (the followers above) exited 1 after
4862 s: every configuration but the whole macro's as before (the buffer 132 s, the comparator
1800 s, the crossed configuration 262 s and the detector 142 s, SIGNOFF PASS; the core 919 s,
OPEN on the pending mirror_symmetry), and the whole macro SIGNOFF FAIL with 52 of 56 items, the
two pending divider rows and phase_noise and model_amplitude, which had no value at ss_cold: the
model's DC sweep there did not finish within the bench's 45 minutes. Its first point with the
tail at 0.2 V failed both gmin methods and went on to source stepping, where a copy of the deck
with the followers back on the RF model passed the same sweep in under 90 s. The disarmed
detector in the model's tank loads holds its follower drains between off devices; the DC deck
now puts 1 Tohm on every node (`rshunt`, as the model's wake-up deck already did), and the copy
with it passed the sweep in under 100 s with every current within 1.5 uA of the RF-model copy's
(largest 141 mA). The detector bench's typical run, which took 432 CPU-s against 252 on the RF
model, had the same cause: a bare ngspice copy took 268,984 Newton iterations for 29,347 time
points, and with the shunt 74,765 for 28,740, in 96 CPU-s against 287 for the RF-model copy.
Its margins and det time agree to 0.001 mV and 0.0001 ns; the off currents it reads rise by
0.16 nA (detector) and 0.43 nA (comparator) through the shunts. The bench now holds the shunt.

Every other bench ran. The whole macro's benches used 26,405 CPU-s as CI printed them (the model
bench's 1,435 hold its ss_cold command only up to the last log it wrote), against 41,586 at 47b0be4 on a machine as fast (the buffer's
configuration took 132 s against 117 s there): the wake-up bench 9,691 against 15,401, the clock
bench 3,724 against 6,882. Figures moved as above: clock_typical 1159.87 MHz (1162.5 MHz at
ee839df), the smallest detector swing margin 33.8 mV at ff_hot sample 4.

The buffer's first stage (M1, M2 and the dummy side's M11, M12) was on the RF model for its
edge: on the schematic buffer of 51 fingers the RF model made the rising edge at ss_cold 11 ps
slower. On the drawn buffer of 2 fingers it is the other way round. `signoff sim
signoff/buffer.toml buffer --corner ss_cold,tt,ff_hot` on the extracted buffer, both ways, in a
scratch copy of the tree:

| Figure, ss_cold / tt / ff_hot | RF model | Quasi-static |
|---|---|---|
| rising edge | 25.165 / 15.866 / 13.944 ps | 27.638 / 16.124 / 14.173 ps |
| falling edge | 22.730 / 15.774 / 13.551 ps | 23.306 / 15.900 / 13.668 ps |
| shortest low phase | 0.24099 / 0.22786 / 0.23528 ns | 0.24889 / 0.22836 / 0.23572 ns |
| phase margin | 82.2 / 87.8 / 90.3 deg | 83.7 / 88.6 / 90.8 deg |
| self-bias settling | 6.014 / 6.038 / 5.478 ns | 6.014 / 5.998 / 5.502 ns |

The quasi-static model gives the slower edges, so the buffer's edge rows are judged on the
pessimistic side (27.6 ps against the 30 ps limit at ss_cold), and `signoff run
signoff/buffer.toml` passed on it. The typical wake-up with both the followers and the buffer's
first stage on the quasi-static model (`signoff sim signoff/mentank.toml wakeup --corner tt
--samples 0`, the same scratch copy, beside the CI run) took 414 CPU-s and gave ready 98.582 ns,
0.7833 V and 2316.4 MHz, 3.3 MHz below the followers' change alone: the running tank sees a
little more of the buffer's gate capacitance, which lowers clock_typical by about 1.7 MHz.
The first stage now uses the quasi-static model; only the varactors stay on the RF model.

## CI run at 9a5e3f3
The CI run on a clean clone with an empty HOME at 9a5e3f3 (the two sections above) exited 0
after 4818 s (80 minutes): building and testing 124 s, then the buffer 119 s, the comparator
2611 s, the crossed configuration 271 s and the detector 151 s, each SIGNOFF PASS, the core
1161 s, OPEN on the pending mirror_symmetry (4.104 fF) alone, and the whole macro 4693 s, SIGNOFF
OPEN with 54 of 56 spec items met and every fault caught; the two open items are the pending
clock_divider (150.098% at ss_cold) and divider_slow_hot (100%). The model's DC sweeps finished
at every corner: phase noise -120.4, -125.1 and -118.6 dBc/Hz, model_startup 0.51% at tt.
clock_typical was 1158.27 MHz, buffer_clock_rise 27.63 ps at ss_cold, active_power 4.75 mW,
powerdown_current 1.103 uA, and the smallest detector idle margin 26.1 mV (ss_cold sample 5).

The whole macro's benches used 29,467 CPU-s: the wake-up bench 9,772 (9,691 at b2c4ae5), the
clock bench 3,943 (3,724), the tuning bench 2,762 (1,931), the model 2,524, the detector bench
2,524 (3,463, its shunts), the tuning-gain bench 1,593 (1,089) and the core bench 1,613 (1,235).
So the buffer's first stage on the quasi-static model did not lower the CPU time as a whole: the
wake-up runs at ss_cold took 641 to 674 CPU-s against 871 to 883, but those at ff_hot 604 to 625
against 445 to 454, and the tuning runs took longer. The first 25 ns of the ff_hot sample 1 deck,
rerun by bare ngspice both ways, took the same steps (2598 and 2609 accepted time points), so
the difference lies later in the runs; it was not pursued. The buffer keeps the quasi-static
model for its slower, pessimistic edges. Against the CI run at 47b0be4, on a machine about as
fast (the buffer's configuration 117 s there, 119 s here), the whole macro's benches use 29% less
CPU time (41,586 CPU-s there). In the CI run at ee839df, the slowest day seen, the configurations
whose circuits have not changed since took 1.1 to 2.1 times as long as here (the comparator 2913
against 2611 s, the crossed configuration 432 against 271 s, the buffer 247 against 119 s); scaled
alike, this run would come to about 90 to 170 minutes, so whether CI lands within the 120-minute
limit still depends on the machine's speed.


## CI run at 3c559ea
The CI run on a clean clone with an empty HOME at 3c559ea, the first with the latchup rows,
exited 0 after 3046 s (51 minutes): building and testing 85 s, then the buffer 81 s, the
comparator 1541 s, the crossed configuration 206 s and the detector 104 s, each SIGNOFF PASS,
the core 793 s, OPEN on the pending mirror_symmetry (4.104 fF) alone, and the whole macro 2960 s,
SIGNOFF OPEN with 58 of 60 items passed and 4 of 4 faults caught. The two open rows are the
pending clock_divider (150.092% at ss_cold) and divider_slow_hot (100%). The latchup rows gave
15.60 um (osc_core), 13.00 um (buffer), 3.00 um (detector) and 6.22 um (comparator) against 20 um.
The whole macro's benches used 19,191 CPU-s (wake-up 6,293, clock 2,549), against 29,467 at
9a5e3f3 with the same circuits, and the comparator's configuration took 1541 s against 2611 s
there, so the machine was about 1.5 times as fast that day. The figures agree with those at
9a5e3f3 within 0.1%: clock_typical 1158.3 MHz, buffer_clock_rise 27.63 ps at ss_cold,
active_power 4.75 mW, powerdown_current 1.103 uA, phase noise -118.55 dBc/Hz at ff_hot.
