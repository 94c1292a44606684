v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
refpads.sch        ANT tap and tref pads with selects
------------------------------------------------------------------------------} -600 -860 0 0 0.3 0.3 {font=monospace}
T {tap A from ANT} -40 -560 0 0 0.3 0.3 {}
T {pads B from tref, drawn alike} 660 -560 0 0 0.3 0.3 {}
T {Every path has about 1.09 kOhm of source resistance (RS parallel RP),
so the pole with the detector input cancels between A and B.
A longer RP lowers the threshold, 0.012 dB/um (TX, BT), 0.033 dB/um (RX).} 660 120 0 0 0.2 0.2 {}
C {ipin.sym} -600 -700 0 0 {name=p1 lab=ant}
C {ipin.sym} -600 -660 0 0 {name=p2 lab=tref}
C {ipin.sym} -600 -620 0 0 {name=p3 lab=ps0}
C {ipin.sym} -600 -580 0 0 {name=p4 lab=ps1}
C {ipin.sym} -600 -540 0 0 {name=p5 lab=ps2}
C {ipin.sym} -600 -500 0 0 {name=p6 lab=det_en}
C {iopin.sym} -600 -460 0 0 {name=p7 lab=bias}
C {iopin.sym} -600 -420 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p9 lab=vss}
C {opin.sym} -600 -340 0 0 {name=p10 lab=outa}
C {opin.sym} -600 -300 0 0 {name=p11 lab=outb}

N 0 -400 0 -360 {lab=ant}
N 0 -300 0 -280 {lab=a_dc}
N 0 -220 0 -180 {lab=a_mid}
N 0 -180 0 -160 {lab=a_mid}
N 0 -180 120 -180 {lab=a_mid}
N 120 -120 120 -40 {lab=outa}
N 120 -40 270 -40 {lab=outa}
N 270 -120 270 -40 {lab=outa}
N 270 -40 420 -40 {lab=outa}
N 420 -120 420 -40 {lab=outa}
N 420 -40 520 -40 {lab=outa}
C {lab_pin.sym} 0 -400 0 0 {name=l1 sig_type=std_logic lab=ant}
C {sg13g2_pr/cap_cmim.sym} 0 -330 0 0 {name=CBA model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
T {0.5 pF DC block, 130 Ohm at 2.45 GHz} 30 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 -250 0 0 {name=RSA w=0.5u l=93.5u model=rsil body=vss spiceprefix=X b=0 m=1}
T {1.3 kOhm, loads ANT with 7.8 kOhm} 30 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 -130 0 0 {name=RPA w=0.5u l=461.6u model=rsil body=vss spiceprefix=X b=0 m=1}
T {tap 0.83 of ANT at DC} -210 -145 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -100 0 0 {name=l2 sig_type=std_logic lab=bias}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -150 0 0 {name=MSA l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -150 0 0 {name=l3 sig_type=std_logic lab=det_en}
C {lab_pin.sym} 120 -150 2 0 {name=l4 sig_type=std_logic lab=vss}
T {always on in test, W as the pad selects} 140 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 -150 0 0 {name=MDUM0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -180 2 0 {name=l5 sig_type=std_logic lab=bias}
C {lab_pin.sym} 230 -150 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 -150 2 0 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -150 0 0 {name=MDUM1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -180 2 0 {name=l8 sig_type=std_logic lab=bias}
C {lab_pin.sym} 380 -150 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -150 2 0 {name=l10 sig_type=std_logic lab=vss}
T {off dummies, the two unselected pads} 250 -240 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 -10 0 0 {name=CWA m=1 value=5f}
C {lab_pin.sym} 520 20 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -40 2 0 {name=l12 sig_type=std_logic lab=outa}
T {wire estimate} 540 -20 0 0 0.2 0.2 {}

N 700 -400 1300 -400 {lab=tref}
N 700 -400 700 -360 {lab=tref}
N 700 -300 700 -280 {lab=tx_dc}
N 700 -220 700 -180 {lab=tx_mid}
N 700 -180 700 -160 {lab=tx_mid}
N 700 -180 820 -180 {lab=tx_mid}
N 820 -120 820 -40 {lab=outb}
C {lab_pin.sym} 700 -400 0 0 {name=l13 sig_type=std_logic lab=tref}
C {sg13g2_pr/cap_cmim.sym} 700 -330 0 0 {name=CBTX model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {sg13g2_pr/rsil.sym} 700 -250 0 0 {name=RSTX w=0.5u l=147.2u model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 700 -130 0 0 {name=RPTX w=0.5u l=165.8u model=rsil body=vss spiceprefix=X b=0 m=1}
T {TX: A = B at 3.24 dB of loss} 720 -265 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -100 0 0 {name=l14 sig_type=std_logic lab=bias}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -150 0 0 {name=MSTX l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -150 0 0 {name=l15 sig_type=std_logic lab=ps0}
C {lab_pin.sym} 820 -150 2 0 {name=l16 sig_type=std_logic lab=vss}

N 1000 -400 1000 -360 {lab=tref}
N 1000 -300 1000 -280 {lab=bt_dc}
N 1000 -220 1000 -180 {lab=bt_mid}
N 1000 -180 1000 -160 {lab=bt_mid}
N 1000 -180 1120 -180 {lab=bt_mid}
N 1120 -120 1120 -40 {lab=outb}
C {sg13g2_pr/cap_cmim.sym} 1000 -330 0 0 {name=CBBT model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {sg13g2_pr/rsil.sym} 1000 -250 0 0 {name=RSBT w=0.5u l=147.2u model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 1000 -130 0 0 {name=RPBT w=0.5u l=165.8u model=rsil body=vss spiceprefix=X b=0 m=1}
T {BT: same throw cell as TX} 1020 -265 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -100 0 0 {name=l17 sig_type=std_logic lab=bias}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -150 0 0 {name=MSBT l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -150 0 0 {name=l18 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 1120 -150 2 0 {name=l19 sig_type=std_logic lab=vss}

N 1300 -400 1300 -360 {lab=tref}
N 1300 -300 1300 -280 {lab=rx_dc}
N 1300 -220 1300 -180 {lab=rx_mid}
N 1300 -180 1300 -160 {lab=rx_mid}
N 1300 -180 1420 -180 {lab=rx_mid}
N 1420 -120 1420 -40 {lab=outb}
N 820 -40 1120 -40 {lab=outb}
N 1120 -40 1420 -40 {lab=outb}
N 1420 -40 1520 -40 {lab=outb}
C {sg13g2_pr/cap_cmim.sym} 1300 -330 0 0 {name=CBRX model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {sg13g2_pr/rsil.sym} 1300 -250 0 0 {name=RSRX w=0.5u l=333.4u model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 1300 -130 0 0 {name=RPRX w=0.5u l=91.2u model=rsil body=vss spiceprefix=X b=0 m=1}
T {RX: A = B at 11.27 dB of loss through the bypass} 1320 -265 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 -100 0 0 {name=l20 sig_type=std_logic lab=bias}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -150 0 0 {name=MSRX l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -150 0 0 {name=l21 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 1420 -150 2 0 {name=l22 sig_type=std_logic lab=vss}
T {select, 4 um: 0.15 dB of on loss} 1440 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 1520 -10 0 0 {name=CWB m=1 value=5f}
C {lab_pin.sym} 1520 20 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -40 2 0 {name=l24 sig_type=std_logic lab=outb}
T {wire estimate} 1540 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -180 0 0 {name=l25 sig_type=std_logic lab=a_mid}
C {lab_pin.sym} 700 -180 0 0 {name=l26 sig_type=std_logic lab=tx_mid}
C {lab_pin.sym} 1000 -180 0 0 {name=l27 sig_type=std_logic lab=bt_mid}
C {lab_pin.sym} 1300 -180 0 0 {name=l28 sig_type=std_logic lab=rx_mid}
C {lab_pin.sym} 0 -290 0 0 {name=l29 sig_type=std_logic lab=a_dc}
C {lab_pin.sym} 700 -290 0 0 {name=l30 sig_type=std_logic lab=tx_dc}
C {lab_pin.sym} 1000 -290 0 0 {name=l31 sig_type=std_logic lab=bt_dc}
C {lab_pin.sym} 1300 -290 0 0 {name=l32 sig_type=std_logic lab=rx_dc}
