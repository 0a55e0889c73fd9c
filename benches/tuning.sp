mentank tuning bench

.include ../build/coil/coil.spice
.include stimulus.inc

.param code_b0=0 code_b1=0 code_b2=0 tune=0.6

* supplies and bias
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
xbias ibias vbench bench_ibias

* core on the coil
xdut vdd 0 coil_p coil_n ibias tail_en trim0 trim1 trim2 vtune osc_core
xcoil coil_p coil_n 0 coil

.include tank_loads.inc

* enable, trim and tuning voltage
Ven en_src 0 {vdd}
xen tail_en en_src bench_drive
Vtrim0 trim0_src 0 {vdd*code_b0}
xtrim0 trim0 trim0_src bench_drive
Vtrim1 trim1_src 0 {vdd*code_b1}
xtrim1 trim1 trim1_src bench_drive
Vtrim2 trim2_src 0 {vdd*code_b2}
xtrim2 trim2 trim2_src bench_drive
Vtune tune_src 0 {tune}
Rtune tune_src vtune 1k

* start near full swing
.ic v(coil_p)=0.9 v(coil_n)=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save coil_p coil_n

* sweep code and tuning voltage
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      foreach vt 0.2 0.6 1.0
        alterparam code_b0 = $b0
        alterparam code_b1 = $b1
        alterparam code_b2 = $b2
        alterparam tune = $vt
        reset
        tran 5p 30n 0 5p
        let code = 4*$b2 + 2*$b1 + $b0
        let millivolt = $vt*1000
        let vdiff = v(coil_p) - v(coil_n)
        let vcm = (v(coil_p) + v(coil_n))/2
        set name = tuning_c{$&code}_v{$&millivolt}.txt
        wrdata $name vdiff vcm
        echo wrote $name
      end
    end
  end
end
.endc

.end
