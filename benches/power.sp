* mentank power bench

.include stimulus.inc
.include ../spice/mentank.spice
.include macro.inc

* Enable stays low for 100 ns with clk_ref running, then rises.
.param en_at=100n kick_at=110n vtune_v=0.6 vref_v=0.6
.param trim0_v=0 trim1_v=0 trim2_v={vdd}

.control
set num_threads=1
save v(vdd) v(ready) i(vdd) i(vibias_sense) i(v.xkick.vsense)
tran 5p 300n 0 5p

* power-down, code 4 at 0.6 V
meas tran idd_off avg i(vdd) from=40n to=95n
meas tran kick_off avg i(v.xkick.vsense) from=40n to=95n
let off_code4_ua = -1e6 * idd_off
let kick_off_na = 1e9 * abs(kick_off)

* active, once ready
let ready_over = v(ready) - 0.5 * v(vdd)
meas tran t_ready when ready_over=0 rise=1
meas tran idd_on avg i(vdd) from=260n to=300n
meas tran ibias_on avg i(vibias_sense) from=260n to=300n
meas tran vdd_on avg v(vdd) from=260n to=300n
let active_mw = 1e3 * vdd_on * (abs(idd_on) + abs(ibias_on))
let ibias_ua = 1e6 * ibias_on
let ready_ns = 1e9 * (t_ready - 100n)
let supply = vdd_on

* power-down at code 0 and 7, tuning voltage 0.2 and 1.0 V
let off_code0_low = 0
let off_code0_high = 0
let off_code7_low = 0
let off_code7_high = 0
foreach code 0 7
  if $code = 0
    let bit = 0
  else
    let bit = supply
  end
  alter vtrim0 dc = $&bit
  alter vtrim1 dc = $&bit
  alter vtrim2 dc = $&bit
  foreach tune low high
    if $tune = low
      alter vtune dc = 0.2
    else
      alter vtune dc = 1.0
    end
    tran 20p 60n
    meas tran idd avg i(vdd) from=30n to=60n
    let off_code{$code}_{$tune} = -1e6 * idd
  end
end
let settings = vector(5)
let settings[0] = off_code4_ua
let settings[1] = off_code0_low
let settings[2] = off_code0_high
let settings[3] = off_code7_low
let settings[4] = off_code7_high
let off_ua = vecmax(settings)
print off_ua off_code4_ua off_code0_low off_code0_high off_code7_low off_code7_high kick_off_na active_mw ibias_ua ready_ns
.endc
.end
