mentank core enable bench

.include ../build/coil/coil.spice
.include stimulus.inc

.param code_b0=0 code_b1=0 code_b2=1 tune=0.6 en_at=5n kick_at=15n

* supplies and bias
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
xbias ibias vbench bench_ibias

* core on the coil
xdut vdd 0 coil_p coil_n ibias tail_en trim0 trim1 trim2 vtune osc_core
xcoil coil_p coil_n 0 coil

.include tank_loads.inc

* start-up kick, 10 ns after enable
xkick coil_p coil_n bench_kick kick_at={kick_at}

* enable, trim and tuning voltage
Ven en_src 0 pwl(0 0 {en_at} 0 {en_at+100p} {vdd})
xen tail_en en_src bench_drive
Vtrim0 trim0_src 0 {vdd*code_b0}
xtrim0 trim0 trim0_src bench_drive
Vtrim1 trim1_src 0 {vdd*code_b1}
xtrim1 trim1 trim1_src bench_drive
Vtrim2 trim2_src 0 {vdd*code_b2}
xtrim2 trim2 trim2_src bench_drive
Vtune tune_src 0 {tune}
Rtune tune_src vtune 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tail_en xdut.bias vdd#branch @n.xdut.xmt.nsg13_lv_nmos[ids]

* enable at code 4, 0.6 V
tran 10p 60n 0 20p
let tail = @n.xdut.xmt.nsg13_lv_nmos[ids]
let gate = v(xdut.bias)
let supply = -vdd#branch
wrdata core_enable.txt tail_en gate tail supply

* stay off at codes 0 and 7, 0.2 and 1.0 V, with no kick
alterparam en_at = 1
alterparam kick_at = 1
foreach bit 0 1
  foreach vt 0.2 1.0
    alterparam code_b0 = $bit
    alterparam code_b1 = $bit
    alterparam code_b2 = $bit
    alterparam tune = $vt
    reset
    tran 50p 20n 0 50p
    let code = 7*$bit
    let millivolt = $vt*1000
    let supply = -vdd#branch
    set name = core_off_c{$&code}_v{$&millivolt}.txt
    wrdata $name supply
    echo wrote $name
  end
end
.endc

.end
