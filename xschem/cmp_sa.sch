v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
cmp_sa.sch         auto-zeroed StrongARM comparator with verdict latch
------------------------------------------------------------------------------} -600 -1260 0 0 0.3 0.3 {font=monospace}
C {ipin.sym} -600 -960 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -920 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 -880 0 0 {name=p3 lab=clk}
C {opin.sym} -600 -840 0 0 {name=p4 lab=q}
C {iopin.sym} -600 -800 0 0 {name=p5 lab=vddd}
C {iopin.sym} -600 -760 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CA model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=gp}
T {1 pF offset store} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=CN model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 30 0 0 {name=l4 sig_type=std_logic lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MZP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l5 sig_type=std_logic lab=gp}
C {lab_pin.sym} 620 0 0 0 {name=l6 sig_type=std_logic lab=done}
C {lab_pin.sym} 660 30 0 0 {name=l7 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 660 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {closes after the latch has decided} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MZN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l9 sig_type=std_logic lab=gn}
C {lab_pin.sym} 940 0 0 0 {name=l10 sig_type=std_logic lab=done}
C {lab_pin.sym} 980 30 0 0 {name=l11 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 980 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MPDONE_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l13 sig_type=std_logic lab=done}
C {lab_pin.sym} 1260 0 0 0 {name=l14 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1300 -30 0 0 {name=l15 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1300 0 0 0 {name=l16 sig_type=std_logic lab=vddd}
T {high once o1 or o2 falls} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPDONE_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l17 sig_type=std_logic lab=done}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=MNDONE_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l21 sig_type=std_logic lab=done}
C {lab_pin.sym} 1900 0 0 0 {name=l22 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1940 30 0 0 {name=l23 sig_type=std_logic lab=DONE_s0}
C {lab_pin.sym} 1940 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 0 0 0 {name=MNDONE_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 0 {name=l25 sig_type=std_logic lab=DONE_s0}
C {lab_pin.sym} 2220 0 0 0 {name=l26 sig_type=std_logic lab=o2}
C {lab_pin.sym} 2260 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 2560 0 0 0 {name=RV1 w=0.5u l=2913.0u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2560 -30 0 0 {name=l29 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2560 30 0 0 {name=l30 sig_type=std_logic lab=vcm}
T {vcm at vddd / 2, 15 uA} 2600 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2880 0 0 0 {name=RV2 w=0.5u l=2913.0u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2880 -30 0 0 {name=l31 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2880 30 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=CV model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l33 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 0 290 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 0 {name=MT l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 300 260 0 0 {name=l36 sig_type=std_logic lab=clk}
C {lab_pin.sym} 340 290 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 260 0 0 {name=l38 sig_type=std_logic lab=vss}
T {tail switch} 360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 260 0 0 {name=M1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l39 sig_type=std_logic lab=x1}
C {lab_pin.sym} 620 260 0 0 {name=l40 sig_type=std_logic lab=gp}
C {lab_pin.sym} 660 290 0 0 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} 660 260 0 0 {name=l42 sig_type=std_logic lab=vss}
T {input pair, 4 um2 for a 3 mV offset} 680 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 260 0 0 {name=M2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l43 sig_type=std_logic lab=x2}
C {lab_pin.sym} 940 260 0 0 {name=l44 sig_type=std_logic lab=gn}
C {lab_pin.sym} 980 290 0 0 {name=l45 sig_type=std_logic lab=tail}
C {lab_pin.sym} 980 260 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 260 0 0 {name=M3 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l47 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1260 260 0 0 {name=l48 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1300 290 0 0 {name=l49 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1300 260 0 0 {name=l50 sig_type=std_logic lab=vss}
T {regenerative pair} 1320 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=M4 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l51 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1580 260 0 0 {name=l52 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1620 290 0 0 {name=l53 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1620 260 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 260 0 0 {name=M5 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 290 0 0 {name=l55 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1900 260 0 0 {name=l56 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1940 230 0 0 {name=l57 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1940 260 0 0 {name=l58 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 260 0 0 {name=M6 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 290 0 0 {name=l59 sig_type=std_logic lab=o2}
C {lab_pin.sym} 2220 260 0 0 {name=l60 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2260 230 0 0 {name=l61 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2260 260 0 0 {name=l62 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 260 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 290 0 0 {name=l63 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2540 260 0 0 {name=l64 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2580 230 0 0 {name=l65 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2580 260 0 0 {name=l66 sig_type=std_logic lab=vddd}
T {precharge} 2600 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 260 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 290 0 0 {name=l67 sig_type=std_logic lab=o2}
C {lab_pin.sym} 2860 260 0 0 {name=l68 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2900 230 0 0 {name=l69 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2900 260 0 0 {name=l70 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l71 sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 520 0 0 {name=l72 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 490 0 0 {name=l73 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 520 0 0 {name=l74 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 520 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 550 0 0 {name=l75 sig_type=std_logic lab=x2}
C {lab_pin.sym} 300 520 0 0 {name=l76 sig_type=std_logic lab=clk}
C {lab_pin.sym} 340 490 0 0 {name=l77 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 340 520 0 0 {name=l78 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 520 0 0 {name=MPB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 550 0 0 {name=l79 sig_type=std_logic lab=a1}
C {lab_pin.sym} 620 520 0 0 {name=l80 sig_type=std_logic lab=o1}
C {lab_pin.sym} 660 490 0 0 {name=l81 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 660 520 0 0 {name=l82 sig_type=std_logic lab=vddd}
T {equal loads whatever the latch holds} 680 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 520 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 0 {name=l83 sig_type=std_logic lab=a1}
C {lab_pin.sym} 940 520 0 0 {name=l84 sig_type=std_logic lab=o1}
C {lab_pin.sym} 980 550 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 520 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 520 0 0 {name=MPB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 550 0 0 {name=l87 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1260 520 0 0 {name=l88 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1300 490 0 0 {name=l89 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1300 520 0 0 {name=l90 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=MNB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 0 {name=l91 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1580 520 0 0 {name=l92 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1620 550 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 520 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 520 0 0 {name=MPSET_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 550 0 0 {name=l95 sig_type=std_logic lab=SET_s0}
C {lab_pin.sym} 1900 520 0 0 {name=l96 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1940 490 0 0 {name=l97 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1940 520 0 0 {name=l98 sig_type=std_logic lab=vddd}
T {verdict latch} 1960 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 520 0 0 {name=MPSET_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 550 0 0 {name=l99 sig_type=std_logic lab=q}
C {lab_pin.sym} 2220 520 0 0 {name=l100 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2260 490 0 0 {name=l101 sig_type=std_logic lab=SET_s0}
C {lab_pin.sym} 2260 520 0 0 {name=l102 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 520 0 0 {name=MNSET_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 490 0 0 {name=l103 sig_type=std_logic lab=q}
C {lab_pin.sym} 2540 520 0 0 {name=l104 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2580 550 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 520 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 520 0 0 {name=MNSET_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 490 0 0 {name=l107 sig_type=std_logic lab=q}
C {lab_pin.sym} 2860 520 0 0 {name=l108 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2900 550 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 520 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MPRST_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l111 sig_type=std_logic lab=RST_s0}
C {lab_pin.sym} -20 780 0 0 {name=l112 sig_type=std_logic lab=a1}
C {lab_pin.sym} 20 750 0 0 {name=l113 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 780 0 0 {name=l114 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 780 0 0 {name=MPRST_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 810 0 0 {name=l115 sig_type=std_logic lab=qb}
C {lab_pin.sym} 300 780 0 0 {name=l116 sig_type=std_logic lab=q}
C {lab_pin.sym} 340 750 0 0 {name=l117 sig_type=std_logic lab=RST_s0}
C {lab_pin.sym} 340 780 0 0 {name=l118 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 780 0 0 {name=MNRST_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 0 {name=l119 sig_type=std_logic lab=qb}
C {lab_pin.sym} 620 780 0 0 {name=l120 sig_type=std_logic lab=a1}
C {lab_pin.sym} 660 810 0 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 780 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 780 0 0 {name=MNRST_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l123 sig_type=std_logic lab=qb}
C {lab_pin.sym} 940 780 0 0 {name=l124 sig_type=std_logic lab=q}
C {lab_pin.sym} 980 810 0 0 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 780 0 0 {name=l126 sig_type=std_logic lab=vss}
