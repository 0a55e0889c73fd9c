* mentank power bench

.include stimulus.inc
.include ../spice/mentank.spice
.include macro.inc

* Enable stays low for 60 ns with clk_ref running, then rises.
.param en_at=60n kick_at=70n vref_v=0.07
.param bit0=0 bit1=0 bit2=1 tune=0.6
.param trim0_v={vdd*bit0} trim1_v={vdd*bit1} trim2_v={vdd*bit2} vtune_v={tune}

.control
set num_threads=1
save v(vdd) v(ready) i(vdd) i(vibias_sense) i(v.xkick.vsense)
tran 10p 240n 0 10p

* power-down, code 4 at 0.6 V
meas tran idd_off avg i(vdd) from=25n to=58n
meas tran kick_off avg i(v.xkick.vsense) from=25n to=58n
let off_code4_ua = -1e6 * idd_off
let kick_off_na = 1e9 * abs(kick_off)

* active, once ready
let ready_over = v(ready) - 0.5 * v(vdd)
meas tran t_ready when ready_over=0 rise=1
meas tran idd_on avg i(vdd) from=200n to=240n
meas tran ibias_on avg i(vibias_sense) from=200n to=240n
meas tran vdd_on avg v(vdd) from=200n to=240n
let active_mw = 1e3 * vdd_on * (abs(idd_on) + abs(ibias_on))
let ibias_ua = 1e6 * ibias_on
let ready_ns = 1e9 * (t_ready - 60e-9)

* power-down at code 0 and 7, tuning voltage 0.2 and 1.0 V
* Each setting runs as its own short transient from a fresh operating point, in plots tran2 to
* tran5. Started from the previous solution, the operating point can settle on a latch state
* that only a noiseless simulator keeps.
alterparam bit0 = 0
alterparam bit1 = 0
alterparam bit2 = 0
alterparam tune = 0.2
reset
tran 20p 60n
meas tran idd avg i(vdd) from=30n to=60n
alterparam tune = 1.0
reset
tran 20p 60n
meas tran idd avg i(vdd) from=30n to=60n
alterparam bit0 = 1
alterparam bit1 = 1
alterparam bit2 = 1
reset
tran 20p 60n
meas tran idd avg i(vdd) from=30n to=60n
alterparam tune = 0.2
reset
tran 20p 60n
meas tran idd avg i(vdd) from=30n to=60n

* worst power-down current
let off_code0_vtune02_ua = -1e6 * tran2.idd
let off_code0_vtune10_ua = -1e6 * tran3.idd
let off_code7_vtune10_ua = -1e6 * tran4.idd
let off_code7_vtune02_ua = -1e6 * tran5.idd
let settings = vector(5)
let off_code4_ua = tran1.off_code4_ua
let kick_off_na = tran1.kick_off_na
let active_mw = tran1.active_mw
let ibias_ua = tran1.ibias_ua
let ready_ns = tran1.ready_ns
let settings[0] = off_code4_ua
let settings[1] = off_code0_vtune02_ua
let settings[2] = off_code0_vtune10_ua
let settings[3] = off_code7_vtune10_ua
let settings[4] = off_code7_vtune02_ua
let off_ua = vecmax(settings)
print off_ua off_code0_vtune02_ua off_code0_vtune10_ua off_code7_vtune10_ua off_code7_vtune02_ua
print off_code4_ua kick_off_na active_mw ibias_ua ready_ns
.endc
.end
