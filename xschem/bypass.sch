v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
bypass.sch         resistive RX bypass
------------------------------------------------------------------------------} -400 -220 0 0 0.3 0.3 {font=monospace}
C {iopin.sym} -400 0 0 0 {name=p1 lab=in}
C {iopin.sym} -400 40 0 0 {name=p2 lab=out}
C {ipin.sym} -400 80 0 0 {name=p3 lab=byp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=bypb}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 w=75e-6 l=75e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=p1}
T {8.4 pF DC block, the largest single MIM} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=M1 l=0.45u w=300u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l3 lab=p1}
C {lab_pin.sym} 240 0 0 0 {name=l4 lab=g1}
C {lab_pin.sym} 280 30 0 1 {name=l5 lab=p2}
C {lab_pin.sym} 280 0 0 1 {name=l6 lab=body1}
T {about 2.5 ohm on, small beside RS and RP} 300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R1 w=40e-6 l=2.2e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 520 -30 0 1 {name=l7 lab=p2}
C {lab_pin.sym} 520 30 0 1 {name=l8 lab=p3}
T {RS, 16 ohm series arm in rppd, steady over temperature} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=M2 l=0.45u w=300u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l9 lab=p3}
C {lab_pin.sym} 760 0 0 0 {name=l10 lab=g2}
C {lab_pin.sym} 800 30 0 1 {name=l11 lab=p4}
C {lab_pin.sym} 800 0 0 1 {name=l12 lab=body2}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=C2 w=75e-6 l=75e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1040 -30 0 1 {name=l13 lab=p4}
C {lab_pin.sym} 1040 30 0 1 {name=l14 lab=out}
T {8.4 pF DC block, -j8 ohm at RXO} 1080 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1300 0 0 0 {name=R2 w=0.5e-6 l=727.3e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1300 -30 0 1 {name=l15 lab=byp}
C {lab_pin.sym} 1300 30 0 1 {name=l16 lab=g1}
T {gates float at RF} 1340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 220 0 0 {name=R3 w=0.5e-6 l=727.3e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 0 190 0 1 {name=l17 lab=byp}
C {lab_pin.sym} 0 250 0 1 {name=l18 lab=g2}
C {sg13g2_pr/rsil.sym} 260 220 0 0 {name=R4 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 260 190 0 1 {name=l19 lab=p1}
C {lab_pin.sym} 260 250 0 1 {name=l20 lab=p2}
T {channel bias across the switch} 300 265 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 520 220 0 0 {name=R5 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 520 190 0 1 {name=l21 lab=p3}
C {lab_pin.sym} 520 250 0 1 {name=l22 lab=p4}
C {sg13g2_pr/rsil.sym} 780 220 0 0 {name=R6 w=0.5e-6 l=77e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 780 190 0 1 {name=l23 lab=bypb}
C {lab_pin.sym} 780 250 0 1 {name=l24 lab=p2}
T {channel set to bypb, 1 kohm charges the 8.4 pF blocks within the switching time} 820 265 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1040 220 0 0 {name=R7 w=0.5e-6 l=727.3e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1040 190 0 1 {name=l25 lab=body1}
C {lab_pin.sym} 1040 250 0 1 {name=l26 lab=vss}
T {floating body, no junction clamp} 1080 265 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1300 220 0 0 {name=R8 w=0.5e-6 l=727.3e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1300 190 0 1 {name=l27 lab=body2}
C {lab_pin.sym} 1300 250 0 1 {name=l28 lab=vss}
C {sg13g2_pr/rsil.sym} 0 440 0 0 {name=R9 w=0.5e-6 l=727.3e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 0 410 0 1 {name=l29 lab=nbl1}
C {lab_pin.sym} 0 470 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/rsil.sym} 260 440 0 0 {name=R10 w=0.5e-6 l=727.3e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 260 410 0 1 {name=l31 lab=nbl2}
C {lab_pin.sym} 260 470 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/isolbox.sym} 520 440 0 0 {name=D1 l=40u w=18u model=isolbox spiceprefix=X}
C {lab_pin.sym} 520 380 0 1 {name=l33 lab=body1}
C {lab_pin.sym} 520 440 0 1 {name=l34 lab=nbl1}
C {lab_pin.sym} 520 500 0 1 {name=l35 lab=vss}
T {isolated wells, 30 fingers of 10 um at about 1 um pitch plus margins} 560 485 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 780 440 0 0 {name=D2 l=40u w=18u model=isolbox spiceprefix=X}
C {lab_pin.sym} 780 380 0 1 {name=l36 lab=body2}
C {lab_pin.sym} 780 440 0 1 {name=l37 lab=nbl2}
C {lab_pin.sym} 780 500 0 1 {name=l38 lab=vss}
C {capa.sym} 1040 440 0 0 {name=C3 value=20f m=1}
C {lab_pin.sym} 1040 410 0 1 {name=l39 lab=in}
C {lab_pin.sym} 1040 470 0 1 {name=l40 lab=vss}
T {wire estimate} 1080 485 0 0 0.2 0.2 {}
C {capa.sym} 1300 440 0 0 {name=C4 value=20f m=1}
C {lab_pin.sym} 1300 410 0 1 {name=l41 lab=p1}
C {lab_pin.sym} 1300 470 0 1 {name=l42 lab=vss}
T {wire estimate} 1340 485 0 0 0.2 0.2 {}
C {capa.sym} 0 660 0 0 {name=C5 value=20f m=1}
C {lab_pin.sym} 0 630 0 1 {name=l43 lab=p4}
C {lab_pin.sym} 0 690 0 1 {name=l44 lab=vss}
T {wire estimate} 40 705 0 0 0.2 0.2 {}
C {capa.sym} 260 660 0 0 {name=C6 value=20f m=1}
C {lab_pin.sym} 260 630 0 1 {name=l45 lab=out}
C {lab_pin.sym} 260 690 0 1 {name=l46 lab=vss}
T {wire estimate} 300 705 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 520 660 0 0 {name=R11 w=4e-6 l=11e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 520 630 0 1 {name=l47 lab=p2}
C {lab_pin.sym} 520 690 0 1 {name=l48 lab=p6}
T {RP, rsil half of the 40 ohm shunt arm} 560 705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 660 0 0 {name=C7 w=45e-6 l=45e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 780 630 0 1 {name=l49 lab=p5}
C {lab_pin.sym} 780 690 0 1 {name=l50 lab=vss}
T {3.0 pF, keeps the channel at bypb at DC} 820 705 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 660 0 0 {name=R12 w=20e-6 l=1.3e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1040 630 0 1 {name=l51 lab=p6}
C {lab_pin.sym} 1040 690 0 1 {name=l52 lab=p5}
T {RP, rppd half, steady over temperature} 1080 705 0 0 0.2 0.2 {}
T {RS sets the impedance at RXO, so it is rppd (170 ppm/K), because an
rsil arm moves RXO by a third between -40 C and 85 C and with it the
loss that a fixed defect adds. RP sits on the shunt side of the loss
minimum, so hot, higher-ohm rsil lowers the loss about as much as the
switches' and the RX throw's on-resistance raise it. Half of RP is rppd,
which halves what RP moves RXO.} 0 800 0 0 0.2 0.2 {}
