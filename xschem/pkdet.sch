v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
pkdet.sch          source-follower peak detector with replica bias
------------------------------------------------------------------------------} -600 -860 0 0 0.3 0.3 {font=monospace}
C {ipin.sym} -600 -700 0 0 {name=p1 lab=in}
C {opin.sym} -600 -660 0 0 {name=p2 lab=out}
C {iopin.sym} -600 -620 0 0 {name=p3 lab=bias}
C {ipin.sym} -600 -580 0 0 {name=p4 lab=en}
C {ipin.sym} -600 -540 0 0 {name=p5 lab=ibias}
C {iopin.sym} -600 -500 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -460 0 0 {name=p7 lab=vss}

T {enable} -40 -320 0 0 0.3 0.3 {}
N -20 -200 -20 -100 {lab=en}
N -60 -150 -20 -150 {lab=en}
N 20 -170 20 -130 {lab=enb}
C {lab_pin.sym} -60 -150 0 0 {name=l1 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MPEN l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 2 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -200 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MNEN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -70 2 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -100 2 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -150 2 0 {name=l6 sig_type=std_logic lab=enb}
T {minimum inverter} 40 -60 0 0 0.2 0.2 {}

T {gate-reset drive} 180 -320 0 0 0.3 0.3 {}
N 220 -170 220 -130 {lab=rstg}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=MRF l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l8 sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 -200 2 0 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=MRB l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 180 -100 180 -150 {lab=rstg}
N 180 -150 220 -150 {lab=rstg}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -100 0 0 {name=MRP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 -150 360 -150 {lab=rstg}
N 360 -150 360 -130 {lab=rstg}
C {lab_pin.sym} 320 -100 0 0 {name=l50 sig_type=std_logic lab=en}
C {lab_pin.sym} 360 -70 2 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 -100 2 0 {name=l52 sig_type=std_logic lab=vss}
T {pulls rstg to vss while on} 300 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -70 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -100 2 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -150 2 0 {name=l13 sig_type=std_logic lab=rstg}
T {follower: rstg sits near vdd - 1 V, so the resets
see no more than that at their gates, and the gate
reset's gate-drain stays under 3.6 V while the tap
pulls its drain below vss} 240 -300 0 0 0.2 0.2 {}
T {20 um long diode, about 1 uA} 140 -40 0 0 0.2 0.2 {}

T {replica bias} 520 -320 0 0 0.3 0.3 {}
N 620 -170 620 -150 {lab=mirror}
N 620 -150 620 -130 {lab=mirror}
N 580 -200 580 -150 {lab=mirror}
N 580 -150 620 -150 {lab=mirror}
N 820 -170 820 -150 {lab=bias}
N 820 -150 820 -130 {lab=bias}
N 780 -100 780 -150 {lab=bias}
N 780 -150 820 -150 {lab=bias}
N 820 -70 820 -50 {lab=level}
N 820 -50 820 -30 {lab=level}
N 780 0 780 -50 {lab=level}
N 780 -50 820 -50 {lab=level}
N 820 -150 980 -150 {lab=bias}
N 980 -150 1100 -150 {lab=bias}
N 980 -150 980 -130 {lab=bias}
N 1100 -150 1100 -130 {lab=bias}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MP1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 2 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -200 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -150 2 0 {name=l47 sig_type=std_logic lab=mirror}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=MM1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l16 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 -70 2 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -100 2 0 {name=l18 sig_type=std_logic lab=vss}
T {10 uA, copies the bias diode} 440 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -200 0 0 {name=l48 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 820 -50 2 0 {name=l49 sig_type=std_logic lab=level}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MP2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -200 2 0 {name=l20 sig_type=std_logic lab=vdd}
T {10 uA into the replica} 840 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=MREP l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -100 2 0 {name=l21 sig_type=std_logic lab=vss}
T {two followers at the bleed density} 840 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MLEV l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 30 2 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 2 0 {name=l23 sig_type=std_logic lab=vss}
T {level diode, idle output near 0.5 V} 840 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -100 0 0 {name=MOFF l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -100 0 0 {name=l24 sig_type=std_logic lab=rstg}
C {lab_pin.sym} 980 -70 2 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -100 2 0 {name=l26 sig_type=std_logic lab=vss}
T {grounds bias and
the pads while off} 1000 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -100 0 0 {name=CB model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -70 2 0 {name=l27 sig_type=std_logic lab=vss}
T {1 pF, RF ground
for the pad legs} 1120 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -150 2 0 {name=l28 sig_type=std_logic lab=bias}

T {peak detector} 1380 -420 0 0 0.3 0.3 {}
N 1400 -360 1400 -330 {lab=in}
N 1400 -270 1400 -200 {lab=gate}
N 1400 -200 1480 -200 {lab=gate}
N 1480 -200 1480 -130 {lab=gate}
N 1480 -200 1580 -200 {lab=gate}
N 1620 -270 1620 -230 {lab=supply}
N 1620 -170 1620 -150 {lab=out}
N 1620 -150 1620 -130 {lab=out}
N 1620 -150 1760 -150 {lab=out}
N 1760 -150 1760 -130 {lab=out}
N 1760 -150 1900 -150 {lab=out}
N 1900 -150 1900 -130 {lab=out}
N 1900 -150 2000 -150 {lab=out}
C {lab_pin.sym} 1400 -360 0 0 {name=l29 sig_type=std_logic lab=in}
C {sg13g2_pr/rsil.sym} 1400 -300 0 0 {name=RG w=0.5u l=13.3u model=rsil body=vss spiceprefix=X b=0 m=1}
T {gate stopper, 190 Ohm} 1260 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 -200 0 0 {name=l30 sig_type=std_logic lab=gate}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -100 0 1 {name=MGRST l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -100 2 0 {name=l31 sig_type=std_logic lab=rstg}
C {lab_pin.sym} 1480 -70 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 -100 0 0 {name=l33 sig_type=std_logic lab=vss}
T {holds the gate
low while off} 1360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -300 0 0 {name=MSW l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -300 0 0 {name=l34 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1620 -330 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -300 2 0 {name=l36 sig_type=std_logic lab=vdd}
T {opens the follower drain while off} 1640 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -200 0 0 {name=MF l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -200 2 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -250 2 0 {name=l38 sig_type=std_logic lab=supply}
T {small follower, weak inversion:
little input capacitance, the
store removes its offset} 1640 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -100 0 0 {name=MBL l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -100 0 0 {name=l39 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1620 -70 2 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -100 2 0 {name=l41 sig_type=std_logic lab=vss}
T {5 uA bleed} 1560 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1760 -100 0 0 {name=CH model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 1760 -70 2 0 {name=l42 sig_type=std_logic lab=vss}
T {hold, 0.4 pF:
5 mV of ripple,
3 ns decay tail} 1700 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 -100 0 0 {name=MRST l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 -100 0 0 {name=l43 sig_type=std_logic lab=rstg}
C {lab_pin.sym} 1900 -70 2 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 -100 2 0 {name=l45 sig_type=std_logic lab=vss}
T {hold reset while off} 1920 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 -150 2 0 {name=l46 sig_type=std_logic lab=out}
