v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
lshift.sch         vddd to vdd level shifter
------------------------------------------------------------------------------} -600 -1260 0 0 0.3 0.3 {font=monospace}
C {ipin.sym} -600 -960 0 0 {name=p1 lab=in}
C {opin.sym} -600 -920 0 0 {name=p2 lab=out}
C {opin.sym} -600 -880 0 0 {name=p3 lab=outb}
C {iopin.sym} -600 -840 0 0 {name=p4 lab=vddd}
C {iopin.sym} -600 -800 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -760 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=inb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vddd}
T {lv input inverter on vddd} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 sig_type=std_logic lab=inb}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 340 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=MN1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 sig_type=std_logic lab=outb}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 660 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {pull-downs beat the pMOS at vddd 1.08 V} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=MN2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=inb}
C {lab_pin.sym} 980 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=MP1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l17 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=out}
C {lab_pin.sym} 1300 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {weak cross-coupled loads} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1620 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 0 0 0 {name=MPD l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 30 0 0 {name=l25 sig_type=std_logic lab=vddd_low}
C {lab_pin.sym} 1900 0 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 -30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {about 1 uA load of the vddd sense} 1960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 0 0 0 {name=MND l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 0 {name=l29 sig_type=std_logic lab=vddd_low}
C {lab_pin.sym} 2220 0 0 0 {name=l30 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2260 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {vddd sense, trips near 0.6 V} 2280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 0 0 0 {name=MNR l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -30 0 0 {name=l33 sig_type=std_logic lab=out}
C {lab_pin.sym} 2540 0 0 0 {name=l34 sig_type=std_logic lab=vddd_low}
C {lab_pin.sym} 2580 30 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 0 0 0 {name=l36 sig_type=std_logic lab=vss}
T {holds out low while vddd is off} 2600 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 2880 0 0 0 {name=C1 m=1 value=2f}
C {lab_pin.sym} 2880 -30 0 0 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} 2880 30 0 0 {name=l38 sig_type=std_logic lab=vss}
T {wire estimate} 2920 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 260 0 0 {name=C2 m=1 value=2f}
C {lab_pin.sym} 0 230 0 0 {name=l39 sig_type=std_logic lab=outb}
C {lab_pin.sym} 0 290 0 0 {name=l40 sig_type=std_logic lab=vss}
T {wire estimate} 40 300 0 0 0.2 0.2 {}
