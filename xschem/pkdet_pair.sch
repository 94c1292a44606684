v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
pkdet_pair.sch     peak detectors A and B with one bias mirror
------------------------------------------------------------------------------} -600 -860 0 0 0.3 0.3 {font=monospace}
C {ipin.sym} -600 -700 0 0 {name=p1 lab=ina}
C {ipin.sym} -600 -660 0 0 {name=p2 lab=inb}
C {opin.sym} -600 -620 0 0 {name=p3 lab=peaka}
C {opin.sym} -600 -580 0 0 {name=p4 lab=peakb}
C {iopin.sym} -600 -540 0 0 {name=p5 lab=bias}
C {ipin.sym} -600 -500 0 0 {name=p6 lab=en}
C {ipin.sym} -600 -460 0 0 {name=p7 lab=ibias}
C {iopin.sym} -600 -420 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p9 lab=vss}
T {Both replicas drive the one bias node, so their mismatch moves A and B
together. MFA, MFB, MSWA and MSWB are drawn as 2 um fingers, ABBA.} -600 -320 0 0 0.2 0.2 {}

T {detector A} -40 -420 0 0 0.4 0.4 {}

T {enable} -40 -320 0 0 0.3 0.3 {}
N -20 -200 -20 -100 {lab=en}
N -60 -150 -20 -150 {lab=en}
N 20 -170 20 -130 {lab=enba}
C {lab_pin.sym} -60 -150 0 0 {name=l1 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MPENA l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 2 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -200 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MNENA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -70 2 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -100 2 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -150 2 0 {name=l6 sig_type=std_logic lab=enba}
T {minimum inverter} 40 -60 0 0 0.2 0.2 {}

T {gate-reset drive} 180 -320 0 0 0.3 0.3 {}
N 220 -170 220 -130 {lab=rstga}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=MRFA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l8 sig_type=std_logic lab=enba}
C {lab_pin.sym} 220 -200 2 0 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=MRBA l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 180 -100 180 -150 {lab=rstga}
N 180 -150 220 -150 {lab=rstga}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -100 0 0 {name=MRPA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 -150 360 -150 {lab=rstga}
N 360 -150 360 -130 {lab=rstga}
C {lab_pin.sym} 320 -100 0 0 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} 360 -70 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 -100 2 0 {name=l12 sig_type=std_logic lab=vss}
T {pulls rstga to vss while on} 300 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -70 2 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -100 2 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -150 2 0 {name=l15 sig_type=std_logic lab=rstga}
T {follower: rstga sits near vdd - 1 V, so the resets
see no more than that at their gates, and the gate
reset's gate-drain stays under 3.6 V while the tap
pulls its drain below vss} 240 -300 0 0 0.2 0.2 {}
T {20 um long diode, about 1 uA} 140 -40 0 0 0.2 0.2 {}

T {bias mirror, one for A and B} 520 -320 0 0 0.3 0.3 {}
N 620 -170 620 -150 {lab=mirror}
N 620 -150 620 -130 {lab=mirror}
N 580 -200 580 -150 {lab=mirror}
N 580 -150 620 -150 {lab=mirror}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MP1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -200 2 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -150 2 0 {name=l18 sig_type=std_logic lab=mirror}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=MM1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l19 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 -70 2 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -100 2 0 {name=l21 sig_type=std_logic lab=vss}
T {10 uA, copies the bias diode} 440 -40 0 0 0.2 0.2 {}

T {replica A} 760 -320 0 0 0.3 0.3 {}
N 820 -170 820 -150 {lab=bias}
N 820 -150 820 -130 {lab=bias}
N 780 -100 780 -150 {lab=bias}
N 780 -150 820 -150 {lab=bias}
N 820 -70 820 -50 {lab=levela}
N 820 -50 820 -30 {lab=levela}
N 780 0 780 -50 {lab=levela}
N 780 -50 820 -50 {lab=levela}
N 820 -150 980 -150 {lab=bias}
N 980 -150 1100 -150 {lab=bias}
N 980 -150 980 -130 {lab=bias}
N 1100 -150 1100 -130 {lab=bias}
C {lab_pin.sym} 780 -200 0 0 {name=l22 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 820 -50 2 0 {name=l23 sig_type=std_logic lab=levela}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MP2A l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 2 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -200 2 0 {name=l25 sig_type=std_logic lab=vdd}
T {10 uA into the replica} 840 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=MREPA l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -100 2 0 {name=l26 sig_type=std_logic lab=vss}
T {two followers at the bleed density} 840 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MLEVA l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 30 2 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 2 0 {name=l28 sig_type=std_logic lab=vss}
T {level diode, idle output near 0.5 V} 840 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -100 0 0 {name=MOFFA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -100 0 0 {name=l29 sig_type=std_logic lab=rstga}
C {lab_pin.sym} 980 -70 2 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -100 2 0 {name=l31 sig_type=std_logic lab=vss}
T {grounds bias and
the pads while off} 1000 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -100 0 0 {name=CBIASA model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -70 2 0 {name=l32 sig_type=std_logic lab=vss}
T {1 pF, RF ground
for the pad legs} 1120 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -150 2 0 {name=l33 sig_type=std_logic lab=bias}

T {peak detector A} 1380 -420 0 0 0.3 0.3 {}
N 1400 -360 1400 -330 {lab=ina}
N 1400 -270 1400 -200 {lab=gatea}
N 1400 -200 1480 -200 {lab=gatea}
N 1480 -200 1480 -130 {lab=gatea}
N 1480 -200 1580 -200 {lab=gatea}
N 1620 -270 1620 -230 {lab=supplya}
N 1620 -170 1620 -150 {lab=peaka}
N 1620 -150 1620 -130 {lab=peaka}
N 1620 -150 1760 -150 {lab=peaka}
N 1760 -150 1760 -130 {lab=peaka}
N 1760 -150 1900 -150 {lab=peaka}
N 1900 -150 1900 -130 {lab=peaka}
N 1900 -150 2000 -150 {lab=peaka}
C {lab_pin.sym} 1400 -360 0 0 {name=l34 sig_type=std_logic lab=ina}
C {sg13g2_pr/rsil.sym} 1400 -300 0 0 {name=RGA w=0.5u l=13.3u model=rsil body=vss spiceprefix=X b=0 m=1}
T {gate stopper, 190 Ohm} 1260 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 -200 0 0 {name=l35 sig_type=std_logic lab=gatea}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -100 0 1 {name=MGRSTA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -100 2 0 {name=l36 sig_type=std_logic lab=rstga}
C {lab_pin.sym} 1480 -70 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 -100 0 0 {name=l38 sig_type=std_logic lab=vss}
T {holds the gate
low while off} 1360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -300 0 0 {name=MSWA l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -300 0 0 {name=l39 sig_type=std_logic lab=enba}
C {lab_pin.sym} 1620 -330 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -300 2 0 {name=l41 sig_type=std_logic lab=vdd}
T {opens the follower drain while off} 1640 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -200 0 0 {name=MFA l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -200 2 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -250 2 0 {name=l43 sig_type=std_logic lab=supplya}
T {small follower, weak inversion:
little input capacitance, the
store removes its offset} 1640 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -100 0 0 {name=MBLA l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -100 0 0 {name=l44 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1620 -70 2 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -100 2 0 {name=l46 sig_type=std_logic lab=vss}
T {5 uA bleed} 1560 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1760 -100 0 0 {name=CHA model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 1760 -70 2 0 {name=l47 sig_type=std_logic lab=vss}
T {hold, 0.4 pF:
5 mV of ripple,
3 ns decay tail} 1700 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 -100 0 0 {name=MRSTA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 -100 0 0 {name=l48 sig_type=std_logic lab=rstga}
C {lab_pin.sym} 1900 -70 2 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 -100 2 0 {name=l50 sig_type=std_logic lab=vss}
T {hold reset while off} 1920 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 -150 2 0 {name=l51 sig_type=std_logic lab=peaka}

T {detector B, as A} -40 280 0 0 0.4 0.4 {}

T {enable} -40 380 0 0 0.3 0.3 {}
N -20 500 -20 600 {lab=en}
N -60 550 -20 550 {lab=en}
N 20 530 20 570 {lab=enbb}
C {lab_pin.sym} -60 550 0 0 {name=l52 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MPENB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 2 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 500 2 0 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNENB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 2 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 2 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 550 2 0 {name=l57 sig_type=std_logic lab=enbb}

T {gate-reset drive} 180 380 0 0 0.3 0.3 {}
N 220 530 220 570 {lab=rstgb}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 500 0 0 {name=MRFB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 2 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 500 0 0 {name=l59 sig_type=std_logic lab=enbb}
C {lab_pin.sym} 220 500 2 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MRBB l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 180 600 180 550 {lab=rstgb}
N 180 550 220 550 {lab=rstgb}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 600 0 0 {name=MRPB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 550 360 550 {lab=rstgb}
N 360 550 360 570 {lab=rstgb}
C {lab_pin.sym} 320 600 0 0 {name=l61 sig_type=std_logic lab=en}
C {lab_pin.sym} 360 630 2 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 600 2 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 630 2 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 600 2 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 550 2 0 {name=l66 sig_type=std_logic lab=rstgb}

T {replica B} 760 380 0 0 0.3 0.3 {}
N 820 530 820 550 {lab=bias}
N 820 550 820 570 {lab=bias}
N 780 600 780 550 {lab=bias}
N 780 550 820 550 {lab=bias}
N 820 630 820 650 {lab=levelb}
N 820 650 820 670 {lab=levelb}
N 780 700 780 650 {lab=levelb}
N 780 650 820 650 {lab=levelb}
N 820 550 980 550 {lab=bias}
N 980 550 1100 550 {lab=bias}
N 980 550 980 570 {lab=bias}
N 1100 550 1100 570 {lab=bias}
C {lab_pin.sym} 780 500 0 0 {name=l67 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 820 650 2 0 {name=l68 sig_type=std_logic lab=levelb}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 500 0 0 {name=MP2B l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 470 2 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 500 2 0 {name=l70 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MREPB l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 600 2 0 {name=l71 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MLEVB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 730 2 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 700 2 0 {name=l73 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 600 0 0 {name=MOFFB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 600 0 0 {name=l74 sig_type=std_logic lab=rstgb}
C {lab_pin.sym} 980 630 2 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 600 2 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 600 0 0 {name=CBIASB model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 630 2 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 550 2 0 {name=l78 sig_type=std_logic lab=bias}

T {peak detector B} 1380 280 0 0 0.3 0.3 {}
N 1400 340 1400 370 {lab=inb}
N 1400 430 1400 500 {lab=gateb}
N 1400 500 1480 500 {lab=gateb}
N 1480 500 1480 570 {lab=gateb}
N 1480 500 1580 500 {lab=gateb}
N 1620 430 1620 470 {lab=supplyb}
N 1620 530 1620 550 {lab=peakb}
N 1620 550 1620 570 {lab=peakb}
N 1620 550 1760 550 {lab=peakb}
N 1760 550 1760 570 {lab=peakb}
N 1760 550 1900 550 {lab=peakb}
N 1900 550 1900 570 {lab=peakb}
N 1900 550 2000 550 {lab=peakb}
C {lab_pin.sym} 1400 340 0 0 {name=l79 sig_type=std_logic lab=inb}
C {sg13g2_pr/rsil.sym} 1400 400 0 0 {name=RGB w=0.5u l=13.3u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 500 0 0 {name=l80 sig_type=std_logic lab=gateb}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 600 0 1 {name=MGRSTB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 600 2 0 {name=l81 sig_type=std_logic lab=rstgb}
C {lab_pin.sym} 1480 630 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 600 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 400 0 0 {name=MSWB l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 400 0 0 {name=l84 sig_type=std_logic lab=enbb}
C {lab_pin.sym} 1620 370 2 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 400 2 0 {name=l86 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 500 0 0 {name=MFB l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 500 2 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 450 2 0 {name=l88 sig_type=std_logic lab=supplyb}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=MBLB l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l89 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1620 630 2 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 600 2 0 {name=l91 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1760 600 0 0 {name=CHB model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 1760 630 2 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 600 0 0 {name=MRSTB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 600 0 0 {name=l93 sig_type=std_logic lab=rstgb}
C {lab_pin.sym} 1900 630 2 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 600 2 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 550 2 0 {name=l96 sig_type=std_logic lab=peakb}
