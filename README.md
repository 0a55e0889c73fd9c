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

RESULTS_TABLE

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
`signoff/pending`.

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
