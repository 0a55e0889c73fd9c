mentank detector and comparator bench

.include stimulus.inc

* The locked corners carry no tank parameter, so the tank common mode follows the corner's
* supply: 0.33 V at 1.08 V (ss_cold), 0.6 V at 1.2 V (tt) and 0.78 V at 1.32 V (ff_hot).
.param tank_cm = {vdd < 1.2 ? 0.33 + (vdd - 1.08)*2.25 : 0.6 + (vdd - 1.2)*1.5}
.param vref_v = 0.07
.param freq = 2.4e9

* supplies, one for each block so that each block's off current is seen alone
Vdd vdd 0 {vdd}
Vcmp vdd_cmp 0 {vdd}
Vload vload 0 {vdd}

* tank drive schedule
* The tank floats at vdd while disarmed at either end of the run. In between, each armed window
* has its own differential peak swing: none, 0.36 V, then 0.4 V; the swing changes only while disarmed.
* The last armed window keeps the tank at vdd, as a core whose tail never starts would leave it.
Vcm cm 0 pwl(0 {vdd} 80n {vdd} 82n {tank_cm} 385n {tank_cm} 387n {vdd} 560n {vdd})
Vswing swing 0 pwl(0 0 180n 0 181n 0.36 280n 0.36 281n 0.4 380n 0.4 381n 0)
Bp tank_srcp 0 v = v(cm) + v(swing)/2*sin(2*pi*freq*time)
Bn tank_srcn 0 v = v(cm) - v(swing)/2*sin(2*pi*freq*time)
Rtank_p tank_srcp tankp 125
Rtank_n tank_srcn tankn 125

* reference clock and arm
* arm rises 0.5 ns after a clock edge, as the sequencer's flop would raise it.
Vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
xclk clk clk_src bench_drive
Varm arm_src 0 pwl(0 0 95.5n 0 95.6n {vdd} 175.5n {vdd} 175.6n 0 195.5n 0 195.6n {vdd}
+ 275.5n {vdd} 275.6n 0 295.5n 0 295.6n {vdd} 375.5n {vdd} 375.6n 0 475.5n 0 475.6n {vdd})
xarm arm arm_src bench_drive
Vref vref_src 0 {vref_v}
xref vref vref_src bench_drive

* detector and comparator, with a flop as the sequencer's input load on det
xdet vdd 0 tankp tankn vref arm outp outn detector
xcmp vdd_cmp 0 outp outn clk arm det comparator
xsample det_q det_qn clk det arm vload 0 sg13g2_dfrbp_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save clk arm det outp outn cm swing vdd#branch vcmp#branch xcmp.set_b xcmp.reset_b xcmp.mid_p xcmp.mid_n xcmp.det_b xcmp.set_b_out xcmp.reset_b_out xcmp.clk_latch xcmp.clk_first xcmp.clk_enable
tran 20p 560n 0 20p
let margin = v(outp) - v(outn)
let supply = -vdd#branch
let supply_cmp = -vcmp#branch
wrdata detector.txt v(clk) v(arm) v(det) margin supply supply_cmp v(swing) v(cm) v(xcmp.set_b) v(xcmp.reset_b) v(xcmp.mid_p) v(xcmp.mid_n) v(xcmp.det_b) v(xcmp.set_b_out) v(xcmp.reset_b_out) v(xcmp.clk_latch) v(xcmp.clk_first) v(xcmp.clk_enable)
.endc

.end
