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

## Results

Every figure below comes from the schematics (transistors of the kit's models, estimated wire
loads, no extraction), from `signoff sim signoff/mentank.toml BENCH --corner CORNER` runs made
while building, unless the Source column says model. The three corners are tt (1.2 V, 27 C),
ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 85 C); wake-up figures cover five mismatch samples
as well. CI repeats every run with `signoff run`, and its log holds the figures that count.

| Figure | Limit | tt | ss_cold | ff_hot | Bench | Source |
|---|---|---|---|---|---|---|
| Enable to ready | 150 ns max | 102.6 ns | 102.9 ns | 102.4 ns | wakeup | schematic |
| Ready after amplitude within 10% | 0 ns min | 96.6 ns | 90.9 ns | 97.8 ns | wakeup | schematic |
| Ready after frequency within 1% | 0 ns min | 96.5 ns | 90.8 ns | 97.7 ns | wakeup | schematic |
| Lowest frequency, any code | 2300 MHz max | 2236 MHz | 2196 MHz | 2185 MHz | tuning | schematic |
| Highest frequency, any code | 2500 MHz min | 2546 MHz | 2565 MHz | 2511 MHz | tuning | schematic |
| Smallest overlap of adjacent codes | 0 MHz min | 20.8 MHz | 52.8 MHz | 67.8 MHz | tuning | schematic |
| Smallest differential peak swing | 0.4 V min | 0.83 V | 0.88 V | 0.74 V | tuning | schematic |
| Active power, bias included | 10 mW max | 4.50 mW | | | power | schematic |
| Power-down current | 2 uA max | 0.08 uA | | 1.09 uA | power | schematic |
| clk_out at code 4, 0.6 V | 1150 to 1250 MHz | 1187.8 MHz | | | clock | schematic |
| Divide error, worst single period | 1% max | 0.08% | 148% | 0.08% | clock | schematic |
| Divide error at ss, 1.08 V, 85 C, 2.5 GHz | 1% max | | 85.7% | | divider | schematic |
| Phase noise at 1 MHz | -108 dBc/Hz max | -121.5 | -126.2 | -119.5 | model | model, from .noise |
| Model start-up against transistors | 5% max | 33.4% | | | model | model and core schematic |
| Buffer self-bias settling | 50 ns max | 6.0 ns | 6.1 ns | 5.4 ns | buffer | schematic |
| Buffer loop phase margin | 45 deg min | 86 deg | 80 deg | 89 deg | buffer | schematic |
| Coil inductance, Q at 2.4 GHz | 1.9 to 2.1 nH, 9.5 to 10.5 | 2.000 nH, 10.00 | | | coil | model (fitted netlist in ngspice) |
| Coil self-resonance | 15 GHz min | 27.3 GHz | | | coil | model (fitted netlist in ngspice) |
| Sequencer bench failures, unknown outputs | 0 | 0, 0 | | | sequencer | RTL in Icarus |
| Sequencer route violations, worst slack | 0, 0 ns min | 0; setup 5.28 ns, hold 0.05 ns | | | flow | stock OpenROAD flow |

The divider rows miss at the slow corners because the kit's flop cannot toggle at 2.5 GHz
there, and the model's start-up time misses by a third, because the model lacks the pairs'
large-signal loss. Both stand in `signoff/pending`, with the core layout, which is not drawn
yet. `doc/design_notes.md` gives the causes, and `doc/design_review.rst` the review findings with
the runs that cover them.

## Quick start

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem, Yosys, Icarus Verilog,
Python 3.11 with the packages in `requirements.txt`, and `signoff`, the project's sign-off
command. Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means that every failing item is on the pending list, `signoff/pending`.

Build everything and run the wake-up bench at the typical corner:

    make wakeup

Run the tests (this is the command that CI runs):

    make test

CI (`.ci/run`) installs what it uses, builds from source, runs the tests, runs `signoff run` on
every configuration in `signoff/`, prints each bench's wall-clock time and prints
`signoff/pending`. On a clean clone with 8 cores it ends in SIGNOFF OPEN after 31 minutes, one
minute over its 30-minute aim (see the design notes).

## Layout of the project

| Folder | Contents |
|---|---|
| cells | xschem leaf cells: osc_core, buffer, detector, comparator |
| spice | top level, `mentank.spice` |
| rtl, synth | wake-up sequencer in SystemVerilog and its Yosys script |
| mentank | coil model and fit, gate-netlist converter, bench measurements |
| benches | ngspice testbenches |
| verify | the sequencer's self-checking Icarus testbench |
| signoff | sign-off configuration, the locked rows and the pending list |
| tests | unit tests, planted faults (tests/faults) |
| doc | datasheet, design review table, design notes |
