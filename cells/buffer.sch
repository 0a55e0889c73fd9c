v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mentank output buffer} -400 -900 0 0 0.4 0.4 {}
T {MOS junction areas are left out, so the kit models compute as, ad, ps and pd from w and ng} -400 -860 0 0 0.2 0.2 {}
C {iopin.sym} -380 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -770 0 0 {name=p2 lab=vss}
C {iopin.sym} -380 -740 0 0 {name=p3 lab=tankp}
C {iopin.sym} -380 -710 0 0 {name=p4 lab=tankn}
C {ipin.sym} -380 -680 0 0 {name=p5 lab=buf_en}
C {opin.sym} -380 -650 0 0 {name=p6 lab=clk}
T {tankp path} 0 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=C1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=tankp}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=bias_p}
C {sg13g2_pr/rppd.sym} 400 -400 0 0 {name=R1 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -430 0 0 {name=l3 lab=stage1_p}
C {lab_pin.sym} 400 -370 0 0 {name=l4 lab=bias_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M3 l=0.13u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l6 lab=head_p}
C {lab_pin.sym} -20 -200 0 0 {name=l7 lab=en_b}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.25u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=head_p}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=stage1_p}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=bias_p}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.25u w=18u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=stage1_p}
C {lab_pin.sym} 20 230 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l15 lab=bias_p}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l17 lab=stage1_p}
C {lab_pin.sym} 220 230 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=l19 lab=en_b}
C {lab_pin.sym} 220 200 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M5 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l22 lab=stage2_p}
C {lab_pin.sym} 580 0 0 0 {name=l23 lab=stage1_p}
C {lab_pin.sym} 620 0 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M6 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l25 lab=stage2_p}
C {lab_pin.sym} 620 230 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l27 lab=stage1_p}
C {lab_pin.sym} 620 200 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M7 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1020 30 0 1 {name=l30 lab=clk}
C {lab_pin.sym} 980 0 0 0 {name=l31 lab=stage2_p}
C {lab_pin.sym} 1020 0 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M8 l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l33 lab=clk}
C {lab_pin.sym} 1020 230 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l35 lab=stage2_p}
C {lab_pin.sym} 1020 200 0 1 {name=l36 lab=vss}
T {C1 216 fF: the stage-1 gate, with Miller, takes about a third of the swing} 30 -410 0 0 0.2 0.2 {}
T {R1 about 31 kohm: the bias loop crosses over near 160 MHz, far below the band} 430 -410 0 0 0.2 0.2 {}
T {M3 header, off with buf_en low while M4 holds stage 1 and its bias low. 24 um keeps its drop small at ss_cold and leaks about 75 nA at ff_hot} 30 -210 0 0 0.2 0.2 {}
T {M1, M2 at L = 0.25 um: lower threshold and output conductance than at 0.13 um, for gain at ss_cold. On the quasi-static model: at 2 fingers the kit's RF model gave a 2.5 ps faster rising edge at ss_cold, so the edge rows are judged on the slower model} 30 -10 0 0 0.2 0.2 {}
T {M2 is strong for its ratio, so the bias sits below mid-rail and clk spends about 55% of each period low} 30 190 0 0 0.2 0.2 {}
T {M5 to M8 taper to the divider clock pin, the flop clock pin plus its wire. M6 is wide for the clk rising edge at ss_cold} 630 -10 0 0 0.2 0.2 {}
T {tankn dummy: a copy of the tankp path, so both tank nodes see the same load} 1600 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -400 0 0 {name=C11 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -430 0 0 {name=l37 lab=tankn}
C {lab_pin.sym} 1600 -370 0 0 {name=l38 lab=bias_n}
C {sg13g2_pr/rppd.sym} 2000 -400 0 0 {name=R11 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -430 0 0 {name=l39 lab=stage1_n}
C {lab_pin.sym} 2000 -370 0 0 {name=l40 lab=bias_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=M13 l=0.13u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1620 -170 0 1 {name=l42 lab=head_n}
C {lab_pin.sym} 1580 -200 0 0 {name=l43 lab=en_b}
C {lab_pin.sym} 1620 -200 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M11 l=0.25u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l45 lab=head_n}
C {lab_pin.sym} 1620 30 0 1 {name=l46 lab=stage1_n}
C {lab_pin.sym} 1580 0 0 0 {name=l47 lab=bias_n}
C {lab_pin.sym} 1620 0 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M12 l=0.25u w=18u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l49 lab=stage1_n}
C {lab_pin.sym} 1620 230 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1580 200 0 0 {name=l51 lab=bias_n}
C {lab_pin.sym} 1620 200 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l53 lab=stage1_n}
C {lab_pin.sym} 1820 230 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1780 200 0 0 {name=l55 lab=en_b}
C {lab_pin.sym} 1820 200 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=M15 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2220 30 0 1 {name=l58 lab=stage2_n}
C {lab_pin.sym} 2180 0 0 0 {name=l59 lab=stage1_n}
C {lab_pin.sym} 2220 0 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=M16 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l61 lab=stage2_n}
C {lab_pin.sym} 2220 230 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 2180 200 0 0 {name=l63 lab=stage1_n}
C {lab_pin.sym} 2220 200 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=M17 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2620 30 0 1 {name=l66 lab=clk_dummy}
C {lab_pin.sym} 2580 0 0 0 {name=l67 lab=stage2_n}
C {lab_pin.sym} 2620 0 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 200 0 0 {name=M18 l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 170 0 1 {name=l69 lab=clk_dummy}
C {lab_pin.sym} 2620 230 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 2580 200 0 0 {name=l71 lab=stage2_n}
C {lab_pin.sym} 2620 200 0 1 {name=l72 lab=vss}
T {M17, M18 copy the last stage, gated with it. Its output carries no flop clock pin, about 10 fF less than clk} 2630 -10 0 0 0.2 0.2 {}
T {enable inverter} -400 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l76 lab=en_b}
C {lab_pin.sym} -20 400 0 0 {name=l77 lab=buf_en}
C {lab_pin.sym} 20 400 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l79 lab=en_b}
C {lab_pin.sym} 20 590 0 1 {name=l80 lab=vss}
C {lab_pin.sym} -20 560 0 0 {name=l81 lab=buf_en}
C {lab_pin.sym} 20 560 0 1 {name=l82 lab=vss}
