v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
sw_throw.sch       TX and BT throw, cross-biased stacks
------------------------------------------------------------------------------} -600 -1100 0 0 0.3 0.3 {font=monospace}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=ant}
C {iopin.sym} -600 -760 0 0 {name=p2 lab=rf}
C {ipin.sym} -600 -720 0 0 {name=p3 lab=en}
C {ipin.sym} -600 -680 0 0 {name=p4 lab=enb}
C {iopin.sym} -600 -640 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -600 0 0 {name=p6 lab=vss}
C {iopin.sym} -600 -560 0 0 {name=p7 lab=well_series1}
C {iopin.sym} -600 -520 0 0 {name=p8 lab=well_series2}
C {iopin.sym} -600 -480 0 0 {name=p9 lab=well_series3}
C {iopin.sym} -600 -440 0 0 {name=p10 lab=well_shunt1}
C {iopin.sym} -600 -400 0 0 {name=p11 lab=well_shunt2}
C {iopin.sym} -600 -360 0 0 {name=p12 lab=well_shunt3}
C {iopin.sym} -600 -320 0 0 {name=p13 lab=nbl_series}
C {iopin.sym} -600 -280 0 0 {name=p14 lab=nbl_shunt}
C {sg13g2_pr/cap_cmim.sym} 0 -600 0 0 {name=Cant model=cap_cmim w=120u l=120u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -630 0 1 {name=l3 lab=ant}
C {lab_pin.sym} 0 -570 0 1 {name=l4 lab=arm_ant}
T {22 pF DC block, 3 ohm at 2.45 GHz} 40 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -600 0 0 {name=Crf model=cap_cmim w=120u l=120u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -630 0 1 {name=l5 lab=arm_rf}
C {lab_pin.sym} 400 -570 0 1 {name=l6 lab=rf}
T {22 pF DC block, 3 ohm at 2.45 GHz} 440 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=Mseries1 l=0.45u w=960u ng=96 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l17 lab=arm_ant}
C {lab_pin.sym} -20 -300 0 0 {name=l18 lab=gate_series1}
C {lab_pin.sym} 20 -270 0 1 {name=l19 lab=arm_mid1}
C {lab_pin.sym} 20 -300 0 1 {name=l20 lab=well_series1}
T {1.95 ohm on, 5.9 ohm for the stack} 60 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 400 -300 0 0 {name=Rgate_series1 w=0.5u l=363u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 1 {name=l21 lab=gate_series2}
C {lab_pin.sym} 400 -270 0 1 {name=l22 lab=gate_series1}
T {gates fed in a chain from the quiet end, so each bar sees one device's swing} 440 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 700 -300 0 0 {name=Rds_series1 w=0.5u l=288u model=rsil body=well_series1 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -330 0 1 {name=l23 lab=arm_ant}
C {lab_pin.sym} 700 -270 0 1 {name=l24 lab=arm_mid1}
T {2 kOhm drawn over its own well, so its ends do not load the path} 740 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1000 -300 0 0 {name=Rbody_series1 w=0.5u l=363u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -330 0 1 {name=l25 lab=well_series1}
C {lab_pin.sym} 1000 -270 0 1 {name=l26 lab=vss}
T {well floats at RF} 1040 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -300 0 0 {name=Cbalance_drain_series1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 1 {name=l27 lab=gate_series1}
C {lab_pin.sym} 1300 -270 0 1 {name=l28 lab=arm_ant}
T {holds the off gate near mid-channel and evens the off stack} 1340 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -300 0 0 {name=Cbalance_source_series1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -330 0 1 {name=l29 lab=gate_series1}
C {lab_pin.sym} 1500 -270 0 1 {name=l30 lab=arm_mid1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mseries2 l=0.45u w=960u ng=96 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l31 lab=arm_mid1}
C {lab_pin.sym} -20 0 0 0 {name=l32 lab=gate_series2}
C {lab_pin.sym} 20 30 0 1 {name=l33 lab=arm_mid2}
C {lab_pin.sym} 20 0 0 1 {name=l34 lab=well_series2}
C {sg13g2_pr/rsil.sym} 400 0 0 0 {name=Rgate_series2 w=0.5u l=363u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l35 lab=gate_series3}
C {lab_pin.sym} 400 30 0 1 {name=l36 lab=gate_series2}
C {sg13g2_pr/rsil.sym} 700 0 0 0 {name=Rds_series2 w=0.5u l=288u model=rsil body=well_series2 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 1 {name=l37 lab=arm_mid1}
C {lab_pin.sym} 700 30 0 1 {name=l38 lab=arm_mid2}
C {sg13g2_pr/rsil.sym} 1000 0 0 0 {name=Rbody_series2 w=0.5u l=363u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l39 lab=well_series2}
C {lab_pin.sym} 1000 30 0 1 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=Cbalance_drain_series2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l41 lab=gate_series2}
C {lab_pin.sym} 1300 30 0 1 {name=l42 lab=arm_mid1}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=Cbalance_source_series2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l43 lab=gate_series2}
C {lab_pin.sym} 1500 30 0 1 {name=l44 lab=arm_mid2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=Mseries3 l=0.45u w=960u ng=96 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l45 lab=arm_mid2}
C {lab_pin.sym} -20 300 0 0 {name=l46 lab=gate_series3}
C {lab_pin.sym} 20 330 0 1 {name=l47 lab=arm_rf}
C {lab_pin.sym} 20 300 0 1 {name=l48 lab=well_series3}
C {sg13g2_pr/rsil.sym} 400 300 0 0 {name=Rgate_series3 w=0.5u l=363u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 1 {name=l49 lab=en}
C {lab_pin.sym} 400 330 0 1 {name=l50 lab=gate_series3}
C {sg13g2_pr/rsil.sym} 700 300 0 0 {name=Rds_series3 w=0.5u l=288u model=rsil body=well_series3 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 270 0 1 {name=l51 lab=arm_mid2}
C {lab_pin.sym} 700 330 0 1 {name=l52 lab=arm_rf}
C {sg13g2_pr/rsil.sym} 1000 300 0 0 {name=Rbody_series3 w=0.5u l=363u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 270 0 1 {name=l53 lab=well_series3}
C {lab_pin.sym} 1000 330 0 1 {name=l54 lab=vss}
C {sg13g2_pr/rsil.sym} 1800 -300 0 0 {name=Rfeed_series w=0.5u l=182u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -330 0 1 {name=l55 lab=arm_rf}
C {lab_pin.sym} 1800 -270 0 1 {name=l56 lab=enb}
T {channel bias from the complement} 1840 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1800 0 0 0 {name=Rnbl_series w=0.5u l=363u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l57 lab=nbl_series}
C {lab_pin.sym} 1800 30 0 1 {name=l58 lab=vdd}
T {nBuLay floats at RF} 1840 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -600 0 0 {name=Cshunt_top model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -630 0 1 {name=l59 lab=arm_rf}
C {lab_pin.sym} 2400 -570 0 1 {name=l60 lab=shunt_top}
T {DC block, shunt channel sits at en} 2440 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 700 0 0 {name=Cshunt_bottom model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 670 0 1 {name=l61 lab=shunt_bottom}
C {lab_pin.sym} 2400 730 0 1 {name=l62 lab=vss}
T {RF ground of the shunt arm} 2440 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -300 0 0 {name=Mshunt1 l=0.45u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 1 {name=l63 lab=shunt_top}
C {lab_pin.sym} 2380 -300 0 0 {name=l64 lab=gate_shunt1}
C {lab_pin.sym} 2420 -270 0 1 {name=l65 lab=shunt_mid1}
C {lab_pin.sym} 2420 -300 0 1 {name=l66 lab=well_shunt1}
T {a sixth of the series width, light off load on TX} 2460 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2800 -300 0 0 {name=Rgate_shunt1 w=0.5u l=363u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -330 0 1 {name=l67 lab=gate_shunt2}
C {lab_pin.sym} 2800 -270 0 1 {name=l68 lab=gate_shunt1}
C {sg13g2_pr/rsil.sym} 3100 -300 0 0 {name=Rds_shunt1 w=0.5u l=288u model=rsil body=well_shunt1 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3100 -330 0 1 {name=l69 lab=shunt_top}
C {lab_pin.sym} 3100 -270 0 1 {name=l70 lab=shunt_mid1}
C {sg13g2_pr/rsil.sym} 3400 -300 0 0 {name=Rbody_shunt1 w=0.5u l=363u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 -330 0 1 {name=l71 lab=well_shunt1}
C {lab_pin.sym} 3400 -270 0 1 {name=l72 lab=vss}
T {well floats at RF} 3440 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3700 -300 0 0 {name=Cbalance_drain_shunt1 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 3700 -330 0 1 {name=l73 lab=gate_shunt1}
C {lab_pin.sym} 3700 -270 0 1 {name=l74 lab=shunt_top}
T {larger, the top device takes the TX swing} 3740 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3900 -300 0 0 {name=Cbalance_source_shunt1 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 3900 -330 0 1 {name=l75 lab=gate_shunt1}
C {lab_pin.sym} 3900 -270 0 1 {name=l76 lab=shunt_mid1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=Mshunt2 l=0.45u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l77 lab=shunt_mid1}
C {lab_pin.sym} 2380 0 0 0 {name=l78 lab=gate_shunt2}
C {lab_pin.sym} 2420 30 0 1 {name=l79 lab=shunt_mid2}
C {lab_pin.sym} 2420 0 0 1 {name=l80 lab=well_shunt2}
C {sg13g2_pr/rsil.sym} 2800 0 0 0 {name=Rgate_shunt2 w=0.5u l=363u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -30 0 1 {name=l81 lab=gate_shunt3}
C {lab_pin.sym} 2800 30 0 1 {name=l82 lab=gate_shunt2}
C {sg13g2_pr/rsil.sym} 3100 0 0 0 {name=Rds_shunt2 w=0.5u l=288u model=rsil body=well_shunt2 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3100 -30 0 1 {name=l83 lab=shunt_mid1}
C {lab_pin.sym} 3100 30 0 1 {name=l84 lab=shunt_mid2}
C {sg13g2_pr/rsil.sym} 3400 0 0 0 {name=Rbody_shunt2 w=0.5u l=363u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 -30 0 1 {name=l85 lab=well_shunt2}
C {lab_pin.sym} 3400 30 0 1 {name=l86 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3700 0 0 0 {name=Cbalance_drain_shunt2 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 3700 -30 0 1 {name=l87 lab=gate_shunt2}
C {lab_pin.sym} 3700 30 0 1 {name=l88 lab=shunt_mid1}
C {sg13g2_pr/cap_cmim.sym} 3900 0 0 0 {name=Cbalance_source_shunt2 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 3900 -30 0 1 {name=l89 lab=gate_shunt2}
C {lab_pin.sym} 3900 30 0 1 {name=l90 lab=shunt_mid2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 300 0 0 {name=Mshunt3 l=0.45u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l91 lab=shunt_mid2}
C {lab_pin.sym} 2380 300 0 0 {name=l92 lab=gate_shunt3}
C {lab_pin.sym} 2420 330 0 1 {name=l93 lab=shunt_bottom}
C {lab_pin.sym} 2420 300 0 1 {name=l94 lab=well_shunt3}
C {sg13g2_pr/rsil.sym} 2800 300 0 0 {name=Rgate_shunt3 w=0.5u l=363u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 270 0 1 {name=l95 lab=enb}
C {lab_pin.sym} 2800 330 0 1 {name=l96 lab=gate_shunt3}
C {sg13g2_pr/rsil.sym} 3100 300 0 0 {name=Rds_shunt3 w=0.5u l=288u model=rsil body=well_shunt3 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3100 270 0 1 {name=l97 lab=shunt_mid2}
C {lab_pin.sym} 3100 330 0 1 {name=l98 lab=shunt_bottom}
C {sg13g2_pr/rsil.sym} 3400 300 0 0 {name=Rbody_shunt3 w=0.5u l=363u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 270 0 1 {name=l99 lab=well_shunt3}
C {lab_pin.sym} 3400 330 0 1 {name=l100 lab=vss}
C {sg13g2_pr/rsil.sym} 4200 -300 0 0 {name=Rfeed_shunt w=0.5u l=727u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 -330 0 1 {name=l101 lab=shunt_bottom}
C {lab_pin.sym} 4200 -270 0 1 {name=l102 lab=en}
T {fed at the quiet end} 4240 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 4200 0 0 0 {name=Rnbl_shunt w=0.5u l=363u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 -30 0 1 {name=l103 lab=nbl_shunt}
C {lab_pin.sym} 4200 30 0 1 {name=l104 lab=vdd}
T {bias resistors rsil 0.5 x 727 um (10 kOhm), drain-source 0.5 x 144 um (2 kOhm)} 0 800 0 0 0.2 0.2 {}
