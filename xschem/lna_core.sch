v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
lna_core.sch       cascode LNA core with gate clamp
------------------------------------------------------------------------------} -400 -220 0 0 0.3 0.3 {font=monospace}
C {iopin.sym} -400 0 0 0 {name=p1 lab=g}
C {iopin.sym} -400 40 0 0 {name=p2 lab=s}
C {iopin.sym} -400 80 0 0 {name=p3 lab=d}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vb}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vcas}
C {ipin.sym} -400 200 0 0 {name=p6 lab=lna_en}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=s}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {240 um at 6.5 mA, Cgs sets Lg to 8 nH} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=M2 l=0.45u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=d}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=vcas}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=x}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {hv cascode takes the drain swing} 300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 520 0 0 0 {name=R1 w=0.5e-6 l=727.3e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=vb}
C {lab_pin.sym} 520 30 0 1 {name=l10 lab=g}
T {10k gate feed, low noise current} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=M7 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l11 lab=g}
C {lab_pin.sym} 760 0 0 0 {name=l12 lab=boost}
C {lab_pin.sym} 800 30 0 1 {name=l13 lab=vb}
C {lab_pin.sym} 800 0 0 1 {name=l14 lab=vss}
T {shorts R1 during turn-on, 14 pF at g follows vb in 10 ns} 820 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=C1 w=40e-6 l=40e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1040 -30 0 1 {name=l15 lab=vcas}
C {lab_pin.sym} 1040 30 0 1 {name=l16 lab=vss}
T {2.4 pF, cascode gate RF ground} 1080 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=M3 l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l17 lab=g}
C {lab_pin.sym} 1280 0 0 0 {name=l18 lab=lna_off}
C {lab_pin.sym} 1320 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l20 lab=vss}
T {gate clamp while off, 14 ohm} 1340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l22 lab=lna_en}
C {lab_pin.sym} 20 250 0 1 {name=l23 lab=lna_off}
C {lab_pin.sym} 20 220 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 220 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 1 {name=l25 lab=lna_off}
C {lab_pin.sym} 240 220 0 0 {name=l26 lab=lna_en}
C {lab_pin.sym} 280 250 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 280 220 0 1 {name=l28 lab=vss}
C {sg13g2_pr/rppd.sym} 520 220 0 0 {name=R4 w=0.5e-6 l=467e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 520 190 0 1 {name=l29 lab=lna_en}
C {lab_pin.sym} 520 250 0 1 {name=l30 lab=timer}
T {240k, window of 0.6 us with C8} 560 265 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 220 0 0 {name=C8 w=50e-6 l=50e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 780 190 0 1 {name=l31 lab=timer}
C {lab_pin.sym} 780 250 0 1 {name=l32 lab=vss}
T {3.8 pF} 820 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 220 0 0 {name=M8 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1020 220 0 0 {name=l34 lab=timer}
C {lab_pin.sym} 1060 250 0 1 {name=l35 lab=boost}
C {lab_pin.sym} 1060 220 0 1 {name=l36 lab=vdd}
T {long gates, slow edge and low crowbar current} 1080 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 220 0 0 {name=M9 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 1 {name=l37 lab=boost}
C {lab_pin.sym} 1280 220 0 0 {name=l38 lab=timer}
C {lab_pin.sym} 1320 250 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1320 220 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l41 lab=timer}
C {lab_pin.sym} -20 440 0 0 {name=l42 lab=lna_off}
C {lab_pin.sym} 20 470 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l44 lab=vss}
T {empties the timer at once when the LNA turns off} 40 485 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 440 0 0 {name=C6 w=40e-6 l=40e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 260 410 0 1 {name=l45 lab=d}
C {lab_pin.sym} 260 470 0 1 {name=l46 lab=t}
T {detuning branch} 300 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 440 0 0 {name=M6 l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l47 lab=t}
C {lab_pin.sym} 500 440 0 0 {name=l48 lab=lna_off}
C {lab_pin.sym} 540 470 0 1 {name=l49 lab=u}
C {lab_pin.sym} 540 440 0 1 {name=l50 lab=vss}
T {shorts the drain tank while off, so the bypass sees no series resonance at rxo} 560 485 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 440 0 0 {name=C7 w=40e-6 l=40e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 780 410 0 1 {name=l51 lab=u}
C {lab_pin.sym} 780 470 0 1 {name=l52 lab=vss}
C {sg13g2_pr/rsil.sym} 1040 440 0 0 {name=R2 w=0.5e-6 l=727.3e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1040 410 0 1 {name=l53 lab=lna_en}
C {lab_pin.sym} 1040 470 0 1 {name=l54 lab=t}
T {channel set to lna_en} 1080 485 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1300 440 0 0 {name=R3 w=0.5e-6 l=727.3e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1300 410 0 1 {name=l55 lab=t}
C {lab_pin.sym} 1300 470 0 1 {name=l56 lab=u}
C {capa.sym} 0 660 0 0 {name=C3 value=20f m=1}
C {lab_pin.sym} 0 630 0 1 {name=l57 lab=g}
C {lab_pin.sym} 0 690 0 1 {name=l58 lab=vss}
T {wire estimate} 40 705 0 0 0.2 0.2 {}
C {capa.sym} 260 660 0 0 {name=C4 value=20f m=1}
C {lab_pin.sym} 260 630 0 1 {name=l59 lab=x}
C {lab_pin.sym} 260 690 0 1 {name=l60 lab=vss}
T {wire estimate} 300 705 0 0 0.2 0.2 {}
C {capa.sym} 520 660 0 0 {name=C5 value=20f m=1}
C {lab_pin.sym} 520 630 0 1 {name=l61 lab=d}
C {lab_pin.sym} 520 690 0 1 {name=l62 lab=vss}
T {wire estimate} 560 705 0 0 0.2 0.2 {}
