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
