v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
bias_cgm.sch       constant-gm bias with start-up
------------------------------------------------------------------------------} -400 -220 0 0 0.3 0.3 {font=monospace}
C {ipin.sym} -400 0 0 0 {name=p1 lab=lna_en}
C {ipin.sym} -400 40 0 0 {name=p2 lab=det_en}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {opin.sym} -400 160 0 0 {name=p5 lab=vb}
C {opin.sym} -400 200 0 0 {name=p6 lab=vcas}
C {opin.sym} -400 240 0 0 {name=p7 lab=ibias}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=lna_en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=nor_mid}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {enable NOR} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=nor_mid}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=det_en}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=disable}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=disable}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=lna_en}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=disable}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=det_en}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=disable}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=enable}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=enable}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=disable}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=lna_en}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=lna_off}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 220 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 1 {name=l29 lab=lna_off}
C {lab_pin.sym} 240 220 0 0 {name=l30 lab=lna_en}
C {lab_pin.sym} 280 250 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 280 220 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 220 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 500 220 0 0 {name=l34 lab=det_en}
C {lab_pin.sym} 540 250 0 1 {name=l35 lab=det_off}
C {lab_pin.sym} 540 220 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 220 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 1 {name=l37 lab=det_off}
C {lab_pin.sym} 760 220 0 0 {name=l38 lab=det_en}
C {lab_pin.sym} 800 250 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 800 220 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 220 0 0 {name=M11 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 1 {name=l41 lab=ng}
C {lab_pin.sym} 1020 220 0 0 {name=l42 lab=ng}
C {lab_pin.sym} 1060 250 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1060 220 0 1 {name=l44 lab=vss}
T {unit device of the core} 1080 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 220 0 0 {name=M12 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 1 {name=l45 lab=pg}
C {lab_pin.sym} 1280 220 0 0 {name=l46 lab=ng}
C {lab_pin.sym} 1320 250 0 1 {name=l47 lab=src}
C {lab_pin.sym} 1320 220 0 1 {name=l48 lab=vss}
T {K = 4, four unit devices} 1340 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=M13 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l49 lab=pg}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=ng}
C {lab_pin.sym} 20 470 0 1 {name=l51 lab=src}
C {lab_pin.sym} 20 440 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 440 0 0 {name=M14 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 1 {name=l53 lab=pg}
C {lab_pin.sym} 240 440 0 0 {name=l54 lab=ng}
C {lab_pin.sym} 280 470 0 1 {name=l55 lab=src}
C {lab_pin.sym} 280 440 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 440 0 0 {name=M15 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l57 lab=pg}
C {lab_pin.sym} 500 440 0 0 {name=l58 lab=ng}
C {lab_pin.sym} 540 470 0 1 {name=l59 lab=src}
C {lab_pin.sym} 540 440 0 1 {name=l60 lab=vss}
C {sg13g2_pr/rsil.sym} 780 440 0 0 {name=R1 w=0.5e-6 l=1055.1e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 780 410 0 1 {name=l61 lab=src}
C {lab_pin.sym} 780 470 0 1 {name=l62 lab=vss}
T {sets 10 uA at tt} 820 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 440 0 0 {name=M16 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1020 440 0 0 {name=l64 lab=pg}
C {lab_pin.sym} 1060 470 0 1 {name=l65 lab=ng}
C {lab_pin.sym} 1060 440 0 1 {name=l66 lab=vdd}
T {unit pMOS of the mirror} 1080 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 440 0 0 {name=M17 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 410 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1280 440 0 0 {name=l68 lab=pg}
C {lab_pin.sym} 1320 470 0 1 {name=l69 lab=pg}
C {lab_pin.sym} 1320 440 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 660 0 0 {name=C1 w=20e-6 l=20e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 630 0 1 {name=l71 lab=pg}
C {lab_pin.sym} 0 690 0 1 {name=l72 lab=vdd}
T {0.6 pF, mirror gate follows vdd} 40 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 660 0 0 {name=M18 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 240 660 0 0 {name=l74 lab=disable}
C {lab_pin.sym} 280 690 0 1 {name=l75 lab=sense}
C {lab_pin.sym} 280 660 0 1 {name=l76 lab=vdd}
T {pull-up of a few uA} 300 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 660 0 0 {name=M19 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l77 lab=sense}
C {lab_pin.sym} 500 660 0 0 {name=l78 lab=ng}
C {lab_pin.sym} 540 690 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 540 660 0 1 {name=l80 lab=vss}
T {twice M11, releases start-up above a quarter of the core current} 560 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 660 0 0 {name=M20 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=l81 lab=pg}
C {lab_pin.sym} 760 660 0 0 {name=l82 lab=sense}
C {lab_pin.sym} 800 690 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 800 660 0 1 {name=l84 lab=vss}
T {start-up pull-down of pg} 820 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 660 0 0 {name=M21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l85 lab=sense}
C {lab_pin.sym} 1020 660 0 0 {name=l86 lab=disable}
C {lab_pin.sym} 1060 690 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1060 660 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 660 0 0 {name=M22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1280 660 0 0 {name=l90 lab=enable}
C {lab_pin.sym} 1320 690 0 1 {name=l91 lab=pg}
C {lab_pin.sym} 1320 660 0 1 {name=l92 lab=vdd}
T {core off while disabled} 1340 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=M23 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l93 lab=ng}
C {lab_pin.sym} -20 880 0 0 {name=l94 lab=disable}
C {lab_pin.sym} 20 910 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 880 0 0 {name=M24 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 850 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 240 880 0 0 {name=l98 lab=pg}
C {lab_pin.sym} 280 910 0 1 {name=l99 lab=pi}
C {lab_pin.sym} 280 880 0 1 {name=l100 lab=vdd}
T {10 uA} 300 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 880 0 0 {name=M25 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 850 0 1 {name=l101 lab=pi}
C {lab_pin.sym} 500 880 0 0 {name=l102 lab=det_off}
C {lab_pin.sym} 540 910 0 1 {name=l103 lab=ibias}
C {lab_pin.sym} 540 880 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 880 0 0 {name=M26 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 850 0 1 {name=l105 lab=ibias}
C {lab_pin.sym} 760 880 0 0 {name=l106 lab=ibias}
C {lab_pin.sym} 800 910 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 800 880 0 1 {name=l108 lab=vss}
T {reference for the detector mirrors} 820 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 880 0 0 {name=M27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 850 0 1 {name=l109 lab=ibias}
C {lab_pin.sym} 1020 880 0 0 {name=l110 lab=det_off}
C {lab_pin.sym} 1060 910 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1060 880 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 880 0 0 {name=M28 l=2u w=80u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 850 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1280 880 0 0 {name=l114 lab=pg}
C {lab_pin.sym} 1320 910 0 1 {name=l115 lab=pb}
C {lab_pin.sym} 1320 880 0 1 {name=l116 lab=vdd}
T {100 uA, ten unit fingers} 1340 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=M29 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l117 lab=pb}
C {lab_pin.sym} -20 1100 0 0 {name=l118 lab=lna_off}
C {lab_pin.sym} 20 1130 0 1 {name=l119 lab=vb}
C {lab_pin.sym} 20 1100 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1100 0 0 {name=M30 l=0.13u w=4.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1070 0 1 {name=l121 lab=vb}
C {lab_pin.sym} 240 1100 0 0 {name=l122 lab=vb}
C {lab_pin.sym} 280 1130 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 280 1100 0 1 {name=l124 lab=vss}
T {LNA input replica at its current density} 300 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1100 0 0 {name=M31 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1070 0 1 {name=l125 lab=vb}
C {lab_pin.sym} 500 1100 0 0 {name=l126 lab=lna_off}
C {lab_pin.sym} 540 1130 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 540 1100 0 1 {name=l128 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 1100 0 0 {name=C2 w=25e-6 l=25e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 780 1070 0 1 {name=l129 lab=vb}
C {lab_pin.sym} 780 1130 0 1 {name=l130 lab=vss}
T {1 pF, bias noise filter} 820 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1100 0 0 {name=M32 l=2u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1070 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1020 1100 0 0 {name=l132 lab=pg}
C {lab_pin.sym} 1060 1130 0 1 {name=l133 lab=pc}
C {lab_pin.sym} 1060 1100 0 1 {name=l134 lab=vdd}
T {50 uA} 1080 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1100 0 0 {name=M33 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 1 {name=l135 lab=pc}
C {lab_pin.sym} 1280 1100 0 0 {name=l136 lab=lna_off}
C {lab_pin.sym} 1320 1130 0 1 {name=l137 lab=vcas}
C {lab_pin.sym} 1320 1100 0 1 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1320 0 0 {name=M34 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l139 lab=vcas}
C {lab_pin.sym} -20 1320 0 0 {name=l140 lab=vcas}
C {lab_pin.sym} 20 1350 0 1 {name=l141 lab=c1}
C {lab_pin.sym} 20 1320 0 1 {name=l142 lab=vss}
T {cascode replica} 40 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 260 1320 0 0 {name=R2 w=0.5e-6 l=435.8e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 260 1290 0 1 {name=l143 lab=c1}
C {lab_pin.sym} 260 1350 0 1 {name=l144 lab=c2}
T {lifts the input drain to about 0.9 V} 300 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1320 0 0 {name=M35 l=0.13u w=1.85u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1290 0 1 {name=l145 lab=c2}
C {lab_pin.sym} 500 1320 0 0 {name=l146 lab=c2}
C {lab_pin.sym} 540 1350 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 540 1320 0 1 {name=l148 lab=vss}
T {input replica} 560 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1320 0 0 {name=M36 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1290 0 1 {name=l149 lab=vcas}
C {lab_pin.sym} 760 1320 0 0 {name=l150 lab=lna_off}
C {lab_pin.sym} 800 1350 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 800 1320 0 1 {name=l152 lab=vss}
