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
rows judge that range, but the slope of frequency against vtune changes sign inside the range. A
fix needs the varactor's bulk off the tuning pin or a lower tank common mode, which changes the
plan. It stays open.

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
header and a dummy last stage of gate-only loads bring it to 0.24 uA.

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
