v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
sw_throw_rx.sch    RX throw, cross-biased series and shunt stacks
------------------------------------------------------------------------------} -400 -220 0 0 0.3 0.3 {font=monospace}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ant}
C {iopin.sym} -400 40 0 0 {name=p2 lab=rf}
C {ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {ipin.sym} -400 120 0 0 {name=p4 lab=enb}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {iopin.sym} -400 240 0 0 {name=p7 lab=body_series1}
C {iopin.sym} -400 280 0 0 {name=p8 lab=body_series2}
C {iopin.sym} -400 320 0 0 {name=p9 lab=body_series3}
C {iopin.sym} -400 360 0 0 {name=p10 lab=body_shunt1}
C {iopin.sym} -400 400 0 0 {name=p11 lab=body_shunt2}
C {iopin.sym} -400 440 0 0 {name=p12 lab=body_shunt3}
C {iopin.sym} -400 480 0 0 {name=p13 lab=nbl_series1}
C {iopin.sym} -400 520 0 0 {name=p14 lab=nbl_series2}
C {iopin.sym} -400 560 0 0 {name=p15 lab=nbl_series3}
C {iopin.sym} -400 600 0 0 {name=p16 lab=nbl_shunt1}
C {iopin.sym} -400 640 0 0 {name=p17 lab=nbl_shunt2}
C {iopin.sym} -400 680 0 0 {name=p18 lab=nbl_shunt3}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 w=75e-6 l=75e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=ant}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=a}
T {8.5 pF DC block, 8 ohm at 2.45 GHz} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=C2 w=75e-6 l=75e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 260 -30 0 1 {name=l3 lab=r}
C {lab_pin.sym} 260 30 0 1 {name=l4 lab=rf}
T {8.5 pF DC block} 300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=M1 l=0.45u w=400u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=a}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=gs1}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=n1}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=body_series1}
T {3.5 ohm each, 0.9 dB for the stack} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=M2 l=0.45u w=400u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l9 lab=n1}
C {lab_pin.sym} 760 0 0 0 {name=l10 lab=gs2}
C {lab_pin.sym} 800 30 0 1 {name=l11 lab=n2}
C {lab_pin.sym} 800 0 0 1 {name=l12 lab=body_series2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=M3 l=0.45u w=400u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l13 lab=n2}
C {lab_pin.sym} 1020 0 0 0 {name=l14 lab=gs3}
C {lab_pin.sym} 1060 30 0 1 {name=l15 lab=r}
C {lab_pin.sym} 1060 0 0 1 {name=l16 lab=body_series3}
C {sg13g2_pr/rsil.sym} 1300 0 0 0 {name=R1 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=gs2}
C {lab_pin.sym} 1300 30 0 1 {name=l18 lab=gs1}
T {chained from the quiet end, each bar sees one device's swing} 1340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 220 0 0 {name=R2 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 0 190 0 1 {name=l19 lab=gs3}
C {lab_pin.sym} 0 250 0 1 {name=l20 lab=gs2}
C {sg13g2_pr/rsil.sym} 260 220 0 0 {name=R3 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 260 190 0 1 {name=l21 lab=en}
C {lab_pin.sym} 260 250 0 1 {name=l22 lab=gs3}
C {sg13g2_pr/rsil.sym} 520 220 0 0 {name=R4 w=0.5e-6 l=144.4e-6 model=rsil spiceprefix=X b=0 m=1 body=body_series1}
C {lab_pin.sym} 520 190 0 1 {name=l23 lab=a}
C {lab_pin.sym} 520 250 0 1 {name=l24 lab=n1}
T {2k across, drawn over its own well} 560 265 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 780 220 0 0 {name=R5 w=0.5e-6 l=144.4e-6 model=rsil spiceprefix=X b=0 m=1 body=body_series2}
C {lab_pin.sym} 780 190 0 1 {name=l25 lab=n1}
C {lab_pin.sym} 780 250 0 1 {name=l26 lab=n2}
C {sg13g2_pr/rsil.sym} 1040 220 0 0 {name=R6 w=0.5e-6 l=144.4e-6 model=rsil spiceprefix=X b=0 m=1 body=body_series3}
C {lab_pin.sym} 1040 190 0 1 {name=l27 lab=n2}
C {lab_pin.sym} 1040 250 0 1 {name=l28 lab=r}
C {sg13g2_pr/rsil.sym} 1300 220 0 0 {name=R7 w=0.5e-6 l=144.4e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1300 190 0 1 {name=l29 lab=enb}
C {lab_pin.sym} 1300 250 0 1 {name=l30 lab=r}
T {channel set to enb at the quiet end} 1340 265 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 440 0 0 {name=R8 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 0 410 0 1 {name=l31 lab=body_series1}
C {lab_pin.sym} 0 470 0 1 {name=l32 lab=vss}
T {body floats at RF} 40 485 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 260 440 0 0 {name=R9 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 260 410 0 1 {name=l33 lab=body_series2}
C {lab_pin.sym} 260 470 0 1 {name=l34 lab=vss}
C {sg13g2_pr/rsil.sym} 520 440 0 0 {name=R10 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 520 410 0 1 {name=l35 lab=body_series3}
C {lab_pin.sym} 520 470 0 1 {name=l36 lab=vss}
C {sg13g2_pr/rsil.sym} 780 440 0 0 {name=R11 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 780 410 0 1 {name=l37 lab=nbl_series1}
C {lab_pin.sym} 780 470 0 1 {name=l38 lab=vdd}
T {nBuLay held at vdd} 820 485 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1040 440 0 0 {name=R12 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1040 410 0 1 {name=l39 lab=nbl_series2}
C {lab_pin.sym} 1040 470 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/rsil.sym} 1300 440 0 0 {name=R13 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1300 410 0 1 {name=l41 lab=nbl_series3}
C {lab_pin.sym} 1300 470 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 660 0 0 {name=C10 w=12e-6 l=12e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 630 0 1 {name=l43 lab=gs1}
C {lab_pin.sym} 0 690 0 1 {name=l44 lab=a}
T {holds the off gate near mid-channel, evens the stack} 40 705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 660 0 0 {name=C11 w=12e-6 l=12e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 260 630 0 1 {name=l45 lab=gs1}
C {lab_pin.sym} 260 690 0 1 {name=l46 lab=n1}
C {sg13g2_pr/cap_cmim.sym} 520 660 0 0 {name=C12 w=6e-6 l=6e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 520 630 0 1 {name=l47 lab=gs2}
C {lab_pin.sym} 520 690 0 1 {name=l48 lab=n1}
C {sg13g2_pr/cap_cmim.sym} 780 660 0 0 {name=C13 w=6e-6 l=6e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 780 630 0 1 {name=l49 lab=gs2}
C {lab_pin.sym} 780 690 0 1 {name=l50 lab=n2}
C {sg13g2_pr/cap_cmim.sym} 1040 660 0 0 {name=C3 w=40e-6 l=40e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1040 630 0 1 {name=l51 lab=rf}
C {lab_pin.sym} 1040 690 0 1 {name=l52 lab=t}
T {2.4 pF, shunt arm DC block} 1080 705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 660 0 0 {name=C4 w=40e-6 l=40e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1300 630 0 1 {name=l53 lab=b}
C {lab_pin.sym} 1300 690 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=M4 l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l55 lab=t}
C {lab_pin.sym} -20 880 0 0 {name=l56 lab=gh1}
C {lab_pin.sym} 20 910 0 1 {name=l57 lab=h1}
C {lab_pin.sym} 20 880 0 1 {name=l58 lab=body_shunt1}
T {small, only its off capacitance loads rf} 40 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 880 0 0 {name=M5 l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 850 0 1 {name=l59 lab=h1}
C {lab_pin.sym} 240 880 0 0 {name=l60 lab=gh2}
C {lab_pin.sym} 280 910 0 1 {name=l61 lab=h2}
C {lab_pin.sym} 280 880 0 1 {name=l62 lab=body_shunt2}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 880 0 0 {name=M6 l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 850 0 1 {name=l63 lab=h2}
C {lab_pin.sym} 500 880 0 0 {name=l64 lab=gh3}
C {lab_pin.sym} 540 910 0 1 {name=l65 lab=b}
C {lab_pin.sym} 540 880 0 1 {name=l66 lab=body_shunt3}
C {sg13g2_pr/rsil.sym} 780 880 0 0 {name=R14 w=0.5e-6 l=727.3e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 780 850 0 1 {name=l67 lab=gh2}
C {lab_pin.sym} 780 910 0 1 {name=l68 lab=gh1}
C {sg13g2_pr/rsil.sym} 1040 880 0 0 {name=R15 w=0.5e-6 l=727.3e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1040 850 0 1 {name=l69 lab=gh3}
C {lab_pin.sym} 1040 910 0 1 {name=l70 lab=gh2}
C {sg13g2_pr/rsil.sym} 1300 880 0 0 {name=R16 w=0.5e-6 l=727.3e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1300 850 0 1 {name=l71 lab=enb}
C {lab_pin.sym} 1300 910 0 1 {name=l72 lab=gh3}
C {sg13g2_pr/rsil.sym} 0 1100 0 0 {name=R17 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=body_shunt1}
C {lab_pin.sym} 0 1070 0 1 {name=l73 lab=t}
C {lab_pin.sym} 0 1130 0 1 {name=l74 lab=h1}
C {sg13g2_pr/rsil.sym} 260 1100 0 0 {name=R18 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=body_shunt2}
C {lab_pin.sym} 260 1070 0 1 {name=l75 lab=h1}
C {lab_pin.sym} 260 1130 0 1 {name=l76 lab=h2}
C {sg13g2_pr/rsil.sym} 520 1100 0 0 {name=R19 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=body_shunt3}
C {lab_pin.sym} 520 1070 0 1 {name=l77 lab=h2}
C {lab_pin.sym} 520 1130 0 1 {name=l78 lab=b}
C {sg13g2_pr/rsil.sym} 780 1100 0 0 {name=R20 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 780 1070 0 1 {name=l79 lab=en}
C {lab_pin.sym} 780 1130 0 1 {name=l80 lab=b}
T {channel set to en at the quiet end} 820 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1040 1100 0 0 {name=R21 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1040 1070 0 1 {name=l81 lab=body_shunt1}
C {lab_pin.sym} 1040 1130 0 1 {name=l82 lab=vss}
C {sg13g2_pr/rsil.sym} 1300 1100 0 0 {name=R22 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1300 1070 0 1 {name=l83 lab=body_shunt2}
C {lab_pin.sym} 1300 1130 0 1 {name=l84 lab=vss}
C {sg13g2_pr/rsil.sym} 0 1320 0 0 {name=R23 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 0 1290 0 1 {name=l85 lab=body_shunt3}
C {lab_pin.sym} 0 1350 0 1 {name=l86 lab=vss}
C {sg13g2_pr/rsil.sym} 260 1320 0 0 {name=R24 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 260 1290 0 1 {name=l87 lab=nbl_shunt1}
C {lab_pin.sym} 260 1350 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/rsil.sym} 520 1320 0 0 {name=R25 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 520 1290 0 1 {name=l89 lab=nbl_shunt2}
C {lab_pin.sym} 520 1350 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/rsil.sym} 780 1320 0 0 {name=R26 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 780 1290 0 1 {name=l91 lab=nbl_shunt3}
C {lab_pin.sym} 780 1350 0 1 {name=l92 lab=vdd}
C {capa.sym} 1040 1320 0 0 {name=C5 value=20f m=1}
C {lab_pin.sym} 1040 1290 0 1 {name=l93 lab=ant}
C {lab_pin.sym} 1040 1350 0 1 {name=l94 lab=vss}
T {wire estimate} 1080 1365 0 0 0.2 0.2 {}
C {capa.sym} 1300 1320 0 0 {name=C6 value=20f m=1}
C {lab_pin.sym} 1300 1290 0 1 {name=l95 lab=a}
C {lab_pin.sym} 1300 1350 0 1 {name=l96 lab=vss}
T {wire estimate} 1340 1365 0 0 0.2 0.2 {}
C {capa.sym} 0 1540 0 0 {name=C7 value=20f m=1}
C {lab_pin.sym} 0 1510 0 1 {name=l97 lab=r}
C {lab_pin.sym} 0 1570 0 1 {name=l98 lab=vss}
T {wire estimate} 40 1585 0 0 0.2 0.2 {}
C {capa.sym} 260 1540 0 0 {name=C8 value=20f m=1}
C {lab_pin.sym} 260 1510 0 1 {name=l99 lab=rf}
C {lab_pin.sym} 260 1570 0 1 {name=l100 lab=vss}
T {wire estimate} 300 1585 0 0 0.2 0.2 {}
C {capa.sym} 520 1540 0 0 {name=C9 value=20f m=1}
C {lab_pin.sym} 520 1510 0 1 {name=l101 lab=t}
C {lab_pin.sym} 520 1570 0 1 {name=l102 lab=vss}
T {wire estimate} 560 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 1540 0 0 {name=C14 w=15.2e-6 l=15.2e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 780 1510 0 1 {name=l103 lab=body_series1}
C {lab_pin.sym} 780 1570 0 1 {name=l104 lab=a}
T {0.35 pF, drain junction of M1 stays off at 31 dBm} 820 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1540 0 0 {name=C15 w=16.3e-6 l=16.3e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1040 1510 0 1 {name=l105 lab=nbl_series1}
C {lab_pin.sym} 1040 1570 0 1 {name=l106 lab=vss}
T {0.4 pF, nBuLay swings half the well, stays above vss} 1080 1585 0 0 0.2 0.2 {}
