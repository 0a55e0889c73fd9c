mentank comparator decision bench

.include stimulus.inc

.param margin=20m
.param step={margin / 10}
.param drop_low=0.3 drop_high=0.1 drop_mid=0.2 drop_top=0.03

* supplies
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

* reference clock at 50 MHz, arm 0.5 ns after a clock rise as the sequencer's flop raises it
Vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
xclk clk clk_src bench_drive
Varm arm_src 0 pwl(0 0 5.5n 0 5.6n {vdd})
xarm arm arm_src bench_drive

* input schedule
* The first decision comes at 45 ns, then one every 20 ns. Six blocks of three decisions each
* hold one input: the margin above and then below at the lower common mode, the same at the
* higher one, then the margin below and above at the top common mode, 0.03 V below vdd, where the
* detector's outputs sit when the tank stays at vdd. Each change falls 1 ns after a decision, and
* the filter below takes about two periods to settle, so only the last two decisions of a block
* are judged. The input then steps from the margin below to the margin above, a tenth of it at each
* decision, at the middle common mode, for the threshold.
Vdiff diff 0 pwl(0 {margin} 86n {margin} 86.1n {-margin} 146n {-margin} 146.1n {margin}
+ 206n {margin} 206.1n {-margin} 326n {-margin} 326.1n {margin} 386n {margin} 386.1n {-margin}
+ 426n {-margin} 426.1n {-margin + 1 * step} 446n {-margin + 1 * step} 446.1n {-margin + 2 * step}
+ 466n {-margin + 2 * step} 466.1n {-margin + 3 * step} 486n {-margin + 3 * step}
+ 486.1n {-margin + 4 * step} 506n {-margin + 4 * step} 506.1n {-margin + 5 * step}
+ 526n {-margin + 5 * step} 526.1n {-margin + 6 * step} 546n {-margin + 6 * step}
+ 546.1n {-margin + 7 * step} 566n {-margin + 7 * step} 566.1n {-margin + 8 * step}
+ 586n {-margin + 8 * step} 586.1n {-margin + 9 * step} 606n {-margin + 9 * step}
+ 606.1n {-margin + 10 * step} 626n {-margin + 10 * step} 626.1n {-margin + 11 * step}
+ 646n {-margin + 11 * step} 646.1n {-margin + 12 * step} 666n {-margin + 12 * step}
+ 666.1n {-margin + 13 * step} 686n {-margin + 13 * step} 686.1n {-margin + 14 * step}
+ 706n {-margin + 14 * step} 706.1n {-margin + 15 * step} 726n {-margin + 15 * step}
+ 726.1n {-margin + 16 * step} 746n {-margin + 16 * step} 746.1n {-margin + 17 * step}
+ 766n {-margin + 17 * step} 766.1n {-margin + 18 * step} 786n {-margin + 18 * step}
+ 786.1n {-margin + 19 * step} 806n {-margin + 19 * step} 806.1n {margin})
Vcm cm 0 pwl(0 {vdd - drop_low} 146n {vdd - drop_low} 146.1n {vdd - drop_high} 266n {vdd - drop_high}
+ 266.1n {vdd - drop_top} 386n {vdd - drop_top} 386.1n {vdd - drop_mid})

Bp inp_src 0 v = v(cm) + v(diff) / 2
Bn inn_src 0 v = v(cm) - v(diff) / 2

* detector output filter, 20 kohm and 400 fF a side, which takes the latch kickback
Rp inp_src inp 20k
Cp inp 0 400f
Rn inn_src inn 20k
Cn inn 0 400f

* comparator with a flop as the sequencer's input load on det
xcmp vdd 0 inp inn clk arm det comparator
xsample det_q det_qn clk det arm vload 0 sg13g2_dfrbp_1

* KLU is left out: with it the operating point of the extracted latch failed every stepping
* method, while the default solver converges at once.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk arm det diff cm inp inn
tran 0.2n 845n 0 0.2n
wrdata comparator.txt v(clk) v(arm) v(det) v(diff) v(cm) v(inp) v(inn)

* CPU time of the run, for the CI log
shell python3 $ROOT/mentank/cputime.py
.endc

.end
