* mentank bench stimulus

* bench supply and bias
* The bench feeds ibias from its own supply so that macro supply current excludes it.
.subckt bench_ibias out vbench
Iref ref 0 dc 50u
XMref ref ref vbench vbench sg13_lv_pmos w=20u l=1u ng=4 m=1
XMout out ref vbench vbench sg13_lv_pmos w=20u l=1u ng=4 m=1
.ends bench_ibias

* digital driver, 50 ohm source
.subckt bench_drive out src
Rsrc src out 50
.ends bench_drive

* start-up kick
* 10 uA for 1 ns from a 100 kohm Norton source, AC-coupled through a 1 pF MIM so that
* the bench draws no DC current from the macro. Vsense reads the branch current.
* An equal network without the pulse sits on the other tank node, because a load on one
* side alone turns the common-mode step at enable into a differential kick of its own.
.subckt bench_kick node other kick_at=20n
Ikick 0 norton pulse(0 10u {kick_at} 50p 50p 0.95n 1)
Rnorton norton 0 100k
XCkick norton sense cap_cmim w=25.8u l=25.8u m=1
Vsense sense node 0
Rdummy dummy 0 100k
XCdummy dummy other cap_cmim w=25.8u l=25.8u m=1
.ends bench_kick
