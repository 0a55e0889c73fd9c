mentank core enable bench

.include ../build/coil/coil.spice
.include stimulus.inc

.param code_b0=0 code_b1=0 code_b2=1 tune=0.6 en_at=5n kick_at=10n div_at=35n

* supplies and bias
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
xbias ibias vbench bench_ibias

* core on the coil, with its ground on a sense source
* The extracted core renumbers its devices, so the tail current is read as the core's own ground
* current. It also carries the 50 uA reference and the 12 uA bank bias divider.
xdut vdd core_vss coil_p coil_n ibias tail_en trim0 trim1 trim2 vtune div_run osc_core
Vcore_vss core_vss 0 0
xcoil coil_p coil_n 0 coil

.include tank_loads.inc

* start-up kick, 5 ns after enable
xkick coil_p coil_n bench_kick kick_at={kick_at}

* enable
Ven en_src 0 pwl(0 0 {en_at} 0 {en_at+100p} {vdd})
xen tail_en en_src bench_drive

* Release the varactor gates once the common mode has settled, as the sequencer does.
Vdiv div_src 0 pwl(0 0 {div_at} 0 {div_at+100p} {vdd})
xdiv div_run div_src bench_drive

* trim and tuning voltage
Vtrim0 trim0_src 0 {vdd*code_b0}
xtrim0 trim0 trim0_src bench_drive
Vtrim1 trim1_src 0 {vdd*code_b1}
xtrim1 trim1 trim1_src bench_drive
Vtrim2 trim2_src 0 {vdd*code_b2}
xtrim2 trim2 trim2_src bench_drive
Vtune tune_src 0 {tune}
Rtune tune_src vtune 1k

* Solve with KLU. The power-down operating points at ss_cold, which once failed under it,
* converge with the shunt below.
.include klu.inc
* In power-down the tank, tail and reference nodes are held only by leakage, which at ss_cold is
* femtoamperes, and the operating point then fails every DC method (it failed outright with the
* tail mirror's reference entered 5 um wide). A 1 Tohm shunt from every node to ground gives the
* solver a path. It adds at most 1.08 V / 1 Tohm = 1.1 pA a node, under 2 nA over the deck's
* 1764 nodes, and all of it is drawn from the supplies, so the off current read here can only rise.
.option rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tail_en xdut.bias xdut.tail_sw vdd#branch vcore_vss#branch

* enable at code 4, 0.6 V
tran 10p 60n 0 20p
let gate = v(xdut.bias)
let tail_sw = v(xdut.tail_sw)
let supply = -vdd#branch
let sink = vcore_vss#branch
wrdata core_enable.txt tail_en gate tail_sw supply sink

* stay off at codes 0 and 7, 0.2 and 1.0 V, with no kick
alterparam en_at = 1
alterparam kick_at = 1
alterparam div_at = 1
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

* CPU time of the run, for the CI log
shell python3 $ROOT/mentank/cputime.py
.endc

.end
