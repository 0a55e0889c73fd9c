* symmetry case: a capacitor value that is no number
.subckt osc_core vdd vss tankp tankn bank0p bank0n bank1p bank1n bank2p bank2n vgp vgn vgp_hold vgn_hold
C0 tankp vdd 40f
C1 tankn vdd forty
.ends osc_core
