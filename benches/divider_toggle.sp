* mentank divider toggle-frequency testbench

* The kit's candidate divide-by-2 stages, each clocked by a pulse source with 8 ps edges through
* 50 ohm, so that the cell's own clock-to-output and setup set its highest toggle frequency.
.include stimulus.inc

.param fmhz=2000 fin={fmhz*1e6} t_reset=0.3n

* supply
Vdd vdd 0 {vdd}

* clock and reset
Vclk clk_src 0 pulse(0 {vdd} 0 8p 8p {0.5/fin-8p} {1/fin})
Xclk clk clk_src bench_drive
Vrst rst_src 0 pulse(0 {vdd} {t_reset} 20p 20p 1 2)
Xrst reset_b rst_src bench_drive

* sg13g2_dfrbp_1, Q_N to D, Q into a kit buffer as in the macro
Xd1 q1 qn1 clk qn1 reset_b vdd 0 sg13g2_dfrbp_1
Xo1 out1 q1 vdd 0 sg13g2_buf_4

* sg13g2_dfrbp_2 in its place
Xd2 q2 qn2 clk qn2 reset_b vdd 0 sg13g2_dfrbp_2
Xo2 out2 q2 vdd 0 sg13g2_buf_4

* master-slave pair of kit latches: master open while clk is low, slave while it is high
Xm qm qmn qsn clk reset_b vdd 0 sg13g2_dllr_1
Xs q3 qsn qm clk reset_b vdd 0 sg13g2_dlhr_1
Xo3 out3 q3 vdd 0 sg13g2_buf_4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) v(q1) v(q2) v(q3)

* 1.50 to 2.50 GHz in 50 MHz steps, 1.5 ns to settle and 10 input cycles
let mhz = 1500
while mhz le 2500
  alterparam fmhz = $&mhz
  reset
  let stop = 1.5n + 10 / ($&mhz * 1e6)
  tran 2p $&stop 0 2p
  let clk_in = v(clk) - v(vdd)/2
  let q_dfrbp_1 = v(q1)
  let q_dfrbp_2 = v(q2)
  let q_latch_pair = v(q3)
  set name = toggle_f{$&mhz}.txt
  wrdata $name clk_in q_dfrbp_1 q_dfrbp_2 q_latch_pair
  echo wrote $name
  let mhz = mhz + 50
end

* CPU time of the run, for the CI log
shell python3 $ROOT/mentank/cputime.py
.endc

.end
