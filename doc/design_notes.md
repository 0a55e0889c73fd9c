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
