* mentank operating-point setting for the whole-macro benches that run with mismatch

* With KLU, one mismatch sample of the dead-tank bench at ss_cold failed the whole macro's
* operating point (direct Newton, gmin and source stepping, then the transient ramp), and an
* enabled core's operating point that KLU had failed in the same way converged in 3 s with gmin
* raised from ngspice's 1e-12 to 1e-10 S. Such a conductance passes 0.1 nA a volt, nothing beside
* the milliamperes of a wake-up. The power bench, which reads nanoamperes of leakage, keeps 1e-12.
.option gmin=1e-10
