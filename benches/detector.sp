mentank detector and comparator bench

.include stimulus.inc
.include ../build/coil/coil.spice

* The deck runs twice. The first pass holds the enabled core alone with its tank loads, for the
* tank common mode at its operating point; the second holds the detector and comparator with the
* tank driven at that common mode, for the transient. The comparator's latch and the sample flop
* are kept out of the first pass: with them in, the operating point failed in one mismatch sample
* (the comparator bench found the extracted latch's own operating point failing with KLU). The
* second pass raises every source from 0 V over its first 2 ns, so that its operating point is the
* one with every node at 0 V, and keeps its waveforms from 20 ns on, once the logic has come up
* (det glitches high for about 0.1 ns while the supplies rise); its first event comes at 80 ns.
* The run holds 560 ns of a 2.4 GHz drive, and the configuration's relative tolerance of 1e-4
* made the detector bench CI's second costliest. At 1e-3, two of fifteen mismatch runs stopped
* with too small a time step as arm rose; at 5e-4 both ran through (design notes, detector bench
* at a looser relative tolerance).
.option reltol=5e-4
* While disarmed, the followers' drains sit between off devices and are held by leakage alone. On
* the quasi-static model that left Newton's method taking about nine iterations a time point in
* the typical run; a 1 Tohm shunt on every node gives such nodes a path, at about 1 pA a node,
* which adds well under a nanoampere to the off currents read on the detector's and comparator's
* supplies (design notes, detector followers on the quasi-static model).
.option rshunt=1e12
* Two stepped windows from 560 to 925 ns give the threshold's slope against vref, which no row
* reads, so sign-off runs stop at 560 ns; make detector-threshold runs them (threshold_steps=1).
.param threshold_steps=0
.csparam threshold_steps={threshold_steps}
.param tank_cm=0.7 core_on=1
.param vref_v=0.07
.param freq=2.4e9
.param t_rise=2n

.if (core_on == 1)
* core on the fitted coil with its tank loads, code 4 at 0.6 V
Vcore vdd_core 0 {vdd}
Vbench vbench 0 {vdd}
Xibias ibias vbench bench_ibias
Vcore_en core_en_src 0 {vdd}
Xcore_en tail_en core_en_src bench_drive
Xdiv_run div_run 0 bench_drive
Xtrim0 trim0 0 bench_drive
Xtrim1 trim1 0 bench_drive
Vtrim2 trim2_src 0 {vdd}
Xtrim2 trim2 trim2_src bench_drive
Vtune tune_src 0 0.6
Rtune tune_src vtune 1k
xcore vdd_core 0 coil_p coil_n ibias tail_en trim0 trim1 trim2 vtune div_run osc_core
xcoil coil_p coil_n 0 coil
.include tank_loads.inc
.else

* supplies, one for each block so that each block's off current is seen alone
Vdd vdd 0 pwl(0 0 {t_rise} {vdd})
Vcmp vdd_cmp 0 pwl(0 0 {t_rise} {vdd})
Vload vload 0 pwl(0 0 {t_rise} {vdd})

* tank drive schedule
* The tank floats at vdd while disarmed at either end of the first part. In between, each armed
* window has its own differential peak swing: none, 0.36 V, then 0.4 V; the swing changes only while
* disarmed. The third armed window keeps the tank at vdd, as a core whose tail never starts would
* leave it. Two more armed windows then step the swing from 0.1 to 0.4 V in 50 mV steps of 20 ns,
* with vref 20% below and then 20% above its value, for the threshold's slope. Each window's swing
* falls 5 ns after arm, once det has been cleared.
Vcm cm 0 pwl(0 0 {t_rise} {vdd} 80n {vdd} 82n {tank_cm} 385n {tank_cm} 387n {vdd} 560n {vdd} 562n {tank_cm} 925n {tank_cm})
Vswing swing 0 pwl(0 0 180n 0 181n 0.36 280n 0.36 281n 0.4 380n 0.4 381n 0
+ 594n 0 595n 0.10 614n 0.10 615n 0.15 634n 0.15 635n 0.20 654n 0.20 655n 0.25 674n 0.25 675n 0.30
+ 694n 0.30 695n 0.35 714n 0.35 715n 0.40 734n 0.40 740.5n 0.40 741.5n 0 774n 0 775n 0.10 794n 0.10
+ 795n 0.15 814n 0.15 815n 0.20 834n 0.20 835n 0.25 854n 0.25 855n 0.30 874n 0.30 875n 0.35 894n 0.35
+ 895n 0.40 914n 0.40 920.5n 0.40 921.5n 0)
Bp tank_srcp 0 v = v(cm) + v(swing)/2*sin(2*pi*freq*time)
Bn tank_srcn 0 v = v(cm) - v(swing)/2*sin(2*pi*freq*time)
Rtank_p tank_srcp tankp 125
Rtank_n tank_srcn tankn 125

* reference clock and arm
* arm rises 0.5 ns after a clock edge, as the sequencer's flop would raise it.
Vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
xclk clk clk_src bench_drive
Varm arm_src 0 pwl(0 0 95.5n 0 95.6n {vdd} 175.5n {vdd} 175.6n 0 195.5n 0 195.6n {vdd}
+ 275.5n {vdd} 275.6n 0 295.5n 0 295.6n {vdd} 375.5n {vdd} 375.6n 0 475.5n 0 475.6n {vdd}
+ 555.5n {vdd} 555.6n 0 565.5n 0 565.6n {vdd} 735.5n {vdd} 735.6n 0 745.5n 0 745.6n {vdd} 915.5n {vdd} 915.6n 0)
xarm arm arm_src bench_drive
Vref vref_src 0 pwl(0 0 {t_rise} {vref_v} 560n {vref_v} 561n {0.8 * vref_v} 740n {0.8 * vref_v} 741n {1.2 * vref_v})
xref vref vref_src bench_drive

* detector and comparator, with a flop as the sequencer's input load on det
xdet vdd 0 tankp tankn vref arm outp outn detector
xcmp vdd_cmp 0 outp outn clk arm det comparator
xsample det_q det_qn clk det arm vload 0 sg13g2_dfrbp_1
.endif

* The core's operating point is solved with the default solver, and the transient with KLU, which
* the control section switches to after its reset.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Take the tank common mode from the enabled core
op
let core_cm = (v(coil_p) + v(coil_n)) / 2
print core_cm
alterparam tank_cm = $&core_cm
alterparam core_on = 0
reset
option klu

save clk arm det outp outn cm swing vref vdd#branch vcmp#branch xcmp.set_b xcmp.reset_b xcmp.mid_p xcmp.mid_n xcmp.det_b xcmp.set_b_out xcmp.reset_b_out xcmp.clk_latch xcmp.clk_first xcmp.clk_enable
if threshold_steps > 0
  tran 20p 925n 20n 20p
else
  tran 20p 560n 20n 20p
end
let margin = v(outp) - v(outn)
let supply = -vdd#branch
let supply_cmp = -vcmp#branch
wrdata detector.txt v(clk) v(arm) v(det) margin supply supply_cmp v(swing) v(cm) v(vref) v(xcmp.set_b) v(xcmp.reset_b) v(xcmp.mid_p) v(xcmp.mid_n) v(xcmp.det_b) v(xcmp.set_b_out) v(xcmp.reset_b_out) v(xcmp.clk_latch) v(xcmp.clk_first) v(xcmp.clk_enable)

* CPU time of the run, for the CI log
shell python3 $ROOT/mentank/cputime.py
.endc

.end
