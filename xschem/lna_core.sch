v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
lna_core.sch       cascode LNA core with gate clamp
------------------------------------------------------------------------------} -900 -560 0 0 0.3 0.3 {font=monospace}
T {gate feed and clamp} -660 -300 0 0 0.3 0.3 {}
T {cascode} -60 -300 0 0 0.3 0.3 {}
T {enable, turn-on boost} 360 -300 0 0 0.3 0.3 {}
T {drain detuning while off} 1240 -300 0 0 0.3 0.3 {}
C {iopin.sym} -900 -440 0 0 {name=p1 lab=g}
C {iopin.sym} -900 -400 0 0 {name=p2 lab=s}
C {iopin.sym} -900 -360 0 0 {name=p3 lab=d}
C {ipin.sym} -900 -320 0 0 {name=p4 lab=vb}
C {ipin.sym} -900 -280 0 0 {name=p5 lab=vcas}
C {ipin.sym} -900 -240 0 0 {name=p6 lab=lna_en}
C {iopin.sym} -900 -200 0 0 {name=p7 lab=vdd}
C {iopin.sym} -900 -160 0 0 {name=p8 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=0.13u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hv cascode takes the drain swing} 40 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -100 0 1 {name=l1 lab=vss}
N 20 -130 20 -200 {lab=d}
C {lab_pin.sym} 20 -200 0 0 {name=l2 lab=d}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M2 l=0.45u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
N -20 -100 -160 -100 {lab=vcas}
C {lab_pin.sym} -160 -100 0 0 {name=l4 lab=vcas}
C {sg13g2_pr/rsil.sym} -380 460 2 0 {name=R1_1 w=0.5e-6 l=181.825e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rsil.sym} -380 380 2 0 {name=R1_2 w=0.5e-6 l=181.825e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rsil.sym} -380 300 2 0 {name=R1_3 w=0.5e-6 l=181.825e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rsil.sym} -380 220 2 0 {name=R1_4 w=0.5e-6 l=181.825e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
T {2.4 pF, cascode gate RF ground} -260 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 -40 0 0 {name=l5 lab=vss}

N 20 -70 20 0 {lab=x}
N 20 0 20 70 {lab=x}
C {lab_pin.sym} 20 0 0 0 {name=l6 lab=x}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 400 0 0 {name=M7 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}

C {sg13g2_pr/cap_cmim.sym} -100 -70 0 0 {name=C1 w=40e-6 l=40e-6 model=cap_cmim spiceprefix=X m=1}
T {240 um at 6.5 mA, Cgs sets Lg to 8 nH} 40 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
N 20 130 20 200 {lab=s}
C {lab_pin.sym} 20 200 0 1 {name=l9 lab=s}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 160 0 0 {name=M3 l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}

N -700 100 -580 100 {lab=g}
N -580 100 -480 100 {lab=g}
N -480 100 -380 100 {lab=g}
N -380 100 -20 100 {lab=g}
C {lab_pin.sym} -700 100 0 0 {name=l11 lab=g}

C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {gate clamp while off, 14 ohm} -760 230 0 0 0.2 0.2 {}
N -580 130 -580 100 {lab=g}
C {lab_pin.sym} -620 160 0 0 {name=l12 lab=lna_off}
C {lab_pin.sym} -580 190 0 1 {name=l13 lab=vss}
C {lab_pin.sym} -580 160 0 1 {name=l14 lab=vss}

C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {shorts R1 during turn-on} -620 460 0 0 0.2 0.2 {}
T {14 pF at g follows vb in 10 ns} -620 480 0 0 0.2 0.2 {}
N -480 370 -480 100 {lab=g}
C {lab_pin.sym} -520 400 0 0 {name=l15 lab=boost}
C {lab_pin.sym} -480 400 0 1 {name=l16 lab=vss}
N -480 430 -480 520 {lab=vb}
N -480 520 -380 520 {lab=vb}
N -380 520 -280 520 {lab=vb}
C {lab_pin.sym} -280 520 0 1 {name=l17 lab=vb}
C {sg13g2_pr/rppd.sym} 700 -100 0 0 {name=R4_1 w=0.5e-6 l=116.75e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 700 -180 0 0 {name=R4_2 w=0.5e-6 l=116.75e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 700 -260 0 0 {name=R4_3 w=0.5e-6 l=116.75e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 700 -340 0 0 {name=R4_4 w=0.5e-6 l=116.75e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
T {10k gate feed, low noise current} -360 400 0 0 0.2 0.2 {}
T {four 182 um rows, as drawn} -360 420 0 0 0.2 0.2 {}
N -380 190 -380 100 {lab=g}
N -380 270 -380 250 {}
N -380 350 -380 330 {}
N -380 430 -380 410 {}
N -380 490 -380 520 {lab=vb}

C {sg13g2_pr/cap_cmim.sym} 760 30 0 0 {name=C8 w=50e-6 l=50e-6 model=cap_cmim spiceprefix=X m=1}
T {twice M5, equal edges} 440 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -130 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 420 -100 0 1 {name=l19 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -100 0 0 {name=M8 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {small inverter, drives the clamp gates} 440 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 130 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l21 lab=vss}
N 380 -100 380 100 {lab=lna_en}
N 300 0 380 0 {lab=lna_en}
C {lab_pin.sym} 300 0 0 0 {name=l22 lab=lna_en}
N 420 -70 420 70 {lab=lna_off}
N 420 0 500 0 {lab=lna_off}
C {lab_pin.sym} 500 0 0 1 {name=l23 lab=lna_off}

C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=M9 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {240k, window of 0.6 us with C8} 720 -260 0 0 0.2 0.2 {}
T {four 117 um rows, as drawn} 720 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -370 0 0 {name=l24 lab=lna_en}
N 700 -150 700 -130 {}
N 700 -230 700 -210 {}
N 700 -310 700 -290 {}
N 700 -70 700 0 {lab=timer}
N 700 0 760 0 {lab=timer}
N 760 0 860 0 {lab=timer}
N 860 0 980 0 {lab=timer}
C {lab_pin.sym} 760 0 3 0 {name=l25 lab=timer}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 60 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {3.8 pF} 700 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 60 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 -100 0 0 {name=C6 w=40e-6 l=40e-6 model=cap_cmim spiceprefix=X m=1}
T {empties the timer at once} 780 130 0 0 0.2 0.2 {}
T {when the LNA turns off} 780 150 0 0 0.2 0.2 {}
N 860 30 860 0 {lab=timer}
C {lab_pin.sym} 820 60 0 0 {name=l27 lab=lna_off}
C {lab_pin.sym} 860 90 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 860 60 0 1 {name=l29 lab=vss}

C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=M6 l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long gates, slow edge} 1040 -160 0 0 0.2 0.2 {}
T {and low crowbar current} 1040 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -130 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1020 -100 0 1 {name=l31 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1300 90 0 0 {name=C7 w=40e-6 l=40e-6 model=cap_cmim spiceprefix=X m=1}
T {as M8, half width for equal edges} 1040 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 130 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l33 lab=vss}
N 980 -100 980 0 {lab=timer}
N 980 0 980 100 {lab=timer}
N 1020 -70 1020 0 {lab=boost}
N 1020 0 1020 70 {lab=boost}
N 1020 0 1100 0 {lab=boost}
C {lab_pin.sym} 1100 0 0 1 {name=l34 lab=boost}

C {sg13g2_pr/rsil.sym} 1420 -80 0 0 {name=R2_1 w=0.5e-6 l=181.825e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rsil.sym} 1500 -170 0 0 {name=R2_2 w=0.5e-6 l=181.825e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rsil.sym} 1580 -170 2 0 {name=R2_3 w=0.5e-6 l=181.825e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rsil.sym} 1660 -170 0 0 {name=R2_4 w=0.5e-6 l=181.825e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
T {couples the drain tank} 1120 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 -130 0 0 {name=l35 lab=d}
N 1300 -70 1300 -50 {lab=t}
N 1300 -50 1300 -30 {lab=t}
N 1300 -50 1420 -50 {lab=t}
N 1420 -50 1500 -50 {lab=t}
C {lab_pin.sym} 1300 -50 0 0 {name=l36 lab=t}
C {sg13g2_pr/rsil.sym} 1500 -20 0 0 {name=R3_1 w=0.5e-6 l=181.825e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rsil.sym} 1580 -20 2 0 {name=R3_2 w=0.5e-6 l=181.825e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rsil.sym} 1660 -20 0 0 {name=R3_3 w=0.5e-6 l=181.825e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rsil.sym} 1740 -20 2 0 {name=R3_4 w=0.5e-6 l=181.825e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
T {channel set to lna_en} 1700 -200 0 0 0.2 0.2 {}
T {four 182 um rows each, as drawn} 1520 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1660 -230 0 1 {name=l37 lab=lna_en}
N 1420 -110 1420 -140 {}
N 1420 -140 1500 -140 {}
N 1500 -200 1580 -200 {}
N 1580 -140 1660 -140 {}
N 1660 -200 1660 -230 {lab=lna_en}
T {shorts the drain tank while off, so the} 1100 190 0 0 0.2 0.2 {}
T {bypass sees no series resonance at rxo} 1100 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 0 0 0 {name=l38 lab=lna_off}
C {lab_pin.sym} 1300 0 0 1 {name=l39 lab=vss}
N 1300 30 1300 45 {lab=u}
N 1300 45 1300 60 {lab=u}
N 1300 45 1400 45 {lab=u}
C {lab_pin.sym} 1400 45 3 0 {name=l41 lab=u}
N 1500 10 1580 10 {}
N 1580 -50 1660 -50 {}
N 1660 10 1740 10 {}
N 1740 -50 1780 -50 {lab=u}
C {lab_pin.sym} 1780 -50 0 1 {name=l42 lab=u}
C {lab_pin.sym} 1300 120 0 0 {name=l40 lab=vss}
