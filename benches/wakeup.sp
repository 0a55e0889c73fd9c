* mentank wake-up bench

.include stimulus.inc
.include ../spice/mentank.spice
.include macro.inc

* en rises inside the first clk_ref high phase (2.05 to 7.05 ns), so the clock gate passes an
* edge right behind it. The run stops once ready has held 40 ns.
.param en_at=4n kick_at={en_at + 5n} vtune_v=0.6 vref_v=0.07
.param trim0_v=0 trim1_v=0 trim2_v={vdd}

.control
set num_threads=1
save v(coil_p) v(coil_n) v(en) v(ready) v(xdut.det_arm) v(xdut.det_p) v(xdut.det_n) v(xdut.xcore.tail_sw) v(xdut.xcore.vgp) v(xdut.xcore.vgn)
tran 10p 145n 0 10p

* waveforms for the post script
let vdiff = v(coil_p) - v(coil_n)
let arm = v(xdut.det_arm)
let margin = v(xdut.det_p) - v(xdut.det_n)
let tail_sw = v(xdut.xcore.tail_sw)
let vgp = v(xdut.xcore.vgp)
let vgn = v(xdut.xcore.vgn)
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt vdiff en ready arm margin tail_sw vgp vgn
.endc
.end
