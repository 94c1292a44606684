v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
bypass.sch         resistive RX bypass
------------------------------------------------------------------------------} -800 -760 0 0 0.3 0.3 {font=monospace}
T {series arm, RX node above, RXO below} -120 -600 0 0 0.3 0.3 {}
T {shunt arm} -460 -260 0 0 0.3 0.3 {}
T {isolated wells} 380 -440 0 0 0.3 0.3 {}
C {iopin.sym} -800 -640 0 0 {name=p1 lab=in}
C {iopin.sym} -800 -600 0 0 {name=p2 lab=out}
C {ipin.sym} -800 -560 0 0 {name=p3 lab=byp}
C {ipin.sym} -800 -520 0 0 {name=p4 lab=bypb}
C {iopin.sym} -800 -480 0 0 {name=p5 lab=vdd}
C {iopin.sym} -800 -440 0 0 {name=p6 lab=vss}

N 0 -520 0 -460 {lab=in}
C {lab_pin.sym} 0 -520 0 0 {name=l1 lab=in}
C {sg13g2_pr/cap_cmim.sym} 0 -430 0 0 {name=C1 w=75e-6 l=75e-6 model=cap_cmim spiceprefix=X m=1}
T {8.4 pF DC block, the largest single MIM} 30 -450 0 0 0.2 0.2 {}
N 0 -400 0 -350 {lab=p1}
N 0 -350 0 -330 {lab=p1}
N 0 -350 120 -350 {lab=p1}
N 120 -350 120 -330 {lab=p1}
C {lab_pin.sym} 0 -380 0 0 {name=l2 lab=p1}

C {sg13g2_pr/sg13_hv_nmos.sym} -20 -300 0 0 {name=M1 l=0.45u w=300u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
T {about 2.5 ohm on, small} -330 -460 0 0 0.2 0.2 {}
T {beside RS and RP} -330 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -300 0 1 {name=l3 lab=body1}
N -40 -300 -160 -300 {lab=g1}
N -160 -330 -160 -300 {lab=g1}
C {lab_pin.sym} -100 -300 1 0 {name=l4 lab=g1}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R1 w=40e-6 l=2.2e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
T {100k, gate floats at RF} -360 -380 0 0 0.2 0.2 {}
C {lab_pin.sym} -160 -390 0 0 {name=l5 lab=byp}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 100 0 0 {name=M2 l=0.45u w=300u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
T {channel bias} 140 -310 0 0 0.2 0.2 {}
T {across the switch} 140 -290 0 0 0.2 0.2 {}
N 120 -270 120 -250 {lab=p2}
N 120 -250 0 -250 {lab=p2}

N 0 -270 0 -250 {lab=p2}
N 0 -250 0 -200 {lab=p2}
N 0 -200 0 -160 {lab=p2}
N 0 -160 0 -130 {lab=p2}
C {lab_pin.sym} 0 -220 0 1 {name=l6 lab=p2}
N 0 -200 -300 -200 {lab=p2}
N 0 -160 240 -160 {lab=p2}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C2 w=75e-6 l=75e-6 model=cap_cmim spiceprefix=X m=1}
T {1 kohm channel feed from bypb, charges} 270 -150 0 0 0.2 0.2 {}
T {the 8.4 pF blocks within the switching time} 270 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 -100 0 1 {name=l7 lab=bypb}

C {sg13g2_pr/rsil.sym} -160 -360 0 0 {name=R2 w=0.5e-6 l=727.3e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
T {RP, rsil half} -600 -180 0 0 0.2 0.2 {}
T {of the 40 ohm shunt arm} -600 -160 0 0 0.2 0.2 {}
N -300 -140 -300 -120 {lab=p6}
C {lab_pin.sym} -300 -130 0 0 {name=l8 lab=p6}
C {sg13g2_pr/rsil.sym} -160 40 0 0 {name=R3 w=0.5e-6 l=727.3e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
T {RP, rppd half,} -600 -100 0 0 0.2 0.2 {}
T {steady over temperature} -600 -80 0 0 0.2 0.2 {}
N -300 -60 -300 -40 {lab=p5}
C {lab_pin.sym} -300 -50 0 0 {name=l9 lab=p5}
C {sg13g2_pr/rsil.sym} 120 -300 0 0 {name=R4 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
T {3.0 pF, keeps the} -600 -20 0 0 0.2 0.2 {}
T {channel at bypb at DC} -600 0 0 0 0.2 0.2 {}
C {lab_pin.sym} -300 20 0 0 {name=l10 lab=vss}

C {sg13g2_pr/rsil.sym} 120 100 0 0 {name=R5 w=0.5e-6 l=363.0e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
T {RS, 16 ohm in rppd,} 30 -110 0 0 0.2 0.2 {}
T {steady over temperature} 30 -90 0 0 0.2 0.2 {}
N 0 -70 0 50 {lab=p3}
N 0 50 0 70 {lab=p3}
N 0 50 120 50 {lab=p3}
N 120 50 120 70 {lab=p3}
C {lab_pin.sym} 0 0 0 0 {name=l11 lab=p3}

C {sg13g2_pr/rsil.sym} 240 -130 2 0 {name=R6 w=0.5e-6 l=77e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
T {as M1} -120 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 100 0 1 {name=l12 lab=body2}
N -40 100 -160 100 {lab=g2}
N -160 70 -160 100 {lab=g2}
C {lab_pin.sym} -100 100 1 0 {name=l13 lab=g2}
C {sg13g2_pr/rsil.sym} 400 -330 0 0 {name=R7 w=0.5e-6 l=727.3e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} -160 10 0 0 {name=l14 lab=byp}
C {sg13g2_pr/rsil.sym} 400 70 0 0 {name=R8 w=0.5e-6 l=727.3e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
T {as R4} 140 100 0 0 0.2 0.2 {}
N 120 130 120 150 {lab=p4}
N 120 150 0 150 {lab=p4}

N 0 130 0 150 {lab=p4}
N 0 150 0 270 {lab=p4}
C {lab_pin.sym} 0 200 0 0 {name=l15 lab=p4}
C {sg13g2_pr/rsil.sym} 600 -270 0 0 {name=R9 w=0.5e-6 l=727.3e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
T {8.4 pF DC block, -j8 ohm at RXO} 30 280 0 0 0.2 0.2 {}
N 0 330 0 400 {lab=out}
C {lab_pin.sym} 0 400 0 0 {name=l16 lab=out}

C {sg13g2_pr/rsil.sym} 600 130 0 0 {name=R10 w=0.5e-6 l=727.3e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
T {30 fingers of 10 um at about} 520 -250 0 0 0.2 0.2 {}
T {1 um pitch plus margins} 520 -230 0 0 0.2 0.2 {}
N 400 -360 500 -360 {lab=body1}
C {lab_pin.sym} 450 -360 3 0 {name=l17 lab=body1}
C {sg13g2_pr/isolbox.sym} 500 -300 0 0 {name=D1 l=40u w=18u model=isolbox spiceprefix=X}
T {floating body, no junction clamp} 300 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -300 0 0 {name=l18 lab=vss}
N 500 -300 600 -300 {lab=nbl1}
C {lab_pin.sym} 550 -300 3 0 {name=l19 lab=nbl1}
C {sg13g2_pr/isolbox.sym} 500 100 0 0 {name=D2 l=40u w=18u model=isolbox spiceprefix=X}
C {lab_pin.sym} 600 -240 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 500 -240 0 0 {name=l21 lab=vss}

C {capa.sym} 800 -300 0 0 {name=C3 value=20f m=1}
N 400 40 500 40 {lab=body2}
C {lab_pin.sym} 450 40 3 0 {name=l22 lab=body2}
C {capa.sym} 900 -300 0 0 {name=C4 value=20f m=1}
C {lab_pin.sym} 400 100 0 0 {name=l23 lab=vss}
N 500 100 600 100 {lab=nbl2}
C {lab_pin.sym} 550 100 3 0 {name=l24 lab=nbl2}
C {capa.sym} 1000 -300 0 0 {name=C5 value=20f m=1}
C {lab_pin.sym} 600 160 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 500 160 0 0 {name=l26 lab=vss}

C {capa.sym} 1100 -300 0 0 {name=C6 value=20f m=1}
C {lab_pin.sym} 800 -330 0 1 {name=l27 lab=in}
C {lab_pin.sym} 800 -270 0 1 {name=l28 lab=vss}
C {sg13g2_pr/rsil.sym} -300 -170 0 0 {name=R11 w=4e-6 l=11e-6 model=rsil spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 900 -330 0 1 {name=l29 lab=p1}
C {lab_pin.sym} 900 -270 0 1 {name=l30 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 -10 0 0 {name=C7 w=45e-6 l=45e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1000 -330 0 1 {name=l31 lab=p4}
C {lab_pin.sym} 1000 -270 0 1 {name=l32 lab=vss}
C {sg13g2_pr/rppd.sym} -300 -90 0 0 {name=R12 w=20e-6 l=1.3e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1100 -330 0 1 {name=l33 lab=out}
C {lab_pin.sym} 1100 -270 0 1 {name=l34 lab=vss}
T {wire estimates} 820 -220 0 0 0.2 0.2 {}

T {RS sets the impedance at RXO, so it is rppd (170 ppm/K), because an
rsil arm moves RXO by a third between -40 C and 85 C and with it the
loss that a fixed defect adds. RP sits on the shunt side of the loss
minimum, so hot, higher-ohm rsil lowers the loss about as much as the
switches' and the RX throw's on-resistance raise it. Half of RP is rppd,
which halves what RP moves RXO.} -800 500 0 0 0.2 0.2 {}
