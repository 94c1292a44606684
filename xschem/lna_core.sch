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
T {240 um at 6.5 mA, Cgs sets Lg to 9 nH} 40 45 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=C1 w=40e-6 l=40e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 780 -30 0 1 {name=l11 lab=vcas}
C {lab_pin.sym} 780 30 0 1 {name=l12 lab=vss}
T {2.4 pF, cascode gate RF ground} 820 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=M3 l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l13 lab=g}
C {lab_pin.sym} 1020 0 0 0 {name=l14 lab=lna_off}
C {lab_pin.sym} 1060 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l16 lab=vss}
T {gate clamp while off, 14 ohm} 1080 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l18 lab=lna_en}
C {lab_pin.sym} 1320 30 0 1 {name=l19 lab=lna_off}
C {lab_pin.sym} 1320 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l21 lab=lna_off}
C {lab_pin.sym} -20 220 0 0 {name=l22 lab=lna_en}
C {lab_pin.sym} 20 250 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 220 0 0 {name=C6 w=40e-6 l=40e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 260 190 0 1 {name=l25 lab=d}
C {lab_pin.sym} 260 250 0 1 {name=l26 lab=t}
T {detuning branch} 300 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 220 0 0 {name=M6 l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l27 lab=t}
C {lab_pin.sym} 500 220 0 0 {name=l28 lab=lna_off}
C {lab_pin.sym} 540 250 0 1 {name=l29 lab=u}
C {lab_pin.sym} 540 220 0 1 {name=l30 lab=vss}
T {shorts the drain tank while off, so the bypass sees no series resonance at rxo} 560 265 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 220 0 0 {name=C7 w=40e-6 l=40e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 780 190 0 1 {name=l31 lab=u}
C {lab_pin.sym} 780 250 0 1 {name=l32 lab=vss}
C {sg13g2_pr/rsil.sym} 1040 220 0 0 {name=R2 w=0.5e-6 l=727.3e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1040 190 0 1 {name=l33 lab=lna_en}
C {lab_pin.sym} 1040 250 0 1 {name=l34 lab=t}
T {channel set to lna_en} 1080 265 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1300 220 0 0 {name=R3 w=0.5e-6 l=727.3e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1300 190 0 1 {name=l35 lab=t}
C {lab_pin.sym} 1300 250 0 1 {name=l36 lab=u}
C {capa.sym} 0 440 0 0 {name=C3 value=20f m=1}
C {lab_pin.sym} 0 410 0 1 {name=l37 lab=g}
C {lab_pin.sym} 0 470 0 1 {name=l38 lab=vss}
T {wire estimate} 40 485 0 0 0.2 0.2 {}
C {capa.sym} 260 440 0 0 {name=C4 value=20f m=1}
C {lab_pin.sym} 260 410 0 1 {name=l39 lab=x}
C {lab_pin.sym} 260 470 0 1 {name=l40 lab=vss}
T {wire estimate} 300 485 0 0 0.2 0.2 {}
C {capa.sym} 520 440 0 0 {name=C5 value=20f m=1}
C {lab_pin.sym} 520 410 0 1 {name=l41 lab=d}
C {lab_pin.sym} 520 470 0 1 {name=l42 lab=vss}
T {wire estimate} 560 485 0 0 0.2 0.2 {}
