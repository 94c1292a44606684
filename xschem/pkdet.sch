v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
pkdet.sch          source-follower peak detector with replica bias
------------------------------------------------------------------------------} -600 -1260 0 0 0.3 0.3 {font=monospace}
C {ipin.sym} -600 -960 0 0 {name=p1 lab=in}
C {opin.sym} -600 -920 0 0 {name=p2 lab=out}
C {iopin.sym} -600 -880 0 0 {name=p3 lab=bias}
C {ipin.sym} -600 -840 0 0 {name=p4 lab=en}
C {ipin.sym} -600 -800 0 0 {name=p5 lab=ibias}
C {iopin.sym} -600 -760 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -720 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPEN l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=MNEN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 340 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=MM1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 660 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {10 uA, copies the bias diode} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MP1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l13 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 980 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=MP2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l17 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1300 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {10 uA into the replica} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MREP l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1620 30 0 0 {name=l23 sig_type=std_logic lab=level}
C {lab_pin.sym} 1620 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {two followers at the bleed density} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=MLEV l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l25 sig_type=std_logic lab=level}
C {lab_pin.sym} 1900 0 0 0 {name=l26 sig_type=std_logic lab=level}
C {lab_pin.sym} 1940 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {idle output near 0.47 V} 1960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 0 0 0 {name=MOFF l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 0 {name=l29 sig_type=std_logic lab=bias}
C {lab_pin.sym} 2220 0 0 0 {name=l30 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2260 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {grounds the bias and the pads while off} 2280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2560 0 0 0 {name=CB model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2560 -30 0 0 {name=l33 sig_type=std_logic lab=bias}
C {lab_pin.sym} 2560 30 0 0 {name=l34 sig_type=std_logic lab=vss}
T {1 pF, RF ground for the pad shunt legs} 2600 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2880 0 0 0 {name=RG w=0.5u l=13.3u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2880 -30 0 0 {name=l35 sig_type=std_logic lab=in}
C {lab_pin.sym} 2880 30 0 0 {name=l36 sig_type=std_logic lab=gate}
T {gate stopper} 2920 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MGRST l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l37 sig_type=std_logic lab=gate}
C {lab_pin.sym} -20 260 0 0 {name=l38 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 290 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l40 sig_type=std_logic lab=vss}
T {holds the gate low while the select is off} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 260 0 0 {name=MSW l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 290 0 0 {name=l41 sig_type=std_logic lab=supply}
C {lab_pin.sym} 300 260 0 0 {name=l42 sig_type=std_logic lab=enb}
C {lab_pin.sym} 340 230 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 260 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {opens the follower drain while off} 360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 260 0 0 {name=MF l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l45 sig_type=std_logic lab=supply}
C {lab_pin.sym} 620 260 0 0 {name=l46 sig_type=std_logic lab=gate}
C {lab_pin.sym} 660 290 0 0 {name=l47 sig_type=std_logic lab=out}
C {lab_pin.sym} 660 260 0 0 {name=l48 sig_type=std_logic lab=vss}
T {small follower, the comparator auto-zero removes its offset} 680 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 260 0 0 {name=MBL l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l49 sig_type=std_logic lab=out}
C {lab_pin.sym} 940 260 0 0 {name=l50 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 980 290 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 260 0 0 {name=l52 sig_type=std_logic lab=vss}
T {5 uA bleed, 3 ns settling tail} 1000 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 260 0 0 {name=CH model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l53 sig_type=std_logic lab=out}
C {lab_pin.sym} 1280 290 0 0 {name=l54 sig_type=std_logic lab=vss}
T {hold, 0.4 pF, 5 mV carrier ripple on both sides} 1320 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 260 0 0 {name=MRST l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l55 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 260 0 0 {name=l56 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1620 290 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 260 0 0 {name=l58 sig_type=std_logic lab=vss}
T {hold reset while off} 1640 300 0 0 0.2 0.2 {}
