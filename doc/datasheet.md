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
| vref | input | 0.6 V | detector threshold, an offset above the tank's own level; the same value at every corner |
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
