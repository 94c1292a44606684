v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
sw_throw_rx.sch    RX throw, cross-biased stacks
------------------------------------------------------------------------------} -900 -800 0 0 0.3 0.3 {font=monospace}
T {series arm, ANT above, LNA input below} -260 -700 0 0 0.3 0.3 {}
T {shunt arm} 520 460 0 0 0.3 0.3 {}
T {rsil bars are 0.5 um wide, 7 ohm a square at tt} -900 1500 0 0 0.2 0.2 {}
C {ipin.sym} -800 -600 0 0 {name=p1 lab=ant}
C {iopin.sym} -800 -560 0 0 {name=p2 lab=rf}
C {ipin.sym} -800 -520 0 0 {name=p3 lab=en}
C {ipin.sym} -800 -480 0 0 {name=p4 lab=enb}
C {iopin.sym} -800 -440 0 0 {name=p5 lab=vdd}
C {iopin.sym} -800 -400 0 0 {name=p6 lab=vss}
C {iopin.sym} -800 -340 0 0 {name=p7 lab=body_series1}
C {iopin.sym} -800 -300 0 0 {name=p8 lab=body_series2}
C {iopin.sym} -800 -260 0 0 {name=p9 lab=body_series3}
C {iopin.sym} -800 -220 0 0 {name=p10 lab=body_shunt1}
C {iopin.sym} -800 -180 0 0 {name=p11 lab=body_shunt2}
C {iopin.sym} -800 -140 0 0 {name=p12 lab=body_shunt3}
C {iopin.sym} -800 -80 0 0 {name=p13 lab=nbl_series1}
C {iopin.sym} -800 -40 0 0 {name=p14 lab=nbl_series2}
C {iopin.sym} -800 0 0 0 {name=p15 lab=nbl_series3}
C {iopin.sym} -800 40 0 0 {name=p16 lab=nbl_shunt1}
C {iopin.sym} -800 80 0 0 {name=p17 lab=nbl_shunt2}
C {iopin.sym} -800 120 0 0 {name=p18 lab=nbl_shunt3}

N 0 -560 0 -500 {lab=ant}
C {lab_pin.sym} 0 -560 0 0 {name=l1 lab=ant}
C {sg13g2_pr/cap_cmim.sym} 0 -470 0 0 {name=C1 w=75e-6 l=75e-6 model=cap_cmim spiceprefix=X m=1}
T {8.5 pF DC block, 8 ohm at 2.45 GHz} 40 -490 0 0 0.2 0.2 {}
N 0 -440 0 -420 {lab=a}
N 0 -420 0 -330 {lab=a}
C {lab_pin.sym} 0 -380 0 1 {name=l2 lab=a}

C {sg13g2_pr/cap_cmim.sym} 0 470 0 0 {name=C2 w=75e-6 l=75e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 -300 0 1 {name=l3 lab=body_series1}
N 0 -330 160 -330 {lab=a}
N 0 -270 160 -270 {lab=n1}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -300 0 0 {name=M1 l=0.45u w=400u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 0 0 0 {name=M2 l=0.45u w=400u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -330 0 1 {name=l4 lab=body_series1}
C {lab_pin.sym} 300 -270 0 1 {name=l5 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 300 0 0 {name=M3 l=0.45u w=400u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
N -120 -420 0 -420 {lab=a}
N -120 -360 -120 -300 {lab=gs1}
C {sg13g2_pr/rsil.sym} -200 -150 2 0 {name=R1 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
N -120 -300 -120 -240 {lab=gs1}
N -120 -180 0 -180 {lab=n1}
N -40 -300 -120 -300 {lab=gs1}
N -120 -300 -200 -300 {lab=gs1}
C {lab_pin.sym} -200 -300 0 0 {name=l6 lab=gs1}

N 0 -270 0 -180 {lab=n1}
N 0 -180 0 -120 {lab=n1}
N 0 -120 0 -30 {lab=n1}
C {lab_pin.sym} 0 -150 0 1 {name=l7 lab=n1}
C {sg13g2_pr/rsil.sym} -200 150 2 0 {name=R2 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
N -200 -300 -200 -180 {lab=gs1}
N -200 -120 -200 0 {lab=gs2}

C {sg13g2_pr/rsil.sym} -200 450 2 0 {name=R3 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 0 0 0 1 {name=l8 lab=body_series2}
N 0 -30 160 -30 {lab=n1}
N 0 30 160 30 {lab=n2}
C {sg13g2_pr/rsil.sym} 160 -300 0 0 {name=R4 w=0.5e-6 l=144.4e-6 model=rsil spiceprefix=X b=0 m=1 body=body_series1}
C {sg13g2_pr/rsil.sym} 160 0 0 0 {name=R5 w=0.5e-6 l=144.4e-6 model=rsil spiceprefix=X b=0 m=1 body=body_series2}
C {lab_pin.sym} 300 -30 0 1 {name=l9 lab=body_series2}
C {lab_pin.sym} 300 30 0 1 {name=l10 lab=vss}
C {sg13g2_pr/rsil.sym} 160 300 0 0 {name=R6 w=0.5e-6 l=144.4e-6 model=rsil spiceprefix=X b=0 m=1 body=body_series3}
N -120 -120 0 -120 {lab=n1}
N -120 -60 -120 0 {lab=gs2}
C {sg13g2_pr/rsil.sym} -100 420 2 0 {name=R7 w=0.5e-6 l=144.4e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
N -120 0 -120 60 {lab=gs2}
N -120 120 0 120 {lab=n2}
N -40 0 -120 0 {lab=gs2}
N -120 0 -200 0 {lab=gs2}
C {lab_pin.sym} -200 0 0 0 {name=l11 lab=gs2}

N 0 30 0 120 {lab=n2}
N 0 120 0 270 {lab=n2}
C {lab_pin.sym} 0 200 0 1 {name=l12 lab=n2}
C {sg13g2_pr/rsil.sym} 300 -300 0 0 {name=R8 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
N -200 0 -200 120 {lab=gs2}
N -200 180 -200 300 {lab=gs3}

C {sg13g2_pr/rsil.sym} 300 0 0 0 {name=R9 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 0 300 0 1 {name=l13 lab=body_series3}
N 0 270 160 270 {lab=n2}
N 0 330 160 330 {lab=r}
C {sg13g2_pr/rsil.sym} 300 300 0 0 {name=R10 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rsil.sym} -600 700 0 0 {name=R11 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 300 270 0 1 {name=l14 lab=body_series3}
C {lab_pin.sym} 300 330 0 1 {name=l15 lab=vss}
N -40 300 -200 300 {lab=gs3}
C {lab_pin.sym} -200 300 0 0 {name=l16 lab=gs3}
C {sg13g2_pr/rsil.sym} -500 700 0 0 {name=R12 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
N -200 300 -200 420 {lab=gs3}
C {lab_pin.sym} -200 480 0 0 {name=l17 lab=en}

T {W: 400 um, 3.5 ohm on at tt,
0.9 dB for the stack} -560 -260 0 0 0.2 0.2 {}
T {balance capacitors hold the off gate
near mid-channel and even the off
stack, larger on the ANT device} -560 -90 0 0 0.2 0.2 {}
T {5 kOhm gate feeds chained from the
quiet end, so each bar sees one
device's swing} -560 160 0 0 0.2 0.2 {}
T {2 kOhm drain-source bars, each over
its own well} 200 -420 0 0 0.2 0.2 {}
T {5 kOhm, the well floats at RF} 340 -310 0 0 0.2 0.2 {}

N 0 330 0 390 {lab=r}
N 0 390 0 440 {lab=r}
C {lab_pin.sym} 0 360 0 0 {name=l18 lab=r}
N 0 390 -100 390 {lab=r}
C {sg13g2_pr/rsil.sym} -400 700 0 0 {name=R13 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} -100 450 0 0 {name=l19 lab=enb}
T {2 kOhm, channel set to enb at the quiet end} -560 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -120 -390 2 0 {name=C10 w=12e-6 l=12e-6 model=cap_cmim spiceprefix=X m=1}
T {8.5 pF DC block} 40 460 0 0 0.2 0.2 {}
N 0 500 0 530 {lab=rf}
N 0 530 0 600 {lab=rf}
C {lab_pin.sym} 0 600 0 0 {name=l20 lab=rf}

N 0 530 700 530 {lab=rf}
C {sg13g2_pr/cap_cmim.sym} -120 -210 0 0 {name=C11 w=12e-6 l=12e-6 model=cap_cmim spiceprefix=X m=1}
T {2.4 pF, shunt arm DC block} 740 540 0 0 0.2 0.2 {}
N 700 590 700 650 {lab=t}
C {lab_pin.sym} 700 620 0 1 {name=l21 lab=t}

C {sg13g2_pr/cap_cmim.sym} -120 -90 2 0 {name=C12 w=6e-6 l=6e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 700 680 0 1 {name=l22 lab=body_shunt1}
N 700 650 860 650 {lab=t}
N 700 710 860 710 {lab=h1}
C {sg13g2_pr/cap_cmim.sym} -120 90 0 0 {name=C13 w=6e-6 l=6e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} 700 560 0 0 {name=C3 w=40e-6 l=40e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1000 650 0 1 {name=l23 lab=body_shunt1}
C {lab_pin.sym} 1000 710 0 1 {name=l24 lab=vss}
N 660 680 500 680 {lab=gh1}
C {lab_pin.sym} 500 680 0 0 {name=l25 lab=gh1}

N 700 710 700 890 {lab=h1}
C {lab_pin.sym} 700 800 0 1 {name=l26 lab=h1}
C {sg13g2_pr/cap_cmim.sym} 700 1310 0 0 {name=C4 w=40e-6 l=40e-6 model=cap_cmim spiceprefix=X m=1}
N 500 680 500 770 {lab=gh1}
N 500 830 500 920 {lab=gh2}

C {sg13g2_pr/sg13_hv_nmos.sym} 680 680 0 0 {name=M4 l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 920 0 1 {name=l27 lab=body_shunt2}
N 700 890 860 890 {lab=h1}
N 700 950 860 950 {lab=h2}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 920 0 0 {name=M5 l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 1160 0 0 {name=M6 l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 890 0 1 {name=l28 lab=body_shunt2}
C {lab_pin.sym} 1000 950 0 1 {name=l29 lab=vss}
N 660 920 500 920 {lab=gh2}
C {lab_pin.sym} 500 920 0 0 {name=l30 lab=gh2}

N 700 950 700 1130 {lab=h2}
C {lab_pin.sym} 700 1040 0 1 {name=l31 lab=h2}
C {sg13g2_pr/rsil.sym} 500 800 2 0 {name=R14 w=0.5e-6 l=727.3e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
N 500 920 500 1010 {lab=gh2}
N 500 1070 500 1160 {lab=gh3}

C {sg13g2_pr/rsil.sym} 500 1040 2 0 {name=R15 w=0.5e-6 l=727.3e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 700 1160 0 1 {name=l32 lab=body_shunt3}
N 700 1130 860 1130 {lab=h2}
N 700 1190 860 1190 {lab=b}
C {sg13g2_pr/rsil.sym} 500 1280 2 0 {name=R16 w=0.5e-6 l=727.3e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rsil.sym} 860 680 0 0 {name=R17 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=body_shunt1}
C {lab_pin.sym} 1000 1130 0 1 {name=l33 lab=body_shunt3}
C {lab_pin.sym} 1000 1190 0 1 {name=l34 lab=vss}
N 660 1160 500 1160 {lab=gh3}
C {lab_pin.sym} 500 1160 0 0 {name=l35 lab=gh3}
C {sg13g2_pr/rsil.sym} 860 920 0 0 {name=R18 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=body_shunt2}
N 500 1160 500 1250 {lab=gh3}
C {lab_pin.sym} 500 1310 0 0 {name=l36 lab=enb}

N 700 1190 700 1230 {lab=b}
N 700 1230 700 1280 {lab=b}
C {lab_pin.sym} 700 1250 0 1 {name=l37 lab=b}
N 700 1230 600 1230 {lab=b}
C {sg13g2_pr/rsil.sym} 860 1160 0 0 {name=R19 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=body_shunt3}
C {lab_pin.sym} 600 1290 0 0 {name=l38 lab=en}
C {sg13g2_pr/rsil.sym} 600 1260 2 0 {name=R20 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 700 1340 0 1 {name=l39 lab=vss}
T {RF ground of the shunt arm} 740 1300 0 0 0.2 0.2 {}

T {W: a quarter of the series width,
small, only its off capacitance
loads rf} 1080 1000 0 0 0.2 0.2 {}
T {10 kOhm gate feeds, fed from enb
at the quiet end} 200 1360 0 0 0.2 0.2 {}
T {5 kOhm, channel set to en at the quiet end} 200 1400 0 0 0.2 0.2 {}

C {sg13g2_pr/rsil.sym} 1000 680 0 0 {name=R21 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} -600 670 0 1 {name=l40 lab=nbl_series1}
C {lab_pin.sym} -600 730 0 1 {name=l41 lab=vdd}
C {sg13g2_pr/rsil.sym} 1000 920 0 0 {name=R22 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} -500 670 0 1 {name=l42 lab=nbl_series2}
C {lab_pin.sym} -500 730 0 1 {name=l43 lab=vdd}
C {sg13g2_pr/rsil.sym} 1000 1160 0 0 {name=R23 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} -400 670 0 1 {name=l44 lab=nbl_series3}
C {lab_pin.sym} -400 730 0 1 {name=l45 lab=vdd}
C {sg13g2_pr/rsil.sym} -600 880 0 0 {name=R24 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} -600 850 0 1 {name=l46 lab=nbl_shunt1}
C {lab_pin.sym} -600 910 0 1 {name=l47 lab=vdd}
C {sg13g2_pr/rsil.sym} -500 880 0 0 {name=R25 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} -500 850 0 1 {name=l48 lab=nbl_shunt2}
C {lab_pin.sym} -500 910 0 1 {name=l49 lab=vdd}
C {sg13g2_pr/rsil.sym} -400 880 0 0 {name=R26 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} -400 850 0 1 {name=l50 lab=nbl_shunt3}
C {lab_pin.sym} -400 910 0 1 {name=l51 lab=vdd}
T {5 kOhm, each nBuLay held at vdd
and floating at RF} -640 960 0 0 0.2 0.2 {}

C {capa.sym} -600 1300 0 0 {name=C5 value=20f m=1}
C {lab_pin.sym} -600 1070 0 1 {name=l52 lab=body_series1}
C {lab_pin.sym} -600 1130 0 1 {name=l53 lab=a}
T {0.35 pF, the drain junction of
M1 stays off at 31 dBm} -640 1160 0 0 0.2 0.2 {}
C {capa.sym} -500 1300 0 0 {name=C6 value=20f m=1}
C {lab_pin.sym} -300 1070 0 1 {name=l54 lab=nbl_series1}
C {lab_pin.sym} -300 1130 0 1 {name=l55 lab=vss}
T {0.4 pF, nBuLay swings half
the well, stays above vss} -340 1160 0 0 0.2 0.2 {}

C {capa.sym} -400 1300 0 0 {name=C7 value=20f m=1}
C {lab_pin.sym} -600 1270 0 1 {name=l56 lab=ant}
C {lab_pin.sym} -600 1330 0 1 {name=l57 lab=vss}
C {capa.sym} -300 1300 0 0 {name=C8 value=20f m=1}
C {lab_pin.sym} -500 1270 0 1 {name=l58 lab=a}
C {lab_pin.sym} -500 1330 0 1 {name=l59 lab=vss}
C {capa.sym} -200 1300 0 0 {name=C9 value=20f m=1}
C {lab_pin.sym} -400 1270 0 1 {name=l60 lab=r}
C {lab_pin.sym} -400 1330 0 1 {name=l61 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -600 1100 0 0 {name=C14 w=15.2e-6 l=15.2e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} -300 1270 0 1 {name=l62 lab=rf}
C {lab_pin.sym} -300 1330 0 1 {name=l63 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 1100 0 0 {name=C15 w=16.3e-6 l=16.3e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} -200 1270 0 1 {name=l64 lab=t}
C {lab_pin.sym} -200 1330 0 1 {name=l65 lab=vss}
T {wire estimates} -640 1360 0 0 0.2 0.2 {}
