v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mentank detector comparator} -400 -560 0 0 0.4 0.4 {}
T {MOS junction areas are left at 0, so the kit models compute as, ad, ps and pd from w and ng} -400 -520 0 0 0.2 0.2 {}
C {iopin.sym} -380 -460 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -430 0 0 {name=p2 lab=vss}
C {ipin.sym} -380 -400 0 0 {name=p3 lab=inp}
C {ipin.sym} -380 -370 0 0 {name=p4 lab=inn}
C {ipin.sym} -380 -340 0 0 {name=p5 lab=clk}
C {ipin.sym} -380 -310 0 0 {name=p6 lab=arm}
C {opin.sym} -380 -280 0 0 {name=p7 lab=det}
T {clock gated by arm} -400 -240 0 0 0.3 0.3 {}
T {While disarmed the latch stays in precharge, so every latch node rests at vdd whether clk runs or not} -400 -215 0 0 0.2 0.2 {}
T {x8, x10 pass the gated clock only from the second clk fall after arm rises, so the first decision comes about 19 ns after arm. The sequencer raises arm just after a clk rise, and an earlier decision would see a detector still leaving its reset, with less margin than the latch offset} -400 -195 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 100 -150 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 40 -170 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 40 -130 0 0 {name=l2 lab=arm}
C {lab_pin.sym} 160 -150 0 1 {name=l3 lab=clk_arm}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 -60 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 60 -60 0 0 {name=l90 lab=clk_arm}
C {lab_pin.sym} 140 -60 0 1 {name=l91 lab=clk_arm_b}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 -60 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 310 -80 0 0 {name=l92 lab=clk_arm_b}
C {lab_pin.sym} 310 -60 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 310 -40 0 0 {name=l94 lab=arm}
C {lab_pin.sym} 490 -80 0 1 {name=l95 lab=clk_first}
C {lab_pin.sym} 490 -60 0 1 {name=l96 lab=clk_first_b}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 700 -60 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 610 -80 0 0 {name=l100 lab=clk_arm_b}
C {lab_pin.sym} 610 -60 0 0 {name=l101 lab=clk_first}
C {lab_pin.sym} 610 -40 0 0 {name=l102 lab=arm}
C {lab_pin.sym} 790 -80 0 1 {name=l103 lab=clk_enable}
C {lab_pin.sym} 790 -60 0 1 {name=l104 lab=clk_enable_b}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1000 -60 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 940 -80 0 0 {name=l97 lab=clk_arm}
C {lab_pin.sym} 940 -40 0 0 {name=l98 lab=clk_enable}
C {lab_pin.sym} 1060 -60 0 1 {name=l99 lab=clk_latch}
C {sg13g2_pr/cap_cmim.sym} 1300 -60 0 0 {name=C1 model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
T {C1 wire load, 2 fF on the clock} 1330 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 -90 0 0 {name=l4 lab=clk_latch}
C {lab_pin.sym} 1300 -30 0 0 {name=l5 lab=vss}
T {StrongARM latch} -400 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1, M12 stacked tail, which leaks less than one device while disarmed} 30 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l6 lab=tail}
C {lab_pin.sym} -20 300 0 0 {name=l7 lab=clk_latch}
C {lab_pin.sym} 20 330 0 1 {name=l8 lab=foot}
C {lab_pin.sym} 20 300 0 1 {name=l9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M2 l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M2, M3 nMOS pair: the inputs sit 0.1 to 0.3 V below vdd at every corner, within 0.03 V of vdd when the tank stays at vdd, and at vdd while disarmed; 8 um2 each, sized with the latch devices to keep the input offset well inside the 20 mV margin bars} 330 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 170 0 1 {name=l10 lab=mid_p}
C {lab_pin.sym} 280 200 0 0 {name=l11 lab=inp}
C {lab_pin.sym} 320 230 0 1 {name=l12 lab=tail}
C {lab_pin.sym} 320 200 0 1 {name=l13 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M3 l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l14 lab=mid_n}
C {lab_pin.sym} 580 200 0 0 {name=l15 lab=inn}
C {lab_pin.sym} 620 230 0 1 {name=l16 lab=tail}
C {lab_pin.sym} 620 200 0 1 {name=l17 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M4 l=0.26u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M4 to M7 regeneration, four times as wide as first drawn at the same length, which keeps their speed: with the inputs near vdd the pair has little gain and the latch mismatch sets most of the input offset; at 0.03 V below vdd and ss_cold the extracted offsets of ten samples spread over more than 33 mV at 4 and 2 um wide (one beyond the 20 mV ramp), and over 22 to 28 mV at these widths at tt, ss_cold and ff_hot (design notes)} 330 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 70 0 1 {name=l18 lab=set_b}
C {lab_pin.sym} 280 100 0 0 {name=l19 lab=reset_b}
C {lab_pin.sym} 320 130 0 1 {name=l20 lab=mid_p}
C {lab_pin.sym} 320 100 0 1 {name=l21 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M5 l=0.26u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l22 lab=reset_b}
C {lab_pin.sym} 580 100 0 0 {name=l23 lab=set_b}
C {lab_pin.sym} 620 130 0 1 {name=l24 lab=mid_n}
C {lab_pin.sym} 620 100 0 1 {name=l25 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M6 l=0.26u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l27 lab=set_b}
C {lab_pin.sym} 280 0 0 0 {name=l28 lab=reset_b}
C {lab_pin.sym} 320 0 0 1 {name=l29 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M7 l=0.26u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l31 lab=reset_b}
C {lab_pin.sym} 580 0 0 0 {name=l32 lab=set_b}
C {lab_pin.sym} 620 0 0 1 {name=l33 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M8 to M11 precharge all four latch nodes to vdd} 930 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 920 30 0 1 {name=l35 lab=set_b}
C {lab_pin.sym} 880 0 0 0 {name=l36 lab=clk_latch}
C {lab_pin.sym} 920 0 0 1 {name=l37 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l39 lab=reset_b}
C {lab_pin.sym} 1180 0 0 0 {name=l40 lab=clk_latch}
C {lab_pin.sym} 1220 0 0 1 {name=l41 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 920 230 0 1 {name=l43 lab=mid_p}
C {lab_pin.sym} 880 200 0 0 {name=l44 lab=clk_latch}
C {lab_pin.sym} 920 200 0 1 {name=l45 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1220 230 0 1 {name=l47 lab=mid_n}
C {lab_pin.sym} 1180 200 0 0 {name=l48 lab=clk_latch}
C {lab_pin.sym} 1220 200 0 1 {name=l49 lab=vdd}
T {output latch, cleared while disarmed} -400 440 0 0 0.3 0.3 {}
T {x5, x6 isolate the StrongARM nodes from the latch, whose input load would otherwise depend on the last decision and give about 20 mV of hysteresis} -400 465 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 100 520 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 60 520 0 0 {name=l60 lab=set_b}
C {lab_pin.sym} 140 520 0 1 {name=l61 lab=set_b_out}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 400 520 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 360 520 0 0 {name=l62 lab=reset_b}
C {lab_pin.sym} 440 520 0 1 {name=l63 lab=reset_b_out}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 100 600 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 40 560 0 0 {name=l50 lab=set_b_out}
C {lab_pin.sym} 40 600 0 0 {name=l51 lab=det_b}
C {lab_pin.sym} 40 640 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 160 600 0 1 {name=l53 lab=det}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 400 600 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 340 560 0 0 {name=l54 lab=reset_b_out}
C {lab_pin.sym} 340 600 0 0 {name=l55 lab=det}
C {lab_pin.sym} 340 640 0 0 {name=l56 lab=arm}
C {lab_pin.sym} 460 600 0 1 {name=l57 lab=det_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l105 lab=foot}
C {lab_pin.sym} -20 400 0 0 {name=l106 lab=clk_latch}
C {lab_pin.sym} 20 430 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M13, M14 hold the tail at vdd while disarmed, one beside each half of the pair; left floating, the tail climbed back through the pair's subthreshold current for some 100 ns after each disarm, and the comparator drew about 20 nA more for it at ff_hot} 1530 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 0 1 {name=l900 lab=vdd}
C {lab_pin.sym} 1520 30 0 1 {name=l901 lab=tail}
C {lab_pin.sym} 1480 0 0 0 {name=l902 lab=arm}
C {lab_pin.sym} 1520 0 0 1 {name=l903 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l904 lab=vdd}
C {lab_pin.sym} 1520 230 0 1 {name=l905 lab=tail}
C {lab_pin.sym} 1480 200 0 0 {name=l906 lab=arm}
C {lab_pin.sym} 1520 200 0 1 {name=l907 lab=vdd}
