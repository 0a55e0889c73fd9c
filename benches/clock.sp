* mentank clock bench

.include stimulus.inc
.include ../spice/mentank.spice
.include macro.inc

* Code 4 at 0.6 V first, then code 0 at 0.2 V, the highest frequency.
.param en_at=10n kick_at=20n vtune_v=0.6 vref_v=0.07
.param trim0_v=0 trim1_v=0 trim2_v={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(coil_p) v(coil_n) v(clk_out) v(ready)
tran 10p 160n 0 10p
let vdiff = v(coil_p) - v(coil_n)
wrdata clock_centre.txt vdiff clk_out ready

alter vtrim2 dc = 0
alter vtune dc = 0.2
tran 10p 160n 0 10p
let vdiff = v(coil_p) - v(coil_n)
wrdata clock_top.txt vdiff clk_out ready
.endc
.end
