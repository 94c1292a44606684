v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
refpads.sch        ANT tap and reference pads with selects
------------------------------------------------------------------------------} -600 -1260 0 0 0.3 0.3 {font=monospace}
C {ipin.sym} -600 -960 0 0 {name=p1 lab=ant}
C {ipin.sym} -600 -920 0 0 {name=p2 lab=txs}
C {ipin.sym} -600 -880 0 0 {name=p3 lab=bts}
C {ipin.sym} -600 -840 0 0 {name=p4 lab=rxos}
C {ipin.sym} -600 -800 0 0 {name=p5 lab=ps0}
C {ipin.sym} -600 -760 0 0 {name=p6 lab=ps1}
C {ipin.sym} -600 -720 0 0 {name=p7 lab=ps2}
C {ipin.sym} -600 -680 0 0 {name=p8 lab=det_en}
C {iopin.sym} -600 -640 0 0 {name=p9 lab=bias}
C {iopin.sym} -600 -600 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 -560 0 0 {name=p11 lab=vss}
C {opin.sym} -600 -520 0 0 {name=p12 lab=outa}
C {opin.sym} -600 -480 0 0 {name=p13 lab=outb}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CBA model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=ant}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=a_dc}
T {DC block, 0.5 pF} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 320 0 0 0 {name=RSA w=0.5u l=93.5u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -30 0 0 {name=l3 sig_type=std_logic lab=a_dc}
C {lab_pin.sym} 320 30 0 0 {name=l4 sig_type=std_logic lab=a_mid}
T {ANT tap, 0.83 of ANT} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 640 0 0 0 {name=RPA w=0.5u l=461.6u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l5 sig_type=std_logic lab=a_mid}
C {lab_pin.sym} 640 30 0 0 {name=l6 sig_type=std_logic lab=bias}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=MSA l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l7 sig_type=std_logic lab=a_mid}
C {lab_pin.sym} 940 0 0 0 {name=l8 sig_type=std_logic lab=det_en}
C {lab_pin.sym} 980 30 0 0 {name=l9 sig_type=std_logic lab=outa}
C {lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=vss}
T {select switch, same on every path} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 0 0 0 {name=CBTX model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l11 sig_type=std_logic lab=txs}
C {lab_pin.sym} 1280 30 0 0 {name=l12 sig_type=std_logic lab=tx_dc}
C {sg13g2_pr/rsil.sym} 1600 0 0 0 {name=RSTX w=0.5u l=144.6u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l13 sig_type=std_logic lab=tx_dc}
C {lab_pin.sym} 1600 30 0 0 {name=l14 sig_type=std_logic lab=tx_mid}
T {TX pad, tap less 2.9 dB} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1920 0 0 0 {name=RPTX w=0.5u l=169.4u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -30 0 0 {name=l15 sig_type=std_logic lab=tx_mid}
C {lab_pin.sym} 1920 30 0 0 {name=l16 sig_type=std_logic lab=bias}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 0 0 0 {name=MSTX l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 0 {name=l17 sig_type=std_logic lab=tx_mid}
C {lab_pin.sym} 2220 0 0 0 {name=l18 sig_type=std_logic lab=ps0}
C {lab_pin.sym} 2260 30 0 0 {name=l19 sig_type=std_logic lab=outb}
C {lab_pin.sym} 2260 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2560 0 0 0 {name=CBBT model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 2560 -30 0 0 {name=l21 sig_type=std_logic lab=bts}
C {lab_pin.sym} 2560 30 0 0 {name=l22 sig_type=std_logic lab=bt_dc}
C {sg13g2_pr/rsil.sym} 2880 0 0 0 {name=RSBT w=0.5u l=144.6u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2880 -30 0 0 {name=l23 sig_type=std_logic lab=bt_dc}
C {lab_pin.sym} 2880 30 0 0 {name=l24 sig_type=std_logic lab=bt_mid}
T {BT pad, tap less 2.9 dB} 2920 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 260 0 0 {name=RPBT w=0.5u l=169.4u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l25 sig_type=std_logic lab=bt_mid}
C {lab_pin.sym} 0 290 0 0 {name=l26 sig_type=std_logic lab=bias}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 260 0 0 {name=MSBT l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l27 sig_type=std_logic lab=bt_mid}
C {lab_pin.sym} 300 260 0 0 {name=l28 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 340 290 0 0 {name=l29 sig_type=std_logic lab=outb}
C {lab_pin.sym} 340 260 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 640 260 0 0 {name=CBRX model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 640 230 0 0 {name=l31 sig_type=std_logic lab=rxos}
C {lab_pin.sym} 640 290 0 0 {name=l32 sig_type=std_logic lab=rx_dc}
C {sg13g2_pr/rsil.sym} 960 260 0 0 {name=RSRX w=0.5u l=448.2u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 230 0 0 {name=l33 sig_type=std_logic lab=rx_dc}
C {lab_pin.sym} 960 290 0 0 {name=l34 sig_type=std_logic lab=rx_mid}
T {RX pad, tap less 13.7 dB} 1000 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1280 260 0 0 {name=RPRX w=0.5u l=94.1u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 230 0 0 {name=l35 sig_type=std_logic lab=rx_mid}
C {lab_pin.sym} 1280 290 0 0 {name=l36 sig_type=std_logic lab=bias}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 260 0 0 {name=MSRX l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l37 sig_type=std_logic lab=rx_mid}
C {lab_pin.sym} 1580 260 0 0 {name=l38 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 1620 290 0 0 {name=l39 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1620 260 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 260 0 0 {name=MDUM0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 230 0 0 {name=l41 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1900 260 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 290 0 0 {name=l43 sig_type=std_logic lab=outa}
C {lab_pin.sym} 1940 260 0 0 {name=l44 sig_type=std_logic lab=vss}
T {dummies for the two unselected pads} 1960 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 260 0 0 {name=MDUM1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 230 0 0 {name=l45 sig_type=std_logic lab=bias}
C {lab_pin.sym} 2220 260 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 290 0 0 {name=l47 sig_type=std_logic lab=outa}
C {lab_pin.sym} 2260 260 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2560 260 0 0 {name=CWA m=1 value=5f}
C {lab_pin.sym} 2560 230 0 0 {name=l49 sig_type=std_logic lab=outa}
C {lab_pin.sym} 2560 290 0 0 {name=l50 sig_type=std_logic lab=vss}
T {wire estimate} 2600 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 2880 260 0 0 {name=CWB m=1 value=5f}
C {lab_pin.sym} 2880 230 0 0 {name=l51 sig_type=std_logic lab=outb}
C {lab_pin.sym} 2880 290 0 0 {name=l52 sig_type=std_logic lab=vss}
T {wire estimate} 2920 300 0 0 0.2 0.2 {}
