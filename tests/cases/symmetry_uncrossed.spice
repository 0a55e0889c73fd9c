* symmetry case: tankp and tankn both couple to bank0n, which is not mirrored
.subckt osc_core vdd vss tankp tankn bank0p bank0n bank1p bank1n bank2p bank2n vgp vgn vgp_hold vgn_hold
C0 tankp bank0n 2f
C1 tankn bank0n 2f
C2 tankp vss 10f
C3 tankn vss 10f
C4 bank1p vss 1f
C5 bank1n vss 1f
C6 bank2p vss 1f
C7 bank2n vss 1f
C8 vgp vss 1f
C9 vgn vss 1f
C10 vgp_hold vss 1f
C11 vgn_hold vss 1f
C12 bank0p vss 1f
C13 bank0n vss 1f
.ends osc_core
