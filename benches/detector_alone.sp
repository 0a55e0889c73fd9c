mentank detector alone on a driven tank

.include stimulus.inc

* tank_cm is given by each corner of the configuration: the enabled core's operating point there
.param vref_v=0.07 swing=0.36 freq=2.5e9

* supplies, the comparator on its own
Vdd vdd 0 {vdd}
Vcmp vdd_cmp 0 {vdd}
Vload vload 0 {vdd}

* tank at 0.36 V differential peak from the start, through half the tank's 250 ohm a side
Bp tank_srcp 0 v = tank_cm + swing / 2 * sin(2 * pi * freq * time)
Bn tank_srcn 0 v = tank_cm - swing / 2 * sin(2 * pi * freq * time)
Rtank_p tank_srcp tankp 125
Rtank_n tank_srcn tankn 125

* reference clock, arm 0.5 ns after a clock edge, vref
Vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
xclk clk clk_src bench_drive
Varm arm_src 0 pwl(0 0 5.5n 0 5.6n {vdd})
xarm arm arm_src bench_drive
Vref vref_src 0 {vref_v}
xref vref vref_src bench_drive

* detector, loaded by the comparator and the comparator by the sequencer's flop
xdet vdd 0 tankp tankn vref arm outp outn detector
xcmp vdd_cmp 0 outp outn clk arm det comparator
xsample det_q det_qn clk det arm vload 0 sg13g2_dfrbp_1

.include klu.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save arm outp outn tankp tankn
tran 20p 70n 0 20p
let margin = v(outp) - v(outn)
let drive = v(tankp) - v(tankn)
let common = (v(tankp) + v(tankn)) / 2
wrdata detector_alone.txt v(arm) margin drive common

* CPU time of the run, for the CI log
shell python3 $ROOT/mentank/cputime.py
.endc

.end
