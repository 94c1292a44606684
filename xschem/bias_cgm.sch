v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
bias_cgm.sch       constant-gm bias with start-up
------------------------------------------------------------------------------} -800 -760 0 0 0.3 0.3 {font=monospace}
T {enable logic} -160 -400 0 0 0.3 0.3 {}
T {constant-gm core} -160 300 0 0 0.3 0.3 {}
T {start-up} 1400 300 0 0 0.3 0.3 {}
T {detector reference} -160 900 0 0 0.3 0.3 {}
T {LNA gate bias} 440 900 0 0 0.3 0.3 {}
T {cascode bias} 1240 900 0 0 0.3 0.3 {}
C {ipin.sym} -800 -560 0 0 {name=p1 lab=lna_en}
C {ipin.sym} -800 -520 0 0 {name=p2 lab=det_en}
C {iopin.sym} -800 -480 0 0 {name=p3 lab=vdd}
C {iopin.sym} -800 -440 0 0 {name=p4 lab=vss}
C {opin.sym} -800 -400 0 0 {name=p5 lab=vb}
C {opin.sym} -800 -360 0 0 {name=p6 lab=vcas}
C {opin.sym} -800 -320 0 0 {name=p7 lab=ibias}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -240 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -140 0 0 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {series pull-up, twice the nMOS} 40 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -270 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -240 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -140 0 1 {name=l3 lab=vdd}
N 20 -210 20 -190 {lab=nor_mid}
N 20 -190 20 -170 {lab=nor_mid}
C {lab_pin.sym} 20 -190 0 1 {name=l4 lab=nor_mid}
N 20 -110 20 -60 {lab=disable}
N 20 -60 20 10 {lab=disable}
N 20 -60 180 -60 {lab=disable}
N 180 -60 180 10 {lab=disable}
N 180 -60 330 -60 {lab=disable}
N 330 -60 380 -60 {lab=disable}
C {lab_pin.sym} 330 -60 1 0 {name=l5 lab=disable}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 40 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 40 0 1 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {enable NOR} -60 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 40 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 180 70 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 180 40 0 0 {name=l9 lab=vss}
N -20 -240 -140 -240 {lab=lna_en}
N -140 -240 -140 40 {lab=lna_en}
N -140 40 -20 40 {lab=lna_en}
C {lab_pin.sym} -140 -240 0 0 {name=l10 lab=lna_en}
C {lab_pin.sym} -20 -140 0 0 {name=l11 lab=det_en}
C {lab_pin.sym} 220 40 0 1 {name=l12 lab=det_en}

C {sg13g2_pr/sg13_hv_pmos.sym} 440 -140 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 20 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -170 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 460 -140 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 460 50 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 460 20 0 1 {name=l16 lab=vss}
N 420 -140 380 -140 {lab=disable}
N 380 -140 380 -60 {lab=disable}
N 380 -60 380 20 {lab=disable}
N 380 20 420 20 {lab=disable}
N 460 -110 460 -60 {lab=enable}
N 460 -60 460 -10 {lab=enable}
N 460 -60 540 -60 {lab=enable}
C {lab_pin.sym} 540 -60 0 1 {name=l17 lab=enable}
T {minimum logic inverters, pMOS twice the nMOS} 440 100 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 840 -140 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 20 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -170 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 860 -140 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 860 50 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 860 20 0 1 {name=l21 lab=vss}
N 820 -140 780 -140 {lab=lna_en}
N 780 -140 780 -60 {lab=lna_en}
N 780 -60 780 20 {lab=lna_en}
N 780 20 820 20 {lab=lna_en}
C {lab_pin.sym} 780 -60 0 0 {name=l22 lab=lna_en}
N 860 -110 860 -60 {lab=lna_off}
N 860 -60 860 -10 {lab=lna_off}
N 860 -60 940 -60 {lab=lna_off}
C {lab_pin.sym} 940 -60 0 1 {name=l23 lab=lna_off}

C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -140 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 20 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -170 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1260 -140 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1260 50 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1260 20 0 1 {name=l27 lab=vss}
N 1220 -140 1180 -140 {lab=det_en}
N 1180 -140 1180 -60 {lab=det_en}
N 1180 -60 1180 20 {lab=det_en}
N 1180 20 1220 20 {lab=det_en}
C {lab_pin.sym} 1180 -60 0 0 {name=l28 lab=det_en}
N 1260 -110 1260 -60 {lab=det_off}
N 1260 -60 1260 -10 {lab=det_off}
N 1260 -60 1340 -60 {lab=det_off}
C {lab_pin.sym} 1340 -60 0 1 {name=l29 lab=det_off}

C {sg13g2_pr/sg13_hv_nmos.sym} 20 560 0 1 {name=M11 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {unit pMOS of the mirror} -330 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 370 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 0 400 0 0 {name=l31 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 560 0 0 {name=M12 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 280 400 0 1 {name=l33 lab=vdd}
N 40 400 140 400 {lab=pg}
N 140 400 240 400 {lab=pg}
N 140 400 140 460 {lab=pg}
N 140 460 280 460 {lab=pg}
N 280 430 280 460 {lab=pg}
N 280 460 280 500 {lab=pg}
N 280 460 640 460 {lab=pg}
N 640 460 900 460 {lab=pg}
C {lab_pin.sym} 640 460 1 0 {name=l34 lab=pg}

C {sg13g2_pr/sg13_hv_nmos.sym} 420 560 0 0 {name=M13 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.6 pF, mirror gate follows vdd} 840 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 400 0 1 {name=l35 lab=vdd}
N 900 460 1060 460 {lab=pg}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 560 0 0 {name=M14 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {core off while disabled} 1000 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 400 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1060 430 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1020 430 0 0 {name=l38 lab=enable}

N 280 500 440 500 {lab=pg}
N 440 500 600 500 {lab=pg}
N 600 500 760 500 {lab=pg}
N 280 500 280 530 {lab=pg}
N 440 500 440 530 {lab=pg}
N 600 500 600 530 {lab=pg}
N 760 500 760 530 {lab=pg}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 560 0 0 {name=M15 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rsil.sym} 520 680 0 0 {name=R1 w=0.5e-6 l=1055.1e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 400 0 1 {name=M16 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 400 0 0 {name=M17 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {K = 4, four unit devices} 840 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 560 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 440 560 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 600 560 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 760 560 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 400 560 0 0 {name=l43 lab=ng}
C {lab_pin.sym} 560 560 0 0 {name=l44 lab=ng}
C {lab_pin.sym} 720 560 0 0 {name=l45 lab=ng}
N 280 590 280 620 {lab=src}
N 440 590 440 620 {lab=src}
N 600 590 600 620 {lab=src}
N 760 590 760 620 {lab=src}
N 280 620 440 620 {lab=src}
N 440 620 520 620 {lab=src}
N 520 620 600 620 {lab=src}
N 600 620 760 620 {lab=src}
N 520 620 520 650 {lab=src}
C {lab_pin.sym} 760 620 0 1 {name=l46 lab=src}
C {sg13g2_pr/cap_cmim.sym} 900 430 2 0 {name=C1 w=20e-6 l=20e-6 model=cap_cmim spiceprefix=X m=1}
T {sets 10 uA at tt} 550 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 710 0 0 {name=l47 lab=vss}

N 0 430 0 480 {lab=ng}
N 0 480 0 530 {lab=ng}
N 0 480 100 480 {lab=ng}
N 100 480 100 560 {lab=ng}
N 40 560 100 560 {lab=ng}
N 100 560 240 560 {lab=ng}
C {lab_pin.sym} 0 480 0 0 {name=l48 lab=ng}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 400 0 0 {name=M18 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {unit device of the core} -60 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 590 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 0 560 0 0 {name=l50 lab=vss}
N 0 480 -120 480 {lab=ng}
N -120 480 -120 530 {lab=ng}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 560 0 0 {name=M19 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds ng low while off} -340 610 0 0 0.2 0.2 {}
C {lab_pin.sym} -120 590 0 1 {name=l51 lab=vss}
C {lab_pin.sym} -120 560 0 1 {name=l52 lab=vss}
C {lab_pin.sym} -160 560 0 0 {name=l53 lab=disable}

C {sg13g2_pr/sg13_hv_nmos.sym} 1940 560 0 0 {name=M20 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pull-up of a few uA} 1600 395 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 370 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1520 400 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1480 400 0 0 {name=l56 lab=disable}
N 1520 430 1520 480 {lab=sense}
N 1520 480 1520 530 {lab=sense}
N 1520 480 1680 480 {lab=sense}
N 1680 480 1680 530 {lab=sense}
N 1680 480 1880 480 {lab=sense}
N 1880 480 1880 560 {lab=sense}
N 1880 560 1920 560 {lab=sense}
C {lab_pin.sym} 1880 480 0 1 {name=l57 lab=sense}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 560 0 1 {name=M21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {twice M11, releases start-up above} 1400 640 0 0 0.2 0.2 {}
T {a quarter of the core current} 1400 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 590 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1520 560 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1480 560 0 0 {name=l60 lab=ng}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 430 0 0 {name=M22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 590 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1680 560 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1720 560 0 1 {name=l63 lab=disable}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 560 0 0 {name=M23 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {start-up pull-down of pg} 1860 640 0 0 0.2 0.2 {}
N 1960 530 1960 500 {}
C {lab_pin.sym} 1960 500 0 1 {name=l64 lab=pg}
C {lab_pin.sym} 1960 590 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1960 560 0 1 {name=l66 lab=vss}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=M24 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {10 uA} 100 995 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 970 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l69 lab=pg}
N 20 1030 20 1050 {lab=pi}
N 20 1050 20 1070 {lab=pi}
C {lab_pin.sym} 20 1050 0 1 {name=l70 lab=pi}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=M25 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1100 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l72 lab=det_off}
N 20 1130 20 1160 {lab=ibias}
N 20 1160 20 1190 {lab=ibias}
N 20 1160 -60 1160 {lab=ibias}
N -60 1160 -60 1220 {lab=ibias}
N -60 1220 -20 1220 {lab=ibias}
N 20 1160 180 1160 {lab=ibias}
N 180 1160 180 1190 {lab=ibias}
N 180 1160 260 1160 {lab=ibias}
C {lab_pin.sym} 260 1160 0 1 {name=l73 lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1220 0 0 {name=M26 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {reference for the detector mirrors} -60 1290 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1250 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 20 1220 0 1 {name=l75 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1220 0 1 {name=M27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1250 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 180 1220 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 220 1220 0 1 {name=l78 lab=det_off}

C {sg13g2_pr/sg13_hv_pmos.sym} 600 1000 0 0 {name=M28 l=2u w=80u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
T {100 uA, ten unit fingers} 700 995 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 970 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 620 1000 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 580 1000 0 0 {name=l81 lab=pg}
N 620 1030 620 1050 {lab=pb}
N 620 1050 620 1070 {lab=pb}
C {lab_pin.sym} 620 1050 0 1 {name=l82 lab=pb}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1100 0 0 {name=M29 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1100 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 580 1100 0 0 {name=l84 lab=lna_off}
N 620 1130 620 1160 {lab=vb}
N 620 1160 620 1190 {lab=vb}
N 620 1160 540 1160 {lab=vb}
N 540 1160 540 1220 {lab=vb}
N 540 1220 580 1220 {lab=vb}
N 620 1160 780 1160 {lab=vb}
N 780 1160 780 1190 {lab=vb}
N 780 1160 1000 1160 {lab=vb}
N 1000 1160 1000 1190 {lab=vb}
N 1000 1160 1080 1160 {lab=vb}
C {lab_pin.sym} 1080 1160 0 1 {name=l85 lab=vb}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1220 0 0 {name=M30 l=0.13u w=4.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {LNA input replica at its current density} 520 1290 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1250 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 620 1220 0 1 {name=l87 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1220 0 1 {name=M31 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1250 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 780 1220 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 820 1220 0 1 {name=l90 lab=lna_off}
C {sg13g2_pr/cap_cmim.sym} 1000 1220 0 0 {name=C2 w=25e-6 l=25e-6 model=cap_cmim spiceprefix=X m=1}
T {1 pF, bias noise filter} 960 1290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 1250 0 0 {name=l91 lab=vss}

C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1000 0 0 {name=M32 l=2u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
T {50 uA} 1500 995 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 970 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 1420 1000 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1380 1000 0 0 {name=l94 lab=pg}
N 1420 1030 1420 1050 {lab=pc}
N 1420 1050 1420 1070 {lab=pc}
C {lab_pin.sym} 1420 1050 0 1 {name=l95 lab=pc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1100 0 0 {name=M33 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1100 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 1380 1100 0 0 {name=l97 lab=lna_off}
N 1420 1130 1420 1160 {lab=vcas}
N 1420 1160 1420 1190 {lab=vcas}
N 1420 1160 1340 1160 {lab=vcas}
N 1340 1160 1340 1220 {lab=vcas}
N 1340 1220 1380 1220 {lab=vcas}
N 1420 1160 1580 1160 {lab=vcas}
N 1580 1160 1580 1190 {lab=vcas}
N 1580 1160 1660 1160 {lab=vcas}
C {lab_pin.sym} 1660 1160 0 1 {name=l98 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1220 0 0 {name=M34 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode replica} 1180 1215 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1220 0 1 {name=l99 lab=vss}
N 1420 1250 1420 1265 {lab=c1}
N 1420 1265 1420 1280 {lab=c1}
C {lab_pin.sym} 1420 1265 0 1 {name=l100 lab=c1}
C {sg13g2_pr/rsil.sym} 1420 1310 0 0 {name=R2 w=0.5e-6 l=435.8e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
T {lifts the input drain to about 0.9 V} 1460 1300 0 0 0.2 0.2 {}
N 1420 1340 1420 1355 {lab=c2}
N 1420 1355 1420 1370 {lab=c2}
N 1420 1355 1340 1355 {lab=c2}
N 1340 1355 1340 1400 {lab=c2}
N 1340 1400 1380 1400 {lab=c2}
C {lab_pin.sym} 1340 1355 0 0 {name=l101 lab=c2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1400 0 0 {name=M35 l=0.13u w=1.85u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input replica} 1480 1390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1430 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 1420 1400 0 1 {name=l103 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1220 0 1 {name=M36 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1250 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 1580 1220 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1620 1220 0 1 {name=l106 lab=lna_off}
