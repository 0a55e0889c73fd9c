* mentank whole-macro bench

* Parameters set by each bench: en_at, kick_at (en_at + 5 ns), trim0_v, trim1_v, trim2_v, vtune_v, vref_v

* Run the whole macro at a relative tolerance of 1e-3, which halves its cost against 1e-4.
.option reltol=1e-3

* Allow 1000 iterations for the operating point. With the extracted core at ss_cold, gmin and
* source stepping both failed within the default 100, and the run stopped before the transient.
.option itl1=1000 itl2=1000

.include klu.inc

* supplies
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* bias from the bench's own mirror
Xibias ibias_pin vbench bench_ibias
Vibias_sense ibias_pin ibias 0

* enable and reference clock, 50 ohm sources with 100 ps edges
Ven en_src 0 pulse(0 {vdd} {en_at} 100p 100p 1 2)
Xen en en_src bench_drive
Vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
Xclk clk_ref clk_src bench_drive

* trim code
Vtrim0 trim0_src 0 {trim0_v}
Xtrim0 trim0 trim0_src bench_drive
Vtrim1 trim1_src 0 {trim1_v}
Xtrim1 trim1 trim1_src bench_drive
Vtrim2 trim2_src 0 {trim2_v}
Xtrim2 trim2 trim2_src bench_drive

* tuning voltage and detector reference through their source resistance
Vtune vtune_src 0 {vtune_v}
Rtune vtune_src vtune 1k
Vref vref_src 0 {vref_v}
Rref vref_src vref 1k

* macro on the fitted coil
Xdut vdd 0 en clk_ref trim0 trim1 trim2 vtune ibias vref clk_out ready coil_p coil_n mentank
Xcoil coil_p coil_n 0 coil

* start-up kick into coil_p
Xkick coil_p coil_n bench_kick kick_at={kick_at}

* loads: clock-tree root buffer and a ready input
Xclk_load clk_tree clk_out vdd 0 sg13g2_buf_8
XCclk_wire clk_out 0 cap_cmim w=4u l=4u m=1
Xready_load ready_int_load ready vdd 0 sg13g2_buf_1
