mentank tuning bench

.include ../build/coil/coil.spice
.include stimulus.inc
.include tuning_core.inc
.include klu.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save coil_p coil_n xdut.bank_bias xdut.bit0 xdut.bit1 xdut.bit2 xdut.bank0p xdut.bank0n xdut.bank1p xdut.bank1n xdut.bank2p xdut.bank2n

* Run every code at both ends of the tuning range for the band edges and overlaps. Code 7, which
* swings least, also runs where the varactor's loss peaks (0.3 V at ff_hot, 0.4 V at tt, 0.45 to
* 0.5 V at ss_cold).
foreach c 0 1 2 3 4 5 6 7
  set tunes = ( 0.2 1.0 )
  if $c = 7
    set tunes = ( 0.2 0.3 0.4 0.5 1.0 )
  end
  foreach vt $tunes
    alterparam code = $c
    alterparam tune = $vt
    reset
    tran 5p 7n 0 5p
    let millivolt = $vt*1000
    let vdiff = v(coil_p) - v(coil_n)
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
    set name = tuning_c{$c}_v{$&millivolt}.txt
    wrdata $name vdiff bias bit0 bit1 bit2 bankp0 bankn0 bankp1 bankn1 bankp2 bankn2
    echo wrote $name
  end
end

* CPU time of the run, for the CI log
shell python3 $ROOT/mentank/cputime.py
.endc

.end
