v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mentank amplitude detector} -400 -560 0 0 0.4 0.4 {}
T {MOS junction areas are left at 0, so the kit models compute as, ad, ps and pd from w and ng} -400 -520 0 0 0.2 0.2 {}
C {iopin.sym} -380 -460 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -430 0 0 {name=p2 lab=vss}
C {iopin.sym} -380 -400 0 0 {name=p3 lab=tankp}
C {iopin.sym} -380 -370 0 0 {name=p4 lab=tankn}
C {ipin.sym} -380 -340 0 0 {name=p5 lab=vref}
C {ipin.sym} -380 -310 0 0 {name=p6 lab=arm}
C {opin.sym} -380 -280 0 0 {name=p7 lab=outp}
C {opin.sym} -380 -250 0 0 {name=p8 lab=outn}
T {switched bias} -400 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M1 bias diode, same size as M7} 30 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l2 lab=pbias}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=pbias}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/rhigh.sym} 300 -200 0 0 {name=R1 w=0.5e-6 l=44e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {R1 130 kohm: about 4.5 uA in the replica branch at tt. Half the first cut's current widens the detection window at ff_hot} 330 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -230 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 300 -170 0 0 {name=l6 lab=bias_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M2 bias switch} 630 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -230 0 1 {name=l7 lab=bias_n}
C {lab_pin.sym} 580 -200 0 0 {name=l8 lab=arm}
C {lab_pin.sym} 620 -170 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 620 -200 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M3 holds the mirror gate at vdd while disarmed} 930 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -230 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 920 -170 0 1 {name=l12 lab=pbias}
C {lab_pin.sym} 880 -200 0 0 {name=l13 lab=arm}
C {lab_pin.sym} 920 -200 0 1 {name=l14 lab=vdd}
T {followers: peak pair on the tank, replica pair on the tank centre} -400 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M6 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M6 at half of M7, so the peak followers run at half the replica current. Their lower Vgs moves the branches apart by n Ut ln 2, which grows with temperature, where the offset path alone left too little swing margin at ff_hot} 30 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l24 lab=hold_peak}
C {lab_pin.sym} -20 0 0 0 {name=l25 lab=pbias}
C {lab_pin.sym} 20 0 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M7 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l28 lab=hold_replica}
C {lab_pin.sym} 280 0 0 0 {name=l29 lab=pbias}
C {lab_pin.sym} 320 0 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M8 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M8 to M11 followers, bulk on source for headroom at ss_cold, 8 um wide so that the valley current stays in weak inversion. Two 4 um fingers each, on the quasi-static model: the RF model moved the detector's margins by 0.6 mV or less and cost the whole-macro benches about a third of their time} 630 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l31 lab=hold_peak}
C {lab_pin.sym} 620 30 0 1 {name=l32 lab=follow_d}
C {lab_pin.sym} 580 0 0 0 {name=l33 lab=tankp}
C {lab_pin.sym} 620 0 0 1 {name=l34 lab=hold_peak}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M9 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l35 lab=hold_peak}
C {lab_pin.sym} 920 30 0 1 {name=l36 lab=follow_d}
C {lab_pin.sym} 880 0 0 0 {name=l37 lab=tankn}
C {lab_pin.sym} 920 0 0 1 {name=l38 lab=hold_peak}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M10 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l39 lab=hold_replica}
C {lab_pin.sym} 1220 30 0 1 {name=l40 lab=follow_d}
C {lab_pin.sym} 1180 0 0 0 {name=l41 lab=centre}
C {lab_pin.sym} 1220 0 0 1 {name=l42 lab=hold_replica}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M11 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l43 lab=hold_replica}
C {lab_pin.sym} 1520 30 0 1 {name=l44 lab=follow_d}
C {lab_pin.sym} 1480 0 0 0 {name=l45 lab=centre}
C {lab_pin.sym} 1520 0 0 1 {name=l46 lab=hold_replica}
T {switches and hold} -400 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M12 opens the follower drains while disarmed} 30 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l47 lab=follow_d}
C {lab_pin.sym} -20 200 0 0 {name=l48 lab=arm}
C {lab_pin.sym} 20 230 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M13, M14 reset the hold nodes to vdd while disarmed, where the open drains leave no path to vss} 330 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 170 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l52 lab=arm}
C {lab_pin.sym} 320 230 0 1 {name=l53 lab=hold_peak}
C {lab_pin.sym} 320 200 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l56 lab=arm}
C {lab_pin.sym} 620 230 0 1 {name=l57 lab=hold_replica}
C {lab_pin.sym} 620 200 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {C1, C2 hold 150 fF: the branch current droops them by a few mV between valleys} 930 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 170 0 0 {name=l59 lab=hold_peak}
C {lab_pin.sym} 900 230 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=C2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l61 lab=hold_replica}
C {lab_pin.sym} 1200 230 0 0 {name=l62 lab=vss}
T {tank centre} -400 340 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=R2 w=0.5e-6 l=11e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {R2, R3 30 kohm each, 60 kohm across the 250 ohm tank} 30 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 370 0 0 {name=l63 lab=tankp}
C {lab_pin.sym} 0 430 0 0 {name=l64 lab=centre}
C {sg13g2_pr/rhigh.sym} 300 400 0 0 {name=R3 w=0.5e-6 l=11e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 370 0 0 {name=l65 lab=centre}
C {lab_pin.sym} 300 430 0 0 {name=l66 lab=tankn}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=C7 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
T {C7 takes the second harmonic off the centre tap} 630 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 370 0 0 {name=l81 lab=centre}
C {lab_pin.sym} 600 430 0 0 {name=l82 lab=vss}
T {filter and offset} -400 540 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=R4 w=0.5e-6 l=7.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {R4, R5 20 kohm with C3, C4 of 400 fF: 8 ns filter. The large capacitors hold down the latch kickback, which otherwise moves the margin by 10 to 20 mV after each decision} 30 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 570 0 0 {name=l67 lab=hold_replica}
C {lab_pin.sym} 0 630 0 0 {name=l68 lab=outp}
C {sg13g2_pr/rhigh.sym} 300 600 0 0 {name=R5 w=0.5e-6 l=7.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 0 0 {name=l69 lab=hold_peak}
C {lab_pin.sym} 300 630 0 0 {name=l70 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=C3 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l73 lab=outp}
C {lab_pin.sym} 600 630 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=C4 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l75 lab=outn}
C {lab_pin.sym} 900 630 0 0 {name=l76 lab=vss}
C {sg13g2_pr/rhigh.sym} 1200 600 0 0 {name=R6 w=0.5e-6 l=160e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {R6 480 kohm: with R4 it pulls outp 4% of the way toward vref, which sets the threshold} 1230 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 570 0 0 {name=l71 lab=outp}
C {lab_pin.sym} 1200 630 0 0 {name=l72 lab=offset}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M15 opens the offset path while disarmed, because the reset would drive it from vdd} 1530 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 570 0 1 {name=l83 lab=offset}
C {lab_pin.sym} 1480 600 0 0 {name=l84 lab=arm}
C {lab_pin.sym} 1520 630 0 1 {name=l85 lab=vref}
C {lab_pin.sym} 1520 600 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M16, M17 reset the filter outputs as well, so the 400 fF settle in a few ns after disarm} 1830 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 570 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1780 600 0 0 {name=l88 lab=arm}
C {lab_pin.sym} 1820 630 0 1 {name=l89 lab=outp}
C {lab_pin.sym} 1820 600 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2080 600 0 0 {name=l92 lab=arm}
C {lab_pin.sym} 2120 630 0 1 {name=l93 lab=outn}
C {lab_pin.sym} 2120 600 0 1 {name=l94 lab=vdd}
