* mentank output buffer loop gain

* mentank.measure.buffer runs this deck after it has added the corner header, the cell,
* the kit's standard cells, the bench stimulus and buffer_loop.spice, a copy of the cell
* with a probe (Vloop, Iloop) between the stage-1 bias node and the stage-1 gates.

.param vcm=0.6

* supplies
Vdd vdd 0 {vdd}
Vdiv vdiv 0 {vdd}

* tank at its common mode, 125 ohm per side
Vtp srcp 0 dc {vcm}
Vtn srcn 0 dc {vcm}
Rtp srcp tankp 125
Rtn srcn tankn 125

* enabled
Ven en_src 0 dc {vdd}
Xen buf_en en_src bench_drive

Xbuf vdd 0 tankp tankn buf_en clk buffer_loop

* divider load
Vrst rst_src 0 dc {vdd}
Xrst reset_b rst_src bench_drive
XCw_clk clk 0 cap_cmim w=2.0u l=2.0u m=1
Xdiv q qn clk qn reset_b vdiv 0 sg13g2_dfrbp_1

.control
set num_threads=1
set wr_vecnames

* inject a voltage, then a current, at the break (Tian)
alter @v.xbuf.vloop[acmag]=1
ac dec 50 1meg 50g
let vx = v(xbuf.loop_gate)
let vy = v(xbuf.bias_p)
alter @v.xbuf.vloop[acmag]=0
alter @i.xbuf.iloop[acmag]=1
ac dec 50 1meg 50g
let iloop = i(v.xbuf.vloop)

* combine the two runs
let tv = -ac1.vy/ac1.vx
let ti = iloop/(1-iloop)
let loop_gain = (tv*ti-1)/(tv+ti+2)
wrdata buffer_loop.txt loop_gain
.endc
.end
