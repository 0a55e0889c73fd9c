* mentank output buffer testbench

* mentank.measure.buffer runs this deck after it has added the corner header, the cell,
* the kit's standard cells and the bench stimulus as includes below the title.

.param fin=2.5e9 aside=0.2 vcm=0.6 t_en=3n

* supplies
* The divider has its own supply so that the buffer's current stands alone.
Vdd vdd 0 {vdd}
Vdiv vdiv 0 {vdd}

* tank drive, 125 ohm per side
* The swing starts at enable because the core is off, and the tank still, while buf_en is low.
Vtp srcp 0 dc {vcm} sin({vcm} {aside} {fin} {t_en})
Vtn srcn 0 dc {vcm} sin({vcm} {-aside} {fin} {t_en})
Rtp srcp tankp 125
Rtn srcn tankn 125

* enable
Ven en_src 0 dc 0 pulse(0 {vdd} {t_en} 100p 100p 1 2)
Xen buf_en en_src bench_drive

Xbuf vdd 0 tankp tankn buf_en clk buffer

* divider load with the top level's wire estimates
Vrst rst_src 0 dc {vdd}
Xrst reset_b rst_src bench_drive
XCw_clk clk 0 cap_cmim w=2.0u l=2.0u m=1
Xdiv q qn clk qn reset_b vdiv 0 sg13g2_dfrbp_1
XCw_q q 0 cap_cmim w=2.4u l=2.4u m=1
Xout clk_out q vdiv 0 sg13g2_buf_4
XCout clk_out 0 cap_cmim w=2.6e-6 l=2.6e-6 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xbuf.bias_p) v(buf_en) v(clk) v(q) i(Vdd)
tran 1p 33n 0 2p
let bias = v(xbuf.bias_p)
let en = v(buf_en)
let clk = v(clk)
let idd = -i(Vdd)
wrdata buffer_tran.txt bias en clk idd
.endc
.end
