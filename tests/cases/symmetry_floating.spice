* symmetry case: floating fill pieces beside each tank net, one known difference to them
.subckt osc_core vdd vss tankp tankn bank0p bank0n bank1p bank1n bank2p bank2n vgp vgn vgp_hold vgn_hold
C0 tankp fill_left 0.5f
C1 tankn fill_right 0.5f
C2 tankp fill_top 0.3f
C3 tankp__2 vss 10f
C4 tankn__5 vss 10f
C5 fill_left vss 0.2f
C6 fill_right 0 0.2f
C7 bank0p vss 1f
C8 bank0n vss 1f
C9 bank1p vss 1f
C10 bank1n vss 1f
C11 bank2p vss 1f
C12 bank2n vss 1f
C13 vgp vss 1f
C14 vgn vss 1f
C15 vgp_hold vss 1f
C16 vgn_hold vss 1f
Rw0 tankp tankp__2 0.2
Rw1 tankn tankn__5 0.2
Rfloat0 fill_left 0 1e15
Rfloat1 fill_right 0 1e15
Rfloat2 fill_top 0 1e15
.ends osc_core
