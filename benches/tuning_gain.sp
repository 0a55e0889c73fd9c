mentank tuning gain bench

.include ../build/coil/coil.spice
.include stimulus.inc
.include tuning_core.inc
.include klu.inc

* differential drive for the varactor's divider, zero in the transients
Iacp 0 coil_p dc 0 ac 1m
Iacn 0 coil_n dc 0 ac 1m 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save coil_p coil_n

* tuning curve of both end codes
foreach c 0 7
  foreach vt 0.2 0.4 0.6 0.8 1.0
    alterparam code = $c
    alterparam tune = $vt
    reset
    tran 5p 7n 0 5p
    let millivolt = $vt*1000
    let vdiff = v(coil_p) - v(coil_n)
    set name = gain_c{$c}_v{$&millivolt}.txt
    wrdata $name vdiff
    echo wrote $name
  end
end

* Take the ratio of the varactor gates' differential voltage to the tank's at 2.4 GHz, with the
* gates released as after ready. The gate MIM and the varactor form a divider, so the ratio gives
* the varactor's Q with every wire between them. A common-mode drive would also load it with the
* vtune wiring, which carries no differential current.
save coil_p coil_n xdut.vgp xdut.vgn
alterparam div_start = 1
echo vtune rre rim > varactor_ratio.txt
foreach vt 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0
  alterparam tune = $vt
  reset
  ac lin 1 2.4g 2.4g
  let ratio = (v(xdut.vgp) - v(xdut.vgn))/(v(coil_p) - v(coil_n))
  let rre = real(ratio)
  let rim = imag(ratio)
  echo $vt $&rre $&rim >> varactor_ratio.txt
end
echo wrote varactor_ratio.txt

* CPU time of the run, for the CI log
shell python3 $ROOT/mentank/cputime.py
.endc

.end
