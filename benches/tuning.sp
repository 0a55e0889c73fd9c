mentank tuning bench

.include ../build/coil/coil.spice
.include stimulus.inc

.param code_b0=0 code_b1=0 code_b2=0 tune=0.6 div_at=3n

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

* start near full swing
* A 1 pC differential pulse 0.5 ns in puts about 0.6 V across the tank from its true operating
* point. An .ic on the tank nodes would drive hundreds of mA through the coil's series resistance
* at time zero and pump the bank and gate nodes through their junctions.
Istart coil_n coil_p pulse(0 10m 0.5n 20p 20p 80p 1)

* Run at a relative tolerance of 1e-3, which cuts the extracted core's cost by a quarter. On
* code 0 at tt it moved the frequency by 1 MHz and the swing by 0.1% against 1e-4.
.option reltol=1e-3

.include klu.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save coil_p coil_n xdut.bank_bias xdut.bit0 xdut.bit1 xdut.bit2 xdut.bank0p xdut.bank0n xdut.bank1p xdut.bank1n xdut.bank2p xdut.bank2n

* sweep code and tuning voltage
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      foreach vt 0.2 0.4 0.6 0.8 1.0
        alterparam code_b0 = $b0
        alterparam code_b1 = $b1
        alterparam code_b2 = $b2
        alterparam tune = $vt
        reset
        tran 5p 10n 0 5p
        let code = 4*$b2 + 2*$b1 + $b0
        let millivolt = $vt*1000
        let vdiff = v(coil_p) - v(coil_n)
        let vcm = (v(coil_p) + v(coil_n))/2
        let bias = v(xdut.bank_bias)
        let bit0 = v(xdut.bit0)
        let bit1 = v(xdut.bit1)
        let bit2 = v(xdut.bit2)
        let bankp0 = v(xdut.bank0p)
        let bankn0 = v(xdut.bank0n)
        let bankp1 = v(xdut.bank1p)
        let bankn1 = v(xdut.bank1n)
        let bankp2 = v(xdut.bank2p)
        let bankn2 = v(xdut.bank2n)
        set name = tuning_c{$&code}_v{$&millivolt}.txt
        wrdata $name vdiff vcm bias bit0 bit1 bit2 bankp0 bankn0 bankp1 bankn1 bankp2 bankn2
        echo wrote $name
      end
    end
  end
end
.endc

.end
