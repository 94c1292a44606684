v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
refpads.sch        ANT tap and tref pads with selects
------------------------------------------------------------------------------} -600 -1360 0 0 0.3 0.3 {font=monospace}
C {ipin.sym} -600 -1200 0 0 {name=p1 lab=ant}
C {ipin.sym} -600 -1160 0 0 {name=p2 lab=tref}
C {ipin.sym} -600 -1120 0 0 {name=p3 lab=ps0}
C {ipin.sym} -600 -1080 0 0 {name=p4 lab=ps1}
C {ipin.sym} -600 -1040 0 0 {name=p5 lab=ps2}
C {ipin.sym} -600 -1000 0 0 {name=p6 lab=det_en}
C {iopin.sym} -600 -960 0 0 {name=p7 lab=bias}
C {iopin.sym} -600 -920 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -880 0 0 {name=p9 lab=vss}
C {opin.sym} -600 -840 0 0 {name=p10 lab=outa}
C {opin.sym} -600 -800 0 0 {name=p11 lab=outb}
T {Every rsil segment carries its own contact heads, 18 Ohm at tt, and the
layout draws exactly these segments. The lengths keep each resistor at the
value that one bar of the old length gave, so every path keeps its source
resistance (RS parallel RP, about 1.06 kOhm) and the pole with the detector
input still cancels between A and B. A longer RP lowers the threshold.} -600 -740 0 0 0.2 0.2 {}

T {tap A from ANT} -40 -1080 0 0 0.3 0.3 {}
N 0 -1000 0 -960 {lab=ant}
N 0 -900 0 -880 {lab=a_dc}
N 0 -820 0 -780 {lab=a_mid}
N 0 -780 0 -760 {lab=a_mid}
N 0 -780 120 -780 {lab=a_mid}
N 0 -700 0 -680 {lab=a_p1}
N 0 -620 0 -600 {lab=a_p2}
N 0 -540 0 -520 {lab=a_p3}
N 0 -460 0 -440 {lab=a_p4}
N 120 -720 120 -690 {lab=outa}
N 120 -690 270 -690 {lab=outa}
N 270 -720 270 -690 {lab=outa}
N 270 -690 420 -690 {lab=outa}
N 420 -720 420 -690 {lab=outa}
N 420 -690 520 -690 {lab=outa}
C {lab_pin.sym} 0 -1000 0 0 {name=l1 sig_type=std_logic lab=ant}
C {sg13g2_pr/cap_cmim.sym} 0 -930 0 0 {name=CBA model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
T {0.5 pF DC block, 130 Ohm at 2.45 GHz} 30 -945 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -890 0 0 {name=l2 sig_type=std_logic lab=a_dc}
C {sg13g2_pr/rsil.sym} 0 -850 0 0 {name=RSA w=0.5u l=93.5u model=rsil body=vss spiceprefix=X b=0 m=1}
T {1.28 kOhm, loads ANT with 7.5 kOhm} 30 -865 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -780 0 0 {name=l3 sig_type=std_logic lab=a_mid}
C {sg13g2_pr/rsil.sym} 0 -730 0 0 {name=RPA1 w=0.5u l=91.25u model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 0 -650 0 0 {name=RPA2 w=0.5u l=91.25u model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 0 -570 0 0 {name=RPA3 w=0.5u l=91.25u model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 0 -490 0 0 {name=RPA4 w=0.5u l=91.25u model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 0 -410 0 0 {name=RPA5 w=0.5u l=91.25u model=rsil body=vss spiceprefix=X b=0 m=1}
T {6.23 kOhm in five segments:
tap 0.83 of ANT at DC} -230 -600 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -690 0 0 {name=l4 sig_type=std_logic lab=a_p1}
C {lab_pin.sym} 0 -610 0 0 {name=l5 sig_type=std_logic lab=a_p2}
C {lab_pin.sym} 0 -530 0 0 {name=l6 sig_type=std_logic lab=a_p3}
C {lab_pin.sym} 0 -450 0 0 {name=l7 sig_type=std_logic lab=a_p4}
C {lab_pin.sym} 0 -380 0 0 {name=l8 sig_type=std_logic lab=bias}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -750 0 0 {name=MSA l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -750 0 0 {name=l9 sig_type=std_logic lab=det_en}
C {lab_pin.sym} 120 -750 2 0 {name=l10 sig_type=std_logic lab=vss}
T {always on in test, W as the pad selects} 140 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 -750 0 0 {name=MDUM0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -780 2 0 {name=l11 sig_type=std_logic lab=bias}
C {lab_pin.sym} 230 -750 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 -750 2 0 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -750 0 0 {name=MDUM1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -780 2 0 {name=l14 sig_type=std_logic lab=bias}
C {lab_pin.sym} 380 -750 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -750 2 0 {name=l16 sig_type=std_logic lab=vss}
T {off dummies, the two unselected pads} 250 -840 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -690 2 0 {name=l17 sig_type=std_logic lab=outa}

T {pads B from tref, drawn alike} 660 -1080 0 0 0.3 0.3 {}
N 700 -1000 1000 -1000 {lab=tref}
N 1000 -1000 1300 -1000 {lab=tref}
C {lab_pin.sym} 700 -1000 0 0 {name=l18 sig_type=std_logic lab=tref}

N 700 -1000 700 -960 {lab=tref}
N 700 -900 700 -880 {lab=tx_dc}
N 700 -820 700 -800 {lab=tx_s1}
N 700 -740 700 -720 {lab=tx_s2}
N 700 -660 700 -640 {lab=tx_mid}
N 700 -640 700 -620 {lab=tx_mid}
N 700 -640 820 -640 {lab=tx_mid}
N 700 -560 700 -540 {lab=tx_p1}
C {sg13g2_pr/cap_cmim.sym} 700 -930 0 0 {name=CBTX model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -890 0 0 {name=l19 sig_type=std_logic lab=tx_dc}
C {sg13g2_pr/rsil.sym} 700 -850 0 0 {name=RSTX1 w=0.5u l=48.25u model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 700 -770 0 0 {name=RSTX2 w=0.5u l=48.25u model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 700 -690 0 0 {name=RSTX3 w=0.5u l=48.25u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -810 0 0 {name=l20 sig_type=std_logic lab=tx_s1}
C {lab_pin.sym} 700 -730 0 0 {name=l21 sig_type=std_logic lab=tx_s2}
C {lab_pin.sym} 700 -640 0 0 {name=l22 sig_type=std_logic lab=tx_mid}
C {sg13g2_pr/rsil.sym} 700 -590 0 0 {name=RPTX1 w=0.5u l=54.28u model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 700 -510 0 0 {name=RPTX2 w=0.5u l=54.28u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -550 0 0 {name=l23 sig_type=std_logic lab=tx_p1}
N 700 -480 700 -460 {lab=tx_p2}
C {sg13g2_pr/rsil.sym} 700 -430 0 0 {name=RPTX3 w=0.5u l=54.28u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -470 0 0 {name=l45 sig_type=std_logic lab=tx_p2}
C {lab_pin.sym} 700 -400 0 0 {name=l24 sig_type=std_logic lab=bias}
T {TX: A = B at 3.31 dB of loss (tt),
RS 2.0 kOhm and RP 2.25 kOhm,
three segments each} 720 -865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -610 0 0 {name=MSTX l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -610 0 0 {name=l25 sig_type=std_logic lab=ps0}
C {lab_pin.sym} 820 -610 2 0 {name=l26 sig_type=std_logic lab=vss}

N 1000 -1000 1000 -960 {lab=tref}
N 1000 -900 1000 -880 {lab=bt_dc}
N 1000 -820 1000 -800 {lab=bt_s1}
N 1000 -740 1000 -720 {lab=bt_s2}
N 1000 -660 1000 -640 {lab=bt_mid}
N 1000 -640 1000 -620 {lab=bt_mid}
N 1000 -640 1120 -640 {lab=bt_mid}
N 1000 -560 1000 -540 {lab=bt_p1}
C {sg13g2_pr/cap_cmim.sym} 1000 -930 0 0 {name=CBBT model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -890 0 0 {name=l27 sig_type=std_logic lab=bt_dc}
C {sg13g2_pr/rsil.sym} 1000 -850 0 0 {name=RSBT1 w=0.5u l=48.25u model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 1000 -770 0 0 {name=RSBT2 w=0.5u l=48.25u model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 1000 -690 0 0 {name=RSBT3 w=0.5u l=48.25u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -810 0 0 {name=l28 sig_type=std_logic lab=bt_s1}
C {lab_pin.sym} 1000 -730 0 0 {name=l29 sig_type=std_logic lab=bt_s2}
C {lab_pin.sym} 1000 -640 0 0 {name=l30 sig_type=std_logic lab=bt_mid}
C {sg13g2_pr/rsil.sym} 1000 -590 0 0 {name=RPBT1 w=0.5u l=54.28u model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 1000 -510 0 0 {name=RPBT2 w=0.5u l=54.28u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -550 0 0 {name=l31 sig_type=std_logic lab=bt_p1}
N 1000 -480 1000 -460 {lab=bt_p2}
C {sg13g2_pr/rsil.sym} 1000 -430 0 0 {name=RPBT3 w=0.5u l=54.28u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -470 0 0 {name=l46 sig_type=std_logic lab=bt_p2}
C {lab_pin.sym} 1000 -400 0 0 {name=l32 sig_type=std_logic lab=bias}
T {BT: same throw cell as TX} 1020 -865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -610 0 0 {name=MSBT l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -610 0 0 {name=l33 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 1120 -610 2 0 {name=l34 sig_type=std_logic lab=vss}

N 1300 -1000 1300 -960 {lab=tref}
N 1300 -900 1300 -880 {lab=rx_dc}
N 1300 -820 1300 -800 {lab=rx_s1}
N 1300 -740 1300 -720 {lab=rx_s2}
N 1300 -660 1300 -640 {lab=rx_s3}
N 1300 -580 1300 -560 {lab=rx_s4}
N 1300 -500 1300 -480 {lab=rx_mid}
N 1300 -480 1300 -460 {lab=rx_mid}
N 1300 -480 1420 -480 {lab=rx_mid}
C {sg13g2_pr/cap_cmim.sym} 1300 -930 0 0 {name=CBRX model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -890 0 0 {name=l35 sig_type=std_logic lab=rx_dc}
C {sg13g2_pr/rsil.sym} 1300 -850 0 0 {name=RSRX1 w=0.5u l=64.06u model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 1300 -770 0 0 {name=RSRX2 w=0.5u l=64.06u model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 1300 -690 0 0 {name=RSRX3 w=0.5u l=64.06u model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 1300 -610 0 0 {name=RSRX4 w=0.5u l=64.06u model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 1300 -530 0 0 {name=RSRX5 w=0.5u l=64.06u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -810 0 0 {name=l36 sig_type=std_logic lab=rx_s1}
C {lab_pin.sym} 1300 -730 0 0 {name=l37 sig_type=std_logic lab=rx_s2}
C {lab_pin.sym} 1300 -650 0 0 {name=l38 sig_type=std_logic lab=rx_s3}
C {lab_pin.sym} 1300 -570 0 0 {name=l39 sig_type=std_logic lab=rx_s4}
C {lab_pin.sym} 1300 -480 0 0 {name=l40 sig_type=std_logic lab=rx_mid}
C {sg13g2_pr/rsil.sym} 1300 -430 0 0 {name=RPRX w=0.5u l=91.82u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -400 0 0 {name=l41 sig_type=std_logic lab=bias}
T {RX: A = B at 11.19 dB of loss through the bypass,
RS 4.5 kOhm in five segments, RP 1.25 kOhm} 1320 -865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -450 0 0 {name=MSRX l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -450 0 0 {name=l42 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 1420 -450 2 0 {name=l43 sig_type=std_logic lab=vss}
T {select, 4 um: 0.15 dB of on loss} 1440 -510 0 0 0.2 0.2 {}

N 820 -580 820 -360 {lab=outb}
N 1120 -580 1120 -360 {lab=outb}
N 1420 -420 1420 -360 {lab=outb}
N 820 -360 1120 -360 {lab=outb}
N 1120 -360 1420 -360 {lab=outb}
N 1420 -360 1520 -360 {lab=outb}
C {lab_pin.sym} 1520 -360 2 0 {name=l44 sig_type=std_logic lab=outb}
