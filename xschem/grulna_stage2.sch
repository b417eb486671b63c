v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {grulna_stage2.sch  shunt-feedback CE output stage} -200 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q2_1 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 20 -30 0 1 {name=pc1 lab=C2}
C {lab_pin.sym} -20 0 0 0 {name=pb1 lab=B2}
C {lab_pin.sym} 20 30 0 1 {name=pe1 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=ps1 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 120 0 0 0 {name=Q2_2 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 140 -30 0 1 {name=pc2 lab=C2}
C {lab_pin.sym} 100 0 0 0 {name=pb2 lab=B2}
C {lab_pin.sym} 140 30 0 1 {name=pe2 lab=VSS}
C {lab_pin.sym} 140 0 0 1 {name=ps2 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 0 0 0 {name=Q2_3 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 260 -30 0 1 {name=pc12 lab=C2}
C {lab_pin.sym} 220 0 0 0 {name=pb12 lab=B2}
C {lab_pin.sym} 260 30 0 1 {name=pe12 lab=VSS}
C {lab_pin.sym} 260 0 0 1 {name=ps12 lab=VSS}
T {Q2: 3 x Nx=6 at 3.0 mA, 2.6 mA/um2. The larger emitter lowers rb, and the current buys stage-2 gain at ss_fastrc} 0 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_rfcmim.sym} -200 200 1 0 {name=Cc model=cap_rfcmim w=35e-6 l=35e-6 wfeed=5u spiceprefix=X}
C {lab_pin.sym} -200 170 0 0 {name=lbnCc lab=VSS}
C {lab_pin.sym} -230 200 0 0 {name=p10 lab=IN}
C {lab_pin.sym} -170 200 0 1 {name=p11 lab=B2}
T {Cc 1.8 pF: interstage high-pass tilts the gain up} -260 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 200 0 0 {name=Rb2 w=1e-6 l=38.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 170 0 0 {name=p12 lab=BF2}
C {lab_pin.sym} 100 230 0 0 {name=p13 lab=B2}
C {sg13g2_pr/rppd.sym} 100 340 0 0 {name=Rbf2 w=1e-6 l=19.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 310 0 0 {name=p14 lab=VB2}
C {lab_pin.sym} 100 370 0 0 {name=p15 lab=BF2}
C {sg13g2_pr/cap_cmim.sym} 300 340 0 0 {name=Cbf2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 310 0 0 {name=p16 lab=BF2}
C {lab_pin.sym} 300 370 0 0 {name=p17 lab=VSS}
T {base feed 10 k, filter 5 k and 1 pF} 120 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 200 0 0 {name=Rf w=2e-6 l=2.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 170 0 0 {name=p18 lab=C2}
C {lab_pin.sym} 500 230 0 0 {name=p19 lab=FB}
C {sg13g2_pr/cap_rfcmim.sym} 500 340 0 0 {name=Cf model=cap_rfcmim w=30e-6 l=30e-6 wfeed=5u spiceprefix=X}
C {lab_pin.sym} 470 340 0 0 {name=lbnCf lab=VSS}
C {lab_pin.sym} 500 310 0 0 {name=p20 lab=FB}
C {lab_pin.sym} 500 370 0 0 {name=p21 lab=B2}
T {Rf about 320 ohm: sets S22 with Rd2. Cf 1.35 pF blocks DC and stays small, because it loads the base in the servo loop} 520 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 200 0 0 {name=Rd2 w=4e-6 l=2.94e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 170 0 0 {name=p22 lab=VCC2}
C {lab_pin.sym} 700 230 0 0 {name=p23 lab=C2}
T {Rd2 about 200 ohm: damps the 5.76 nH choke} 720 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 900 200 1 0 {name=Cout model=cap_rfcmim w=65.2e-6 l=65.2e-6 wfeed=5u spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=lbnCout lab=VSS}
C {lab_pin.sym} 870 200 0 0 {name=p24 lab=OUT}
C {lab_pin.sym} 930 200 0 1 {name=p25 lab=C2}
T {Cout 6.4 pF} 880 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 1100 200 0 0 {name=Cbyp2 model=cap_rfcmim w=57.7e-6 l=57.7e-6 wfeed=5u spiceprefix=X}
C {lab_pin.sym} 1070 200 0 0 {name=lbnCbyp2 lab=VSS}
C {lab_pin.sym} 1100 170 0 0 {name=p26 lab=VCC2}
C {lab_pin.sym} 1100 230 0 0 {name=p27 lab=VSS}
T {Cbyp2 5 pF} 1120 190 0 0 0.2 0.2 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=IN}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=C2}
C {opin.sym} -200 -240 0 0 {name=p3 lab=OUT}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=VCC2}
C {ipin.sym} -200 -180 0 0 {name=p5 lab=VB2}
C {iopin.sym} -200 -150 0 0 {name=p6 lab=VSS}
