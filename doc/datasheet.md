# mentank datasheet

mentank is a 2.4 GHz differential LC oscillator hard macro for IHP SG13G2 at 1.2 V. It clocks
accelerator tiles that gate their clock between bursts. After enable it brings its tail current
up with a booster, waits until an amplitude detector referenced to the tank's own level sees the
swing, counts four reference cycles and asserts ready. With enable low it draws leakage only.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply for analog and logic |
| en | input | CMOS, asynchronous | enable; low is power-down |
| clk_ref | input | CMOS, 100 MHz | sequencer and comparator clock; may keep running while en is low |
| trim0, trim1, trim2 | input | CMOS, static | coarse code, trim0 the least significant bit; code 0 is the least bank capacitance and the highest frequency |
| vtune | input | 0.2 to 1.0 V | varactor tuning voltage; a higher vtune gives a lower frequency |
| ibias | input | 50 uA into the macro | bias current; the macro opens it while en is low |
| vref | input | 0.07 V, sinks about 1.4 uA while armed | detector threshold, an offset above the tank's own level; the same value at every corner |
| clk_out | output | CMOS, f/2 | divided clock |
| ready | output | CMOS | clk_out is valid; falls at once when en falls |
| coil_p, coil_n | analog | tank | the off-core coil connects here |

clk_out starts to toggle when the divider leaves reset, four reference cycles before ready
rises, so that its first edges are hidden from the tile. Use clk_out only while ready is high.
When en falls, the divider is reset asynchronously, so the last clk_out pulse can be shorter
than half a period. A tile that gates its clock on ready sees neither.

## Operating conditions

| Item | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| Coil | 2 nH differential, Q of 10 at 2.4 GHz, self-resonance above 15 GHz |
| Reference clock | 100 MHz |
| Start-up kick in simulation | 10 uA for 1 ns into coil_p, 100 kohm Norton, through 1 pF, at en + 10 ns |

## Wake-up

After en rises, the booster charges the tail mirror's gate within 3 ns at every corner (core
bench, schematic: 1.9 ns at tt, 2.7 ns at ss_cold, 2.4 ns at ff_hot), and the tank reaches full
swing within about 12 ns. The sequencer synchronises en in two reference cycles, arms the
detector, waits for two successive high decisions of the comparator (the first comes about
20 ns after arming), raises div_run, counts four cycles and asserts ready. Ready therefore rises
about 102.5 ns after en at every corner, about 90 ns after the swing and frequency have settled.

![Wake-up at tt](wakeup_tt.png)

In silicon the tank starts from thermal noise of about 43 uV. The start-up model gives 5.3 ns
from that floor to 90% of the final swing at tt, 9.8 ns at ss_cold and 4.8 ns at ff_hot, with
the tail already settled. The model overestimates the transistors' start-up by about a third
(see the design notes), so these times are pessimistic.

## Tuning

Each of the eight codes covers about 50 to 125 MHz with vtune between 0.2 and 1.0 V, and adjacent
codes overlap by at least 20 MHz at every corner. The varactor curve is not monotonic: the
frequency is highest near vtune = 0.6 V and falls towards both ends, because the tank's common
mode puts the varactor into accumulation at low vtune. A frequency loop that drives vtune must
stay on one side of the peak, for example between 0.6 and 1.0 V, where every code still
overlaps its neighbour at tt.

![Tuning at tt](tuning_tt.png)

## Performance

| Item | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| Tank frequency, code 4, vtune 0.6 V | 2388 MHz | 2389 MHz | 2370 MHz | tuning bench |
| Differential peak swing, smallest | 0.83 V | 0.88 V | 0.74 V | tuning bench |
| Phase noise at 1 MHz | -121.5 dBc/Hz | -126.2 dBc/Hz | -119.5 dBc/Hz | model, a Leeson estimate from .noise |
| Supply power, running and ready, bias included | 4.50 mW | | | power bench |
| Supply current with en low | 0.08 uA | | 1.09 uA | power bench |
| Core loop gain at its DC point | 5.3 | 3.3 | 4.8 | model bench |

Figures come from the schematics with estimated wire loads, in `signoff sim` runs of the named
bench. Phase noise is an estimate from .noise densities of the biased core, because ngspice
has no periodic noise analysis.

## Coil

The coil is a fitted double-pi network with transformer loops, of 2.000 nH and Q of 10.0 at
2.4 GHz, self-resonant at 27.3 GHz. Its series resistors carry aluminium's temperature
coefficient of 3.9e-3 per kelvin.

![Coil fit](coil_fit.png)

The plots are drawn by `python3 -m mentank.plots` from the run folders of the wakeup and tuning
benches at tt and from the coil data.
