v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
cmp_sa.sch         preamplifier, offset store, StrongARM and verdict latch
------------------------------------------------------------------------------} -600 -860 0 0 0.3 0.3 {font=monospace}
C {ipin.sym} -600 -700 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -660 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 -620 0 0 {name=p3 lab=clk}
C {opin.sym} -600 -580 0 0 {name=p4 lab=q}
C {iopin.sym} -600 -540 0 0 {name=p5 lab=vddd}
C {iopin.sym} -600 -500 0 0 {name=p6 lab=vss}
T {Each strobe makes the StrongARM decide, and once it has decided (done
high) gp and gn are tied to vcm for the rest of the strobe and until the
StrongARM has reset. On the storing strobe, with the tone off, the caps
take the output of the two preamplifier stages, which holds the detector
and preamplifier offsets. The deciding strobe then sees only the change
since the store, times the gain of both stages, and the latch's own
offset counts divided by that gain.} -600 -440 0 0 0.2 0.2 {}

T {preamplifier} -60 -420 0 0 0.3 0.3 {}
N 0 -200 0 -180 {lab=vref}
N -40 -150 -40 -200 {lab=vref}
N -40 -200 0 -200 {lab=vref}
N 200 -200 200 -180 {lab=prem}
N 400 -200 400 -180 {lab=prep}
N 200 -120 200 -100 {lab=ptail}
N 200 -100 300 -100 {lab=ptail}
N 300 -100 400 -100 {lab=ptail}
N 400 -100 400 -120 {lab=ptail}
N 300 -100 300 -90 {lab=ptail}
C {sg13g2_pr/rsil.sym} 0 -250 0 0 {name=RREF[7:0] w=0.5u l=161.35u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -280 2 0 {name=l1 sig_type=std_logic lab=vddd,rref[6:0]}
C {lab_pin.sym} 0 -220 2 0 {name=l400 sig_type=std_logic lab=rref[6:0],vref}
T {18 kOhm in eight rows,
35 uA reference} -200 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -200 2 0 {name=l2 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -150 0 0 {name=MREF l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -120 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -150 2 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 200 -250 0 0 {name=RLA[9:0] w=0.5u l=198.82u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -280 2 0 {name=l5 sig_type=std_logic lab=vddd,rla[8:0]}
C {lab_pin.sym} 200 -220 2 0 {name=l401 sig_type=std_logic lab=rla[8:0],prem}
C {sg13g2_pr/rsil.sym} 400 -250 0 0 {name=RLB[9:0] w=0.5u l=198.82u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -280 2 0 {name=l6 sig_type=std_logic lab=vddd,rlb[8:0]}
C {lab_pin.sym} 400 -220 2 0 {name=l402 sig_type=std_logic lab=rlb[8:0],prep}
T {27 kOhm loads, ten rows each, the rows
of RLA and RLB interleaved: gain near 5} 430 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -200 2 0 {name=l7 sig_type=std_logic lab=prem}
C {lab_pin.sym} 400 -200 2 0 {name=l8 sig_type=std_logic lab=prep}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -150 0 0 {name=MA1 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 -150 0 0 {name=l9 sig_type=std_logic lab=inp}
C {lab_pin.sym} 200 -150 2 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -150 0 0 {name=MA2 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -150 0 0 {name=l11 sig_type=std_logic lab=inn}
C {lab_pin.sym} 400 -150 2 0 {name=l12 sig_type=std_logic lab=vss}
T {four fingers a side, drawn AABBBBAA;
its offset is stored} 430 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -60 0 0 {name=MTA l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -60 0 0 {name=l13 sig_type=std_logic lab=vref}
C {lab_pin.sym} 300 -30 2 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 -60 2 0 {name=l15 sig_type=std_logic lab=vss}
T {tail as the reference, so the outputs move
80 mV over 0.5 V of input common mode; no
current while the detectors hold their inputs at vss} 320 -20 0 0 0.2 0.2 {}

T {offset store} 560 -420 0 0 0.3 0.3 {}
N 600 -220 600 -180 {lab=gp}
N 760 -220 760 -180 {lab=gn}
N 600 -120 600 -100 {lab=vcm}
N 600 -100 760 -100 {lab=vcm}
N 760 -100 760 -120 {lab=vcm}
C {lab_pin.sym} 600 -280 2 0 {name=l16 sig_type=std_logic lab=prep2}
C {sg13g2_pr/cap_cmim.sym} 600 -250 0 0 {name=CA model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 760 -280 2 0 {name=l17 sig_type=std_logic lab=prem2}
C {sg13g2_pr/cap_cmim.sym} 760 -250 0 0 {name=CN model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
T {0.25 pF, 4 times the latch input} 790 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -200 2 0 {name=l18 sig_type=std_logic lab=gp}
C {lab_pin.sym} 760 -200 2 0 {name=l19 sig_type=std_logic lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -150 0 0 {name=MZP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -150 0 0 {name=l20 sig_type=std_logic lab=sw}
C {lab_pin.sym} 600 -150 2 0 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -150 0 0 {name=MZN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -150 0 0 {name=l22 sig_type=std_logic lab=sw}
C {lab_pin.sym} 760 -150 2 0 {name=l23 sig_type=std_logic lab=vss}
T {closes once the latch has decided,
opens after it has reset} 790 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 -100 3 0 {name=l24 sig_type=std_logic lab=vcm}

N 1000 -200 1100 -200 {lab=vcm}
N 1100 -200 1100 -180 {lab=vcm}
C {sg13g2_pr/rsil.sym} 1000 -250 0 0 {name=RV1[9:0] w=0.5u l=206.82u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -280 2 0 {name=l25 sig_type=std_logic lab=vddd,rv1[8:0]}
C {lab_pin.sym} 1000 -220 2 0 {name=l403 sig_type=std_logic lab=rv1[8:0],vcm}
C {lab_pin.sym} 1000 -180 2 0 {name=l404 sig_type=std_logic lab=vcm,rv2[14:0]}
C {sg13g2_pr/rsil.sym} 1000 -150 0 0 {name=RV2[15:0] w=0.5u l=180.83u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -120 2 0 {name=l26 sig_type=std_logic lab=rv2[14:0],vss}
T {vcm at 0.58 vddd, 17 uA: the latch pair
stays on when the outputs drop with the tone} 840 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -150 0 0 {name=CV model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -120 2 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 -200 2 0 {name=l28 sig_type=std_logic lab=vcm}

T {StrongARM} 1340 -420 0 0 0.3 0.3 {}
N 1420 -170 1420 -150 {lab=o1}
N 1420 -150 1420 -130 {lab=o1}
N 1620 -170 1620 -150 {lab=o2}
N 1620 -150 1620 -130 {lab=o2}
N 1420 -70 1420 -50 {lab=x1}
N 1420 -50 1420 -30 {lab=x1}
N 1620 -70 1620 -50 {lab=x2}
N 1620 -50 1620 -30 {lab=x2}
N 1420 30 1420 50 {lab=tail}
N 1420 50 1520 50 {lab=tail}
N 1520 50 1620 50 {lab=tail}
N 1620 50 1620 30 {lab=tail}
N 1320 -170 1320 -150 {lab=o1}
N 1320 -150 1420 -150 {lab=o1}
N 1720 -170 1720 -150 {lab=o2}
N 1720 -150 1620 -150 {lab=o2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=MR1 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -200 0 0 {name=l29 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1320 -230 2 0 {name=l30 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1320 -200 2 0 {name=l31 sig_type=std_logic lab=vddd}
T {precharge} 1220 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=M5 l=0.4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -200 0 0 {name=l32 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1420 -230 2 0 {name=l33 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1420 -200 2 0 {name=l34 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=M6 l=0.4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -200 0 0 {name=l35 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1620 -230 2 0 {name=l36 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1620 -200 2 0 {name=l37 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -200 0 0 {name=MR2 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -200 0 0 {name=l38 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1720 -230 2 0 {name=l39 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1720 -200 2 0 {name=l40 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1420 -150 2 0 {name=l41 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1620 -150 2 0 {name=l42 sig_type=std_logic lab=o2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=M3 l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -100 0 0 {name=l43 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1420 -100 2 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=M4 l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -100 0 0 {name=l45 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1620 -100 2 0 {name=l46 sig_type=std_logic lab=vss}
T {regenerative pairs, long for
matching: their offset is not stored} 1660 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -50 2 0 {name=l47 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1620 -50 2 0 {name=l48 sig_type=std_logic lab=x2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l49 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1420 0 2 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l51 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1620 0 2 0 {name=l52 sig_type=std_logic lab=vss}
T {input pair, 8 um2 a side in four fingers,
drawn AABBBBAA so that x1 and x2 carry
equal drain area; its offset is divided
by both preamplifier stages} 1660 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 80 0 0 {name=MT l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 80 0 0 {name=l53 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1520 110 2 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 80 2 0 {name=l55 sig_type=std_logic lab=vss}
T {tail switch} 1540 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -60 0 0 {name=MR3 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -60 0 0 {name=l56 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1320 -90 2 0 {name=l57 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1320 -60 2 0 {name=l58 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1320 -30 2 0 {name=l59 sig_type=std_logic lab=x1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -60 0 0 {name=MR4 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -60 0 0 {name=l60 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1720 -90 2 0 {name=l61 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1720 -60 2 0 {name=l62 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1720 -30 2 0 {name=l63 sig_type=std_logic lab=x2}

T {decided (done)} 1940 -420 0 0 0.3 0.3 {}
N 2020 -170 2020 -150 {lab=done}
N 2020 -150 2020 -130 {lab=done}
N 2020 -150 2120 -150 {lab=done}
N 2120 -150 2120 -170 {lab=done}
N 2020 -70 2020 -50 {lab=done_mid}
N 2020 -50 2020 -30 {lab=done_mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=MPDONE_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -200 0 0 {name=l64 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2020 -230 2 0 {name=l65 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2020 -200 2 0 {name=l66 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -200 0 0 {name=MPDONE_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -200 0 0 {name=l67 sig_type=std_logic lab=o2}
C {lab_pin.sym} 2120 -230 2 0 {name=l68 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2120 -200 2 0 {name=l69 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2120 -150 2 0 {name=l70 sig_type=std_logic lab=done}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=MNDONE_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -100 0 0 {name=l71 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2020 -100 2 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNDONE_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l73 sig_type=std_logic lab=o2}
C {lab_pin.sym} 2020 30 2 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 0 2 0 {name=l75 sig_type=std_logic lab=vss}
T {NAND, minimum size} 2040 40 0 0 0.2 0.2 {}

T {buffers and verdict latch} 2300 -420 0 0 0.3 0.3 {}
N 2320 -200 2320 -100 {lab=o1}
N 2360 -170 2360 -130 {lab=a1}
N 2520 -200 2520 -100 {lab=o2}
N 2560 -170 2560 -130 {lab=a2}
C {lab_pin.sym} 2320 -150 0 0 {name=l76 sig_type=std_logic lab=o1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -200 0 0 {name=MPB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 -230 2 0 {name=l77 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2360 -200 2 0 {name=l78 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 -100 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 -70 2 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 -100 2 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 -150 2 0 {name=l81 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2520 -150 0 0 {name=l82 sig_type=std_logic lab=o2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 -200 0 0 {name=MPB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2560 -230 2 0 {name=l83 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2560 -200 2 0 {name=l84 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 -100 0 0 {name=MNB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 -70 2 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2560 -100 2 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2560 -150 2 0 {name=l87 sig_type=std_logic lab=a2}
T {equal loads on o1 and o2
whatever the latch holds} 2320 -40 0 0 0.2 0.2 {}

N 2760 -170 2760 -150 {lab=set_mid}
N 2760 -150 2760 -130 {lab=set_mid}
N 2760 -70 2760 -50 {lab=q}
N 2760 -50 2760 -30 {lab=q}
N 2760 -50 2860 -50 {lab=q}
N 2860 -50 2860 -30 {lab=q}
N 2960 -170 2960 -150 {lab=reset_mid}
N 2960 -150 2960 -130 {lab=reset_mid}
N 2960 -70 2960 -50 {lab=qb}
N 2960 -50 2960 -30 {lab=qb}
N 2960 -50 3060 -50 {lab=qb}
N 3060 -50 3060 -30 {lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 -200 0 0 {name=MPSET_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -200 0 0 {name=l88 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2760 -230 2 0 {name=l89 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2760 -200 2 0 {name=l90 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 -100 0 0 {name=MPSET_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -100 0 0 {name=l91 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2760 -100 2 0 {name=l92 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 0 0 0 {name=MNSET_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 0 0 0 {name=l93 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2760 30 2 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2760 0 2 0 {name=l95 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 0 0 0 {name=MNSET_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 0 0 0 {name=l96 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2860 30 2 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2860 0 2 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2860 -50 2 0 {name=l99 sig_type=std_logic lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 -200 0 0 {name=MPRST_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -200 0 0 {name=l100 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2960 -230 2 0 {name=l101 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2960 -200 2 0 {name=l102 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 -100 0 0 {name=MPRST_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -100 0 0 {name=l103 sig_type=std_logic lab=q}
C {lab_pin.sym} 2960 -100 2 0 {name=l104 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 0 0 0 {name=MNRST_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 0 0 0 {name=l105 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2960 30 2 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2960 0 2 0 {name=l107 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 0 0 0 {name=MNRST_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 0 0 0 {name=l108 sig_type=std_logic lab=q}
C {lab_pin.sym} 3060 30 2 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3060 0 2 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3060 -50 2 0 {name=l111 sig_type=std_logic lab=qb}
T {two NOR gates, a pass sets q} 2740 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -100 3 0 {name=l112 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 1520 50 3 0 {name=l113 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2020 -50 2 0 {name=l114 sig_type=std_logic lab=done_mid}
C {lab_pin.sym} 2760 -150 2 0 {name=l115 sig_type=std_logic lab=set_mid}
C {lab_pin.sym} 2960 -150 2 0 {name=l116 sig_type=std_logic lab=reset_mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -330 0 0 {name=MLP l=8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -330 0 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -360 2 0 {name=l118 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 900 -330 2 0 {name=l119 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 900 -300 2 0 {name=l120 sig_type=std_logic lab=gp}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -330 0 0 {name=MLN l=8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -330 0 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 -360 2 0 {name=l122 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1000 -330 2 0 {name=l123 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1000 -300 2 0 {name=l124 sig_type=std_logic lab=gn}
T {about 2 MOhm leaks, 0.5 us: gp and gn
reach vcm before the first strobe even
when the latch cannot decide; 5 % of a
decision's signal is lost in 25 ns} 1040 -380 0 0 0.2 0.2 {}
T {reference diode, 35 uA} -200 -110 0 0 0.2 0.2 {}
T {1 pF, holds vcm while
the store caps charge} 1130 -130 0 0 0.2 0.2 {}
N 540 40 540 140 {lab=swb}
N 580 70 580 110 {lab=sw}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 40 0 0 {name=MPDB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 10 2 0 {name=l200 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 580 40 2 0 {name=l201 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 140 0 0 {name=MNDB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 170 2 0 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 140 2 0 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 90 0 0 {name=l204 sig_type=std_logic lab=swb}
C {lab_pin.sym} 580 90 2 0 {name=l205 sig_type=std_logic lab=sw}
T {sw for the nMOS halves} 600 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 40 0 0 {name=MZPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 40 0 0 {name=l206 sig_type=std_logic lab=swb}
C {lab_pin.sym} 720 10 2 0 {name=l207 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 720 40 2 0 {name=l208 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 720 70 2 0 {name=l209 sig_type=std_logic lab=gp}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 40 0 0 {name=MZNP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 40 0 0 {name=l210 sig_type=std_logic lab=swb}
C {lab_pin.sym} 840 10 2 0 {name=l211 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 840 40 2 0 {name=l212 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 840 70 2 0 {name=l213 sig_type=std_logic lab=gn}
T {pMOS halves of the store switches: at vcm = 0.7 V the nMOS alone
is too weak to hold gp and gn while the tone stops, and a reversed
input could flip the latch as the strobe falls} 680 110 0 0 0.2 0.2 {}

T {clock conditioning} 1240 220 0 0 0.3 0.3 {}
T {The strobe is sharpened by two inverters (ck drives the tail), and the
precharge gate pre is ck OR a copy of ck delayed by two slow inverters,
so on the falling edge the tail is off about 1 ns before the precharge
lifts o1 and o2. x1 and x2 are precharged from ck, before o1 and o2, so
the high output does not share charge with a discharged x node. Either
overlap could flip the verdict as the strobe fell.} 1240 600 0 0 0.2 0.2 {}
N 1260 300 1260 400 {lab=clk}
N 1300 330 1300 370 {lab=clkb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 300 0 0 {name=MPCK1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 270 2 0 {name=l300 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1300 300 2 0 {name=l301 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 400 0 0 {name=MNCK1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 430 2 0 {name=l302 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 400 2 0 {name=l303 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 350 0 0 {name=l304 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1300 350 2 0 {name=l305 sig_type=std_logic lab=clkb}
N 1380 300 1380 400 {lab=clkb}
N 1420 330 1420 370 {lab=ck}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MPCK2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 270 2 0 {name=l310 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1420 300 2 0 {name=l311 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MNCK2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 430 2 0 {name=l312 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 400 2 0 {name=l313 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 350 0 0 {name=l314 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1420 350 2 0 {name=l315 sig_type=std_logic lab=ck}
N 1500 300 1500 400 {lab=ck}
N 1540 330 1540 370 {lab=ckb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 300 0 0 {name=MPCK3 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 270 2 0 {name=l320 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1540 300 2 0 {name=l321 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 400 0 0 {name=MNCK3 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 430 2 0 {name=l322 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 400 2 0 {name=l323 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 350 0 0 {name=l324 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1540 350 2 0 {name=l325 sig_type=std_logic lab=ckb}
N 1620 300 1620 400 {lab=ckb}
N 1660 330 1660 370 {lab=ckd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 300 0 0 {name=MPCK4 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 270 2 0 {name=l330 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1660 300 2 0 {name=l331 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 400 0 0 {name=MNCK4 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 430 2 0 {name=l332 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 400 2 0 {name=l333 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 350 0 0 {name=l334 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1660 350 2 0 {name=l335 sig_type=std_logic lab=ckd}
T {strobe buffer,
CK2 drives the tail} 1260 460 0 0 0.2 0.2 {}
T {2 um long: about
1 ns of delay} 1500 460 0 0 0.2 0.2 {}
N 1780 330 1780 370 {lab=pre_mid}
N 1780 430 1780 450 {lab=preb}
N 1780 450 1880 450 {lab=preb}
N 1780 450 1780 490 {lab=preb}
N 1880 450 1880 490 {lab=preb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 300 0 0 {name=MPNOR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 300 0 0 {name=l340 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1780 270 2 0 {name=l341 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1780 300 2 0 {name=l342 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 400 0 0 {name=MPNOR2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 400 0 0 {name=l343 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 1780 400 2 0 {name=l344 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1780 350 2 0 {name=l345 sig_type=std_logic lab=pre_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 520 0 0 {name=MNNOR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 520 0 0 {name=l346 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1780 550 2 0 {name=l347 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 520 2 0 {name=l348 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 520 0 0 {name=MNNOR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 520 0 0 {name=l349 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 1880 550 2 0 {name=l350 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 520 2 0 {name=l351 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 450 2 0 {name=l352 sig_type=std_logic lab=preb}
T {NOR} 1790 570 0 0 0.2 0.2 {}
N 1980 300 1980 400 {lab=preb}
N 2020 330 2020 370 {lab=pre}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MPPRE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 2 0 {name=l360 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2020 300 2 0 {name=l361 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MNPRE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 430 2 0 {name=l362 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 400 2 0 {name=l363 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 350 0 0 {name=l364 sig_type=std_logic lab=preb}
C {lab_pin.sym} 2020 350 2 0 {name=l365 sig_type=std_logic lab=pre}
T {pre = ck OR ckd} 1960 460 0 0 0.2 0.2 {}

T {second stage} -60 20 0 0 0.3 0.3 {}
N 200 260 200 280 {lab=ptail2}
N 200 280 300 280 {lab=ptail2}
N 300 280 400 280 {lab=ptail2}
N 400 280 400 260 {lab=ptail2}
N 300 280 300 290 {lab=ptail2}
C {sg13g2_pr/rsil.sym} 200 130 0 0 {name=RLC[9:0] w=0.5u l=198.82u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 100 2 0 {name=l410 sig_type=std_logic lab=vddd,rlc[8:0]}
C {lab_pin.sym} 200 160 2 0 {name=l411 sig_type=std_logic lab=rlc[8:0],prem2}
C {sg13g2_pr/rsil.sym} 400 130 0 0 {name=RLD[9:0] w=0.5u l=198.82u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 100 2 0 {name=l412 sig_type=std_logic lab=vddd,rld[8:0]}
C {lab_pin.sym} 400 160 2 0 {name=l413 sig_type=std_logic lab=rld[8:0],prep2}
T {27 kOhm as the first stage, the rows
of RLC and RLD interleaved: gain near 5,
10 ns into the store caps} 430 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 200 2 0 {name=l414 sig_type=std_logic lab=prem2}
C {lab_pin.sym} 400 200 2 0 {name=l415 sig_type=std_logic lab=prep2}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 230 0 0 {name=MB1 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 230 0 0 {name=l416 sig_type=std_logic lab=prep}
C {lab_pin.sym} 200 230 2 0 {name=l417 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 230 0 0 {name=MB2 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 230 0 0 {name=l418 sig_type=std_logic lab=prem}
C {lab_pin.sym} 400 230 2 0 {name=l419 sig_type=std_logic lab=vss}
T {as the first stage; its offset
is stored with the first's} 430 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 320 0 0 {name=MTB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 320 0 0 {name=l420 sig_type=std_logic lab=vref}
C {lab_pin.sym} 300 350 2 0 {name=l421 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 320 2 0 {name=l422 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 280 3 0 {name=l423 sig_type=std_logic lab=ptail2}

T {switch hold} 540 240 0 0 0.3 0.3 {}
N 560 300 560 400 {lab=done}
N 600 330 600 370 {lab=dl1}
N 680 300 680 400 {lab=dl1}
N 600 350 680 350 {lab=dl1}
N 720 330 720 370 {lab=done_d}
N 840 330 840 370 {lab=sw_mid}
N 840 430 840 490 {lab=swb}
N 840 460 940 460 {lab=swb}
N 940 460 940 490 {lab=swb}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 300 0 0 {name=MPDL1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 350 0 0 {name=l430 sig_type=std_logic lab=done}
C {lab_pin.sym} 600 270 2 0 {name=l431 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 600 300 2 0 {name=l432 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 400 0 0 {name=MNDL1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 430 2 0 {name=l433 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 400 2 0 {name=l434 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 350 2 0 {name=l435 sig_type=std_logic lab=dl1}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=MPDL2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 270 2 0 {name=l436 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 720 300 2 0 {name=l437 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MNDL2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 430 2 0 {name=l438 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 400 2 0 {name=l439 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 350 2 0 {name=l440 sig_type=std_logic lab=done_d}
T {two slow inverters, about 3 ns:
done_d falls after the StrongARM
has reset on every corner} 560 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 300 0 0 {name=MPSW1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 300 0 0 {name=l441 sig_type=std_logic lab=done_d}
C {lab_pin.sym} 840 270 2 0 {name=l442 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 840 300 2 0 {name=l443 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 840 350 2 0 {name=l444 sig_type=std_logic lab=sw_mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 400 0 0 {name=MPSW2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 400 0 0 {name=l445 sig_type=std_logic lab=done}
C {lab_pin.sym} 840 400 2 0 {name=l446 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 520 0 0 {name=MNSW1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 520 0 0 {name=l447 sig_type=std_logic lab=done}
C {lab_pin.sym} 840 550 2 0 {name=l448 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 520 2 0 {name=l449 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 520 0 0 {name=MNSW2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 520 0 0 {name=l450 sig_type=std_logic lab=done_d}
C {lab_pin.sym} 940 550 2 0 {name=l451 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 520 2 0 {name=l452 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 460 2 0 {name=l453 sig_type=std_logic lab=swb}
T {NOR: swb low while done or done_d} 860 570 0 0 0.2 0.2 {}
