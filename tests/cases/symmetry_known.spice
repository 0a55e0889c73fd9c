* symmetry case: mirrored pieces with one known difference
.subckt osc_core vdd vss tankp tankn bank0p bank0n bank1p bank1n bank2p bank2n vgp vgn vgp_hold vgn_hold
Rw0 tankp tankp__3 0.1
Rw1 tankn tankn__7 0.1
C0 tankp vdd 40f
C1 tankp__3 vdd 39.6f
C2 tankn vdd 75.5e-15
C3 tankp tankn 12f
C4 tankp__3 0 20f
C5 tankn__7 vss 20f
C6 bank0p tankp 1.5f
C7 bank0n__2 tankn__7 1.5f
C8 bank1p vss 3f
C9 bank1n 0 3f
C10 bank2p vss 1f
C11 bank2n vss 1f
C12 vgp en_on 0.5f
C13 vgn en_on 0.3f
C14 vgp_hold vss 2f
C15 vgn_hold vss 2f
C16 bank0n en_on 2.7f
X0 en_on div_run vss vss sg13_lv_nmos w=1u l=0.13u
.ends osc_core
