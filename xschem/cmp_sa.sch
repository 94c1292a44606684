v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -960 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -920 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 -880 0 0 {name=p3 lab=clk}
C {opin.sym} -600 -840 0 0 {name=p4 lab=q}
C {iopin.sym} -600 -800 0 0 {name=p5 lab=vddd}
C {iopin.sym} -600 -760 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MT l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {tail switch} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M1 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 sig_type=std_logic lab=x1}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 340 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {input pair, long for offset} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M2 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 sig_type=std_logic lab=x2}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 660 30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 sig_type=std_logic lab=o1}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=o2}
C {lab_pin.sym} 980 30 0 0 {name=l15 sig_type=std_logic lab=x1}
C {lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {regenerative pair} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1300 30 0 0 {name=l19 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1300 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l21 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1620 -30 0 0 {name=l23 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1620 0 0 0 {name=l24 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 30 0 0 {name=l25 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1900 0 0 0 {name=l26 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1940 -30 0 0 {name=l27 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1940 0 0 0 {name=l28 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 0 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 30 0 0 {name=l29 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2220 0 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2260 -30 0 0 {name=l31 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2260 0 0 0 {name=l32 sig_type=std_logic lab=vddd}
T {precharge} 2280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 0 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 30 0 0 {name=l33 sig_type=std_logic lab=o2}
C {lab_pin.sym} 2540 0 0 0 {name=l34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2580 -30 0 0 {name=l35 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2580 0 0 0 {name=l36 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 0 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 30 0 0 {name=l37 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2860 0 0 0 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2900 -30 0 0 {name=l39 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2900 0 0 0 {name=l40 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l41 sig_type=std_logic lab=x2}
C {lab_pin.sym} -20 260 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 230 0 0 {name=l43 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 260 0 0 {name=l44 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 260 0 0 {name=MPB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 290 0 0 {name=l45 sig_type=std_logic lab=a1}
C {lab_pin.sym} 300 260 0 0 {name=l46 sig_type=std_logic lab=o1}
C {lab_pin.sym} 340 230 0 0 {name=l47 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 340 260 0 0 {name=l48 sig_type=std_logic lab=vddd}
T {equal loads whatever the latch holds} 360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 260 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l49 sig_type=std_logic lab=a1}
C {lab_pin.sym} 620 260 0 0 {name=l50 sig_type=std_logic lab=o1}
C {lab_pin.sym} 660 290 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 260 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 260 0 0 {name=MPB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 290 0 0 {name=l53 sig_type=std_logic lab=a2}
C {lab_pin.sym} 940 260 0 0 {name=l54 sig_type=std_logic lab=o2}
C {lab_pin.sym} 980 230 0 0 {name=l55 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 980 260 0 0 {name=l56 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 260 0 0 {name=MNB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l57 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1260 260 0 0 {name=l58 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1300 290 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 260 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=MPSET_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 0 {name=l61 sig_type=std_logic lab=SET_s0}
C {lab_pin.sym} 1580 260 0 0 {name=l62 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1620 230 0 0 {name=l63 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1620 260 0 0 {name=l64 sig_type=std_logic lab=vddd}
T {verdict latch} 1640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 260 0 0 {name=MPSET_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 290 0 0 {name=l65 sig_type=std_logic lab=q}
C {lab_pin.sym} 1900 260 0 0 {name=l66 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1940 230 0 0 {name=l67 sig_type=std_logic lab=SET_s0}
C {lab_pin.sym} 1940 260 0 0 {name=l68 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 260 0 0 {name=MNSET_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 230 0 0 {name=l69 sig_type=std_logic lab=q}
C {lab_pin.sym} 2220 260 0 0 {name=l70 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2260 290 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 260 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 260 0 0 {name=MNSET_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 230 0 0 {name=l73 sig_type=std_logic lab=q}
C {lab_pin.sym} 2540 260 0 0 {name=l74 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2580 290 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 260 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 260 0 0 {name=MPRST_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 290 0 0 {name=l77 sig_type=std_logic lab=RST_s0}
C {lab_pin.sym} 2860 260 0 0 {name=l78 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2900 230 0 0 {name=l79 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2900 260 0 0 {name=l80 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPRST_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l81 sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 520 0 0 {name=l82 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 490 0 0 {name=l83 sig_type=std_logic lab=RST_s0}
C {lab_pin.sym} 20 520 0 0 {name=l84 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 520 0 0 {name=MNRST_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=l85 sig_type=std_logic lab=qb}
C {lab_pin.sym} 300 520 0 0 {name=l86 sig_type=std_logic lab=a1}
C {lab_pin.sym} 340 550 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 520 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=MNRST_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 0 {name=l89 sig_type=std_logic lab=qb}
C {lab_pin.sym} 620 520 0 0 {name=l90 sig_type=std_logic lab=q}
C {lab_pin.sym} 660 550 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 520 0 0 {name=l92 sig_type=std_logic lab=vss}
