v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
sw_throw.sch       TX and BT throw, cross-biased stacks
------------------------------------------------------------------------------} -900 -800 0 0 0.3 0.3 {font=monospace}
T {series arm, ANT above, RF below} -260 -700 0 0 0.3 0.3 {}
T {shunt arm} 520 300 0 0 0.3 0.3 {}
T {rsil bars are 0.5 um wide, 7 ohm a square at tt} -900 1400 0 0 0.2 0.2 {}
C {iopin.sym} 0 -560 3 0 {name=p1 lab=ant}
C {iopin.sym} 0 560 1 0 {name=p2 lab=rf}
C {ipin.sym} -800 -600 0 0 {name=p3 lab=en}
C {ipin.sym} -800 -560 0 0 {name=p4 lab=enb}
C {iopin.sym} -800 -500 0 0 {name=p5 lab=vdd}
C {iopin.sym} -800 -460 0 0 {name=p6 lab=vss}
C {iopin.sym} -800 -400 0 0 {name=p7 lab=well_series1}
C {iopin.sym} -800 -360 0 0 {name=p8 lab=well_series2}
C {iopin.sym} -800 -320 0 0 {name=p9 lab=well_series3}
C {iopin.sym} -800 -280 0 0 {name=p10 lab=well_shunt1}
C {iopin.sym} -800 -240 0 0 {name=p11 lab=well_shunt2}
C {iopin.sym} -800 -200 0 0 {name=p12 lab=well_shunt3}
C {iopin.sym} -800 -140 0 0 {name=p13 lab=nbl_series}
C {iopin.sym} -800 -100 0 0 {name=p14 lab=nbl_shunt}

N 0 -560 0 -500 {}
C {sg13g2_pr/cap_cmim.sym} 0 -470 0 0 {name=Cant model=cap_cmim w=60u l=60u m=4 spiceprefix=X}
T {22 pF DC block, 3 ohm at 2.45 GHz, four MIMs under the MIM.g area limit} 40 -490 0 0 0.2 0.2 {}
N 0 -440 0 -420 {}
N 0 -420 0 -330 {}
C {lab_pin.sym} 0 -380 0 1 {name=l1 lab=arm_ant}

C {sg13g2_pr/sg13_hv_nmos.sym} -20 -300 0 0 {name=Mseries1 l=0.45u w=960u ng=96 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -300 0 1 {name=l2 lab=well_series1}
N 0 -330 160 -330 {}
N 0 -270 160 -270 {}
C {sg13g2_pr/rsil.sym} 160 -300 0 0 {name=Rds_series1 w=0.5u l=288u model=rsil body=well_series1 spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 300 -300 0 0 {name=Rbody_series1 w=0.5u l=363u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -330 0 1 {name=l3 lab=well_series1}
C {lab_pin.sym} 300 -270 0 1 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -120 -390 2 0 {name=Cbalance_drain_series1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
N -120 -420 0 -420 {}
N -120 -360 -120 -300 {}
C {sg13g2_pr/cap_cmim.sym} -120 -210 0 0 {name=Cbalance_source_series1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
N -120 -300 -120 -240 {}
N -120 -180 0 -180 {}
N -40 -300 -120 -300 {}
N -120 -300 -200 -300 {}
C {lab_pin.sym} -200 -300 0 0 {name=l5 lab=gate_series1}

N 0 -270 0 -180 {}
N 0 -180 0 -120 {}
N 0 -120 0 -30 {}
C {lab_pin.sym} 0 -150 0 1 {name=l6 lab=arm_mid1}
C {sg13g2_pr/rsil.sym} -200 -150 2 0 {name=Rgate_series1 w=0.5u l=363u model=rsil body=vss spiceprefix=X b=0 m=1}
N -200 -300 -200 -180 {}
N -200 -120 -200 0 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -20 0 0 0 {name=Mseries2 l=0.45u w=960u ng=96 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 0 0 0 1 {name=l7 lab=well_series2}
N 0 -30 160 -30 {}
N 0 30 160 30 {}
C {sg13g2_pr/rsil.sym} 160 0 0 0 {name=Rds_series2 w=0.5u l=288u model=rsil body=well_series2 spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 300 0 0 0 {name=Rbody_series2 w=0.5u l=363u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l8 lab=well_series2}
C {lab_pin.sym} 300 30 0 1 {name=l9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -120 -90 2 0 {name=Cbalance_drain_series2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
N -120 -120 0 -120 {}
N -120 -60 -120 0 {}
C {sg13g2_pr/cap_cmim.sym} -120 90 0 0 {name=Cbalance_source_series2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
N -120 0 -120 60 {}
N -120 120 0 120 {}
N -40 0 -120 0 {}
N -120 0 -200 0 {}
C {lab_pin.sym} -200 0 0 0 {name=l10 lab=gate_series2}

N 0 30 0 120 {}
N 0 120 0 270 {}
C {lab_pin.sym} 0 200 0 1 {name=l11 lab=arm_mid2}
C {sg13g2_pr/rsil.sym} -200 150 2 0 {name=Rgate_series2 w=0.5u l=363u model=rsil body=vss spiceprefix=X b=0 m=1}
N -200 0 -200 120 {}
N -200 180 -200 300 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -20 300 0 0 {name=Mseries3 l=0.45u w=960u ng=96 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 0 300 0 1 {name=l12 lab=well_series3}
N 0 270 160 270 {}
N 0 330 160 330 {}
C {sg13g2_pr/rsil.sym} 160 300 0 0 {name=Rds_series3 w=0.5u l=288u model=rsil body=well_series3 spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 300 300 0 0 {name=Rbody_series3 w=0.5u l=363u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 270 0 1 {name=l13 lab=well_series3}
C {lab_pin.sym} 300 330 0 1 {name=l14 lab=vss}
N -40 300 -200 300 {}
C {lab_pin.sym} -200 300 0 0 {name=l15 lab=gate_series3}
C {sg13g2_pr/rsil.sym} -200 450 2 0 {name=Rgate_series3 w=0.5u l=363u model=rsil body=vss spiceprefix=X b=0 m=1}
N -200 300 -200 420 {}
C {lab_pin.sym} -200 480 0 0 {name=l16 lab=en}

T {W: 960 um, 1.45 ohm on at tt,
4.4 ohm for the stack} -560 -260 0 0 0.2 0.2 {}
T {balance capacitors hold the off gate
near mid-channel and even the off stack} -560 -90 0 0 0.2 0.2 {}
T {5 kOhm gate feeds chained from the
quiet end, so each bar sees one
device's swing} -560 160 0 0 0.2 0.2 {}
T {4 kOhm drain-source bars, each over
its own well, so their ends do not
load the path} 200 -420 0 0 0.2 0.2 {}
T {5 kOhm, the well floats at RF} 340 -310 0 0 0.2 0.2 {}

N 0 330 0 390 {}
N 0 390 0 440 {}
C {lab_pin.sym} 0 360 0 0 {name=l17 lab=arm_rf}
N 0 390 -100 390 {}
C {sg13g2_pr/rsil.sym} -100 420 0 0 {name=Rfeed_series w=0.5u l=182u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 450 0 0 {name=l18 lab=enb}
T {2.5 kOhm channel bias from the
complement, so the path settles in
0.63 us at ss_hot for 0.02 dB of loss} -560 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 470 0 0 {name=Crf model=cap_cmim w=60u l=60u m=4 spiceprefix=X}
T {22 pF DC block, four MIMs under the MIM.g area limit} 40 460 0 0 0.2 0.2 {}
N 0 500 0 560 {}

N 0 390 700 390 {}
N 700 390 700 440 {}
C {sg13g2_pr/cap_cmim.sym} 700 470 0 0 {name=Cshunt_top model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
T {5.4 pF DC block, the shunt
channel sits at en} 740 440 0 0 0.2 0.2 {}
N 700 500 700 530 {}
N 700 530 700 590 {}
C {lab_pin.sym} 700 560 0 1 {name=l19 lab=shunt_top}

C {sg13g2_pr/sg13_hv_nmos.sym} 680 620 0 0 {name=Mshunt1 l=0.45u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 620 0 1 {name=l20 lab=well_shunt1}
N 700 590 860 590 {}
N 700 650 860 650 {}
C {sg13g2_pr/rsil.sym} 860 620 0 0 {name=Rds_shunt1 w=0.5u l=288u model=rsil body=well_shunt1 spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 1000 620 0 0 {name=Rbody_shunt1 w=0.5u l=363u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 590 0 1 {name=l21 lab=well_shunt1}
C {lab_pin.sym} 1000 650 0 1 {name=l22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 580 560 2 0 {name=Cbalance_drain_shunt1 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
N 580 530 700 530 {}
N 580 590 580 620 {}
C {sg13g2_pr/cap_cmim.sym} 580 680 0 0 {name=Cbalance_source_shunt1 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
N 580 620 580 650 {}
N 580 710 700 710 {}
N 660 620 580 620 {}
N 580 620 500 620 {}
C {lab_pin.sym} 500 620 0 0 {name=l23 lab=gate_shunt1}

N 700 650 700 710 {}
N 700 710 700 770 {}
N 700 770 700 830 {}
C {lab_pin.sym} 700 740 0 1 {name=l24 lab=shunt_mid1}
C {sg13g2_pr/rsil.sym} 500 740 2 0 {name=Rgate_shunt1 w=0.5u l=363u model=rsil body=vss spiceprefix=X b=0 m=1}
N 500 620 500 710 {}
N 500 770 500 860 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 680 860 0 0 {name=Mshunt2 l=0.45u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 860 0 1 {name=l25 lab=well_shunt2}
N 700 830 860 830 {}
N 700 890 860 890 {}
C {sg13g2_pr/rsil.sym} 860 860 0 0 {name=Rds_shunt2 w=0.5u l=288u model=rsil body=well_shunt2 spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 1000 860 0 0 {name=Rbody_shunt2 w=0.5u l=363u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 830 0 1 {name=l26 lab=well_shunt2}
C {lab_pin.sym} 1000 890 0 1 {name=l27 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 580 800 2 0 {name=Cbalance_drain_shunt2 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
N 580 770 700 770 {}
N 580 830 580 860 {}
C {sg13g2_pr/cap_cmim.sym} 580 920 0 0 {name=Cbalance_source_shunt2 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
N 580 860 580 890 {}
N 580 950 700 950 {}
N 660 860 580 860 {}
N 580 860 500 860 {}
C {lab_pin.sym} 500 860 0 0 {name=l28 lab=gate_shunt2}

N 700 890 700 950 {}
N 700 950 700 1070 {}
C {lab_pin.sym} 700 1010 0 1 {name=l29 lab=shunt_mid2}
C {sg13g2_pr/rsil.sym} 500 980 2 0 {name=Rgate_shunt2 w=0.5u l=363u model=rsil body=vss spiceprefix=X b=0 m=1}
N 500 860 500 950 {}
N 500 1010 500 1100 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 680 1100 0 0 {name=Mshunt3 l=0.45u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1100 0 1 {name=l30 lab=well_shunt3}
N 700 1070 860 1070 {}
N 700 1130 860 1130 {}
C {sg13g2_pr/rsil.sym} 860 1100 0 0 {name=Rds_shunt3 w=0.5u l=288u model=rsil body=well_shunt3 spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 1000 1100 0 0 {name=Rbody_shunt3 w=0.5u l=363u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1070 0 1 {name=l31 lab=well_shunt3}
C {lab_pin.sym} 1000 1130 0 1 {name=l32 lab=vss}
N 660 1100 500 1100 {}
C {lab_pin.sym} 500 1100 0 0 {name=l33 lab=gate_shunt3}
C {sg13g2_pr/rsil.sym} 500 1220 2 0 {name=Rgate_shunt3 w=0.5u l=363u model=rsil body=vss spiceprefix=X b=0 m=1}
N 500 1100 500 1190 {}
C {lab_pin.sym} 500 1250 0 0 {name=l34 lab=enb}

N 700 1130 700 1160 {}
N 700 1160 700 1220 {}
C {lab_pin.sym} 700 1190 0 1 {name=l35 lab=shunt_bottom}
N 700 1160 600 1160 {}
C {sg13g2_pr/rsil.sym} 600 1190 0 0 {name=Rfeed_shunt w=0.5u l=727u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1220 0 0 {name=l36 lab=en}
C {sg13g2_pr/cap_cmim.sym} 700 1250 0 0 {name=Cshunt_bottom model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 700 1280 0 1 {name=l37 lab=vss}
T {RF ground of the shunt arm} 740 1240 0 0 0.2 0.2 {}

T {W: an eighth of the series width,
light off load on TX} 1080 1000 0 0 0.2 0.2 {}
T {larger balance capacitors on the
shunt, whose top device takes the
TX swing} 200 520 0 0 0.2 0.2 {}
T {10 kOhm, fed at the quiet end} 200 1300 0 0 0.2 0.2 {}

C {sg13g2_pr/rsil.sym} -600 900 0 0 {name=Rnbl_series w=0.5u l=363u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 870 0 1 {name=l38 lab=nbl_series}
C {lab_pin.sym} -600 930 0 1 {name=l39 lab=vdd}
C {sg13g2_pr/rsil.sym} -400 900 0 0 {name=Rnbl_shunt w=0.5u l=363u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 870 0 1 {name=l40 lab=nbl_shunt}
C {lab_pin.sym} -400 930 0 1 {name=l41 lab=vdd}
T {5 kOhm, nBuLay floats at RF} -640 970 0 0 0.2 0.2 {}
