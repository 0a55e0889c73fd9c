* mentank wake-up bench

.include stimulus.inc
.include ../spice/mentank.spice
.include macro.inc

.param en_at=10n kick_at=20n vtune_v=0.6 vref_v=0.07
.param trim0_v=0 trim1_v=0 trim2_v={vdd}

.control
set num_threads=1
save v(coil_p) v(coil_n) v(en) v(ready) v(xdut.det_arm) v(xdut.det_p) v(xdut.det_n) @n.xdut.xcore.xmt.nsg13_lv_nmos[ids]
tran 10p 170n 0 10p

* waveforms for the post script
let vdiff = v(coil_p) - v(coil_n)
let arm = v(xdut.det_arm)
let margin = v(xdut.det_p) - v(xdut.det_n)
let tail = @n.xdut.xcore.xmt.nsg13_lv_nmos[ids]
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt vdiff en ready arm margin tail
.endc
.end
