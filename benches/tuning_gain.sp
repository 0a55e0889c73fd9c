mentank tuning gain bench

.include ../build/coil/coil.spice
.include stimulus.inc
.include tuning_core.inc
.include klu.inc

* common-mode drive for the varactor's admittance, zero in the transients
Iacp 0 coil_p dc 0 ac 1m
Iacn 0 coil_n dc 0 ac 1m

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

* Take the varactor's admittance at its gate, with D, S and B held on vtune by the source. The
* drive is common mode, so vgp and vgn move together and both devices' current returns through
* Vtune: one device's admittance is that current over the sum of the two gate voltages.
save xdut.vgp xdut.vgn i(Vtune)
alterparam rtune = 1m
echo vtune yre yim > varactor_y.txt
foreach vt 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0
  alterparam tune = $vt
  reset
  ac lin 1 2.4g 2.4g
  let y = i(Vtune)/(v(xdut.vgp) + v(xdut.vgn))
  let yre = real(y)
  let yim = imag(y)
  echo $vt $&yre $&yim >> varactor_y.txt
end
echo wrote varactor_y.txt
.endc

.end
