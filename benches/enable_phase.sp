* mentank enable-phase bench

.include stimulus.inc
.include ../build/sequencer/sequencer.spice

* en rises one period plus the case's phase after the first clk_ref edge. The edge times are
* the sources' 50% points, so the source starts 50 ps earlier.
.param phase=0.05n vref_v=0.07
.param edge=2.05n en_at={edge + 10n + phase - 50p}

* supplies
Vdd vdd 0 {vdd}

* enable and reference clock, 50 ohm sources with 100 ps edges
Ven en_src 0 pulse(0 {vdd} {en_at} 100p 100p 1 2)
Xen en en_src bench_drive
Vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
Xclk clk_ref clk_src bench_drive

* clock gate and sequencer, wired as in the macro
xgate clk_gated clk_ref en vdd 0 sg13g2_and2_1
xseq en clk_gated det tail_en buf_en det_arm div_run ready_int vdd 0 sequencer
xready ready ready_int vdd 0 sg13g2_buf_2
Xready_load ready_load ready vdd 0 sg13g2_buf_1

* detector and comparator on an idle tank
* The tank sits at vdd, as it does before the tail starts, so det stays low and the
* sequencer must wait in WAIT with det_arm high.
Vtank tank_src 0 {vdd}
Xtankp tankp tank_src bench_drive
Xtankn tankn tank_src bench_drive
Vref vref_src 0 {vref_v}
Xref vref vref_src bench_drive
xdet vdd 0 tankp tankn vref det_arm det_p det_n detector
xcmp vdd 0 det_p det_n clk_gated det_arm det comparator

* divider flop on div_run, its clock held low with the tank idle
xdiv div_q div_qn 0 div_qn div_run vdd 0 sg13g2_dfrbp_1
XCw_q div_q 0 cap_cmim w=2.4u l=2.4u m=1

* input stages of the core and the buffer on tail_en, div_run and buf_en
XMcore_p core_en_b tail_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMcore_n core_en_b tail_en 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMhold_p gate_hold div_run vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMhold_n gate_hold div_run 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMbuf_p buf_en_b buf_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMbuf_n buf_en_b buf_en 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

.include klu.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save en clk_ref det_arm div_run ready det xseq.state_0 xseq.state_1 xseq.state_2 xseq.state_3 xseq.state_4

* Sweep 16 phases of one clk_ref period
* Four of them lie 50 ps before and after the rising edge (phase 0) and the falling edge (5 ns).
let case = 0
foreach phase 0.05n 0.7n 1.4n 2.1n 2.8n 3.5n 4.2n 4.95n 5.05n 5.7n 6.4n 7.1n 7.8n 8.5n 9.2n 9.95n
  alterparam phase = $phase
  reset
  tran 10p 60n 0 200p
  set file = enable_phase_{$&case}.txt
  wrdata $file en clk_ref det_arm div_run ready det xseq.state_0 xseq.state_1 xseq.state_2 xseq.state_3 xseq.state_4
  echo "enable_phase: case $&case at phase $phase done"
  let case = case + 1
end

* CPU time of the run, for the CI log
shell python3 $ROOT/mentank/cputime.py
.endc
.end
