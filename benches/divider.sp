* mentank divider testbench

.include stimulus.inc

* The tank common mode is 0.6 V at every corner here, and not the corner's own 0.33 to 0.78 V.
.param fin=2.5e9 aside=0.2 vcm=0.6 t_run=8n

* supply
Vdd vdd 0 {vdd}

* tank drive at the smallest allowed swing, 125 ohm per side
Vtp srcp 0 dc {vcm} sin({vcm} {aside} {fin})
Vtn srcn 0 dc {vcm} sin({vcm} {-aside} {fin})
Rtp srcp tankp 125
Rtn srcn tankn 125

* enable and divider reset
Ven en_src 0 dc {vdd}
Xen buf_en en_src bench_drive
Vrun run_src 0 dc 0 pulse(0 {vdd} {t_run} 100p 100p 1 2)
Xrun div_run run_src bench_drive

* buffer, divide-by-2 and output buffer as in the top level, with its wire estimates
Xbuf vdd 0 tankp tankn buf_en clk_div buffer
XCw_clk clk_div 0 cap_cmim w=2.0u l=2.0u m=1
Xdiv div_q div_qn clk_div div_qn div_run vdd 0 sg13g2_dfrbp_1
XCw_q div_q 0 cap_cmim w=2.4u l=2.4u m=1
Xout clk_out div_q vdd 0 sg13g2_buf_4

* clk_out pin load, about 10 fF
XCout clk_out 0 cap_cmim w=2.6u l=2.6u m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tankp) v(tankn) v(clk_out)
tran 1p 40n 0 2p
let vdiff = v(tankp) - v(tankn)
let clk_out = v(clk_out)
wrdata divider.txt vdiff clk_out

* CPU time of the run, for the CI log
shell python3 $ROOT/mentank/cputime.py
.endc
.end
