v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {grulna_stage2.sch  shunt-feedback CE output stage} -200 -390 0 0 0.4 0.4 {}
T {Cc 3.0 pF: interstage high-pass
tilts the gain up} -200 125 0 0 0.2 0.2 {}
T {Rf about 410 ohm: sets S22 with Rd2.
Cf 1.35 pF blocks DC and stays small, because
it loads the base in the servo loop} 350 -150 0 0 0.2 0.2 {}
T {Q2: 3 x Nx=6 at 2.5 mA, 2.2 mA/um2. The larger emitter lowers rb,
and the current buys stage-2 gain at ss_fastrc} 200 190 0 0 0.25 0.25 {}
T {Rd2 about 125 ohm:
damps the 3.9 nH choke} 690 -215 0 1 0.2 0.2 {}
T {Cout 6.4 pF} 930 -50 0 0 0.2 0.2 {}
T {Cbyp2 5.4 pF, top plate on the RF ground GRF} -205 -262 0 0 0.2 0.2 {}
T {base feed 10 k, filter 5 k and 1 pF} 140 170 0 0 0.2 0.2 {}
N -180 0 -110 0 {lab=IN}
N -80 -80 -80 -30 {lab=VSS}
N -50 0 0 0 {lab=B2}
N 0 0 60 0 {lab=B2}
N 60 0 280 0 {lab=B2}
N 0 0 0 120 {lab=B2}
N 0 120 0 150 {lab=B2}
N 0 120 410 120 {lab=B2}
N 410 120 560 120 {lab=B2}
N 60 -160 60 0 {lab=B2}
N 60 -160 80 -160 {lab=B2}
N 110 -240 110 -190 {lab=VSS}
N 140 -160 190 -160 {lab=FB}
N 250 -160 320 -160 {lab=C2}
N 320 -160 320 -80 {lab=C2}
N 320 -80 320 -30 {lab=C2}
N 320 30 320 70 {lab=GRF}
N 320 0 360 0 {lab=VSS}
N 470 -80 470 -30 {lab=C2}
N 470 30 470 70 {lab=GRF}
N 470 0 510 0 {lab=VSS}
N 410 0 430 0 {lab=B2}
N 410 0 410 120 {lab=B2}
N 620 -80 620 -30 {lab=C2}
N 620 30 620 70 {lab=GRF}
N 620 0 660 0 {lab=VSS}
N 560 0 580 0 {lab=B2}
N 560 0 560 120 {lab=B2}
N 320 70 360 70 {lab=GRF}
N 470 70 510 70 {lab=GRF}
N 620 70 660 70 {lab=GRF}
N 360 70 470 70 {lab=GRF}
N 510 70 620 70 {lab=GRF}
N 320 -80 470 -80 {lab=C2}
N 470 -80 620 -80 {lab=C2}
N 620 -80 720 -80 {lab=C2}
N 720 -160 720 -80 {lab=C2}
N -60 -300 720 -300 {lab=VCC2}
N 720 -300 720 -220 {lab=VCC2}
N 720 -80 720 40 {lab=C2}
N 720 40 1000 40 {lab=C2}
N 720 -80 870 -80 {lab=C2}
N 900 -50 900 0 {lab=VSS}
N 930 -80 1000 -80 {lab=OUT}
N -180 -300 -60 -300 {lab=VCC2}
N -60 -300 -60 -270 {lab=VCC2}
N -60 -210 -60 -180 {lab=GRF}
N -130 -240 -90 -240 {lab=VSS}
N -130 -240 -130 -180 {lab=VSS}
N -180 300 -110 300 {lab=VB2}
N 0 210 0 300 {lab=BF2}
N -50 300 0 300 {lab=BF2}
N 0 300 100 300 {lab=BF2}
N -180 390 -120 390 {lab=VSS}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2_1 model=npn13G2 spiceprefix=X Nx=6}
C {sg13g2_pr/npn13G2.sym} 450 0 0 0 {name=Q2_2 model=npn13G2 spiceprefix=X Nx=6}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q2_3 model=npn13G2 spiceprefix=X Nx=6}
C {sg13g2_pr/cap_rfcmim.sym} -80 0 1 0 {name=Cc model=cap_rfcmim w=44.9e-6 l=44.9e-6 wfeed=5u spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 180 2 1 {name=Rb2 w=1e-6 l=38.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rppd.sym} -80 300 3 0 {name=Rbf2 w=1e-6 l=19.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/cap_cmim.sym} 100 330 0 0 {name=Cbf2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 220 -160 1 0 {name=Rf w=2e-6 l=2.88e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/cap_rfcmim.sym} 110 -160 1 0 {name=Cf model=cap_rfcmim w=30e-6 l=30e-6 wfeed=5u spiceprefix=X}
C {sg13g2_pr/rppd.sym} 720 -190 0 0 {name=Rd2 w=4e-6 l=1.81e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/cap_rfcmim.sym} 900 -80 3 0 {name=Cout model=cap_rfcmim w=65.2e-6 l=65.2e-6 wfeed=5u spiceprefix=X}
C {sg13g2_pr/cap_rfcmim.sym} -60 -240 2 1 {name=Cbyp2 model=cap_rfcmim w=60e-6 l=60e-6 wfeed=5u spiceprefix=X}
C {lab_pin.sym} -80 -80 0 0 {name=l1 lab=VSS}
C {lab_wire.sym} -20 0 0 0 {name=l2 lab=B2}
C {lab_pin.sym} 110 -240 0 0 {name=l3 lab=VSS}
C {lab_wire.sym} 165 -160 0 0 {name=l4 lab=FB}
C {lab_pin.sym} 900 0 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} -130 -180 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -60 -180 0 1 {name=l11 lab=GRF}
C {lab_pin.sym} 100 360 0 1 {name=l12 lab=GRF}
C {lab_pin.sym} -120 390 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 660 70 0 1 {name=l14 lab=GRF}
C {lab_pin.sym} 360 0 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 510 0 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 660 0 0 1 {name=l17 lab=VSS}
C {lab_wire.sym} 50 300 0 0 {name=l7 lab=BF2}
C {ipin.sym} -180 0 0 0 {name=p1 lab=IN}
C {iopin.sym} 1000 40 0 0 {name=p2 lab=C2}
C {opin.sym} 1000 -80 0 0 {name=p3 lab=OUT}
C {iopin.sym} -180 -300 0 1 {name=p4 lab=VCC2}
C {ipin.sym} -180 300 0 0 {name=p5 lab=VB2}
C {iopin.sym} -180 390 0 1 {name=p6 lab=VSS}
C {iopin.sym} -180 450 0 1 {name=p7 lab=GRF}
