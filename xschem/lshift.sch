v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
lshift.sch         vddd to vdd level shifter
------------------------------------------------------------------------------} -400 -560 0 0 0.3 0.3 {font=monospace}
T {input inverter on vddd} -120 -320 0 0 0.3 0.3 {}
T {cross-coupled latch on vdd} 260 -320 0 0 0.3 0.3 {}
T {vddd-good sense} 960 -320 0 0 0.3 0.3 {}
C {ipin.sym} -400 -440 0 0 {name=p1 lab=in}
C {opin.sym} -400 -400 0 0 {name=p2 lab=out}
C {opin.sym} -400 -360 0 0 {name=p3 lab=outb}
C {iopin.sym} -400 -300 0 0 {name=p4 lab=vddd}
C {iopin.sym} -400 -260 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p6 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice MNI, equal edges} 40 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives two hv gates only} 40 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -150 0 1 {name=l1 lab=vddd}
C {lab_pin.sym} 20 -120 0 1 {name=l2 lab=vddd}
C {lab_pin.sym} 20 150 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l4 lab=vss}
N 20 -90 20 90 {lab=inb}
C {lab_pin.sym} 20 0 0 1 {name=l5 lab=inb}
N -20 -120 -20 120 {lab=in}
N -120 0 -20 0 {lab=in}
C {lab_pin.sym} -120 0 0 0 {name=l6 lab=in}

C {sg13g2_pr/sg13_hv_nmos.sym} 300 120 0 0 {name=MN1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {weak load, 1 um long so the} 340 -170 0 0 0.2 0.2 {}
T {pull-down wins at vddd 1.08 V} 340 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 120 0 0 {name=MN2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {W/L 18 times the load, gate at vddd} 340 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -150 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 320 -120 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 320 150 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 320 120 0 1 {name=l10 lab=vss}
N 320 -90 320 90 {lab=outb}
N 320 0 420 0 {lab=outb}
C {lab_pin.sym} 420 0 0 1 {name=l11 lab=outb}
C {lab_pin.sym} 280 -120 0 0 {name=l12 lab=out}
C {lab_pin.sym} 280 120 0 0 {name=l13 lab=in}

C {sg13g2_pr/sg13_hv_pmos.sym} 300 -120 0 0 {name=MP1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as MP1} 740 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -120 0 0 {name=MP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as MN1} 740 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -150 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 720 -120 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 720 150 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 720 120 0 1 {name=l17 lab=vss}
N 720 -90 720 90 {lab=out}
N 720 0 820 0 {lab=out}
C {lab_pin.sym} 820 0 0 1 {name=l18 lab=out}
C {lab_pin.sym} 680 -120 0 0 {name=l19 lab=outb}
C {lab_pin.sym} 680 120 0 0 {name=l20 lab=inb}

C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -120 0 0 {name=MPD l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l21 lab=vss}
N 420 0 420 30 {lab=outb}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 120 0 0 {name=MND l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 90 0 0 {name=l22 lab=vss}
N 820 0 820 30 {lab=out}
T {wire estimates} 440 200 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1400 120 0 0 {name=MNR l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {always on, about 1 uA} 1140 -170 0 0 0.2 0.2 {}
T {so vddd_low idles high} 1140 -150 0 0 0.2 0.2 {}
C {devices/capa.sym} 820 60 0 0 {name=C1 m=1 value=2f}
T {trips near vddd 0.6 V} 1140 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -150 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1120 -120 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1080 -120 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1120 150 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1120 120 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1080 120 0 0 {name=l28 lab=vddd}
N 1120 -90 1120 90 {lab=vddd_low}
N 1120 0 1380 0 {lab=vddd_low}
N 1380 0 1380 120 {lab=vddd_low}
C {lab_pin.sym} 1200 0 1 0 {name=l29 lab=vddd_low}

C {devices/capa.sym} 420 60 0 0 {name=C2 m=1 value=2f}
T {holds out low while vddd is off} 1440 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 90 0 1 {name=l30 lab=out}
C {lab_pin.sym} 1420 150 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1420 120 0 1 {name=l32 lab=vss}
