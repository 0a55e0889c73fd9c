* mentank tuning circuit

* code sets trim; tune is the tuning pin's voltage
.param code=0 tune=0.6 rtune=1k div_at=3n div_start=0

* supplies and bias
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
xbias ibias vbench bench_ibias

* core on the coil
xdut vdd 0 coil_p coil_n ibias tail_en trim0 trim1 trim2 vtune div_run osc_core
xcoil coil_p coil_n 0 coil

.include tank_loads.inc

* enable
Ven en_src 0 {vdd}
xen tail_en en_src bench_drive

* Hold the varactor gates at vss until the common mode has settled, as the sequencer does.
Vdiv div_src 0 pwl(0 {div_start*vdd} {div_at} {div_start*vdd} {div_at+100p} {vdd})
xdiv div_run div_src bench_drive

* trim from the code
Vtrim0 trim0_src 0 {vdd*(code - 2*floor(code/2))}
xtrim0 trim0 trim0_src bench_drive
Vtrim1 trim1_src 0 {vdd*(floor(code/2) - 2*floor(code/4))}
xtrim1 trim1 trim1_src bench_drive
Vtrim2 trim2_src 0 {vdd*floor(code/4)}
xtrim2 trim2 trim2_src bench_drive

* tuning voltage
Vtune tune_src 0 {tune}
Rtune tune_src vtune {rtune}

* start near full swing
* A 1 pC differential pulse 0.5 ns in puts about 0.6 V across the tank from its true operating
* point. An .ic on the tank nodes would drive hundreds of mA through the coil's series resistance
* at time zero and pump the bank and gate nodes through their junctions.
Istart coil_n coil_p pulse(0 10m 0.5n 20p 20p 80p 1)

* Run at a relative tolerance of 1e-3, which cuts the extracted core's cost by a quarter. On
* code 0 at tt it moved the frequency by 1 MHz and the swing by 0.1% against 1e-4.
.option reltol=1e-3
