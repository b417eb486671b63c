v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {grulna_stage1.sch  input stage, inductively degenerated CE} -200 -330 0 0 0.4 0.4 {}
T {Cin 5.4 pF: DC block, sets
the input resonance low enough
for S11 at ff_cold 3 GHz} -200 125 0 0 0.2 0.2 {}
T {Cex 0.13 pF with about 30 fF of
strap overlap. Its substrate loss
sits at E1, so it is kept small} 20 -80 0 0 0.2 0.2 {}
T {Q1: 5 x Nx=10 at 1.59 mA/um2, Ropt near 105 ohm. Fewer emitters than
the 50 ohm count (9) cut Cbc, which caps the stage-1 gain} 480 150 0 0 0.25 0.25 {}
T {Rd1 about 270 ohm damps L1 1.8 nH with the Q2 input} 940 -200 0 1 0.2 0.2 {}
T {Q1 Cbc times an inductive load gives negative input resistance: Re(Zin) stays above 30 ohm} 940 -175 0 1 0.2 0.2 {}
T {Ct1 1.0 pF and Rt1 about 42 ohm at the cold end of L1
shape the stage-1 load: the series resonance of L1 and
Ct1 below the band trims the low-band gain, Rt1 damps it.
Cbyp1 7.4 pF holds the feed VF1 at RF ground, so the
shape does not depend on Rs1 or the VDD pin} 70 -210 0 0 0.2 0.2 {}
T {Rb1 3.7 k: short base feed, so that servo 1's gain follows beta less and Cin's pole stays above its crossover} 120 170 0 0 0.2 0.2 {}
T {Rbf1 0.6 k with Cbf1 1 pF: corner near 270 MHz, servo noise kept out of band} 200 320 0 0 0.2 0.2 {}
N -180 0 -110 0 {lab=IN}
N -80 -80 -80 -30 {lab=VSS}
N -50 0 0 0 {lab=B1}
N 0 0 120 0 {lab=B1}
N 120 0 220 0 {lab=B1}
N 0 0 0 120 {lab=B1}
N 0 120 0 150 {lab=B1}
N 0 120 350 120 {lab=B1}
N 350 120 500 120 {lab=B1}
N 500 120 650 120 {lab=B1}
N 650 120 800 120 {lab=B1}
N 120 0 120 10 {lab=B1}
N 260 -80 260 -30 {lab=C1}
N 260 30 260 70 {lab=E1}
N 260 0 300 0 {lab=VSS}
N 410 -80 410 -30 {lab=C1}
N 410 30 410 70 {lab=E1}
N 410 0 450 0 {lab=VSS}
N 350 0 370 0 {lab=B1}
N 350 0 350 120 {lab=B1}
N 560 -80 560 -30 {lab=C1}
N 560 30 560 70 {lab=E1}
N 560 0 600 0 {lab=VSS}
N 500 0 520 0 {lab=B1}
N 500 0 500 120 {lab=B1}
N 710 -80 710 -30 {lab=C1}
N 710 30 710 70 {lab=E1}
N 710 0 750 0 {lab=VSS}
N 650 0 670 0 {lab=B1}
N 650 0 650 120 {lab=B1}
N 860 -80 860 -30 {lab=C1}
N 860 30 860 70 {lab=E1}
N 860 0 900 0 {lab=VSS}
N 800 0 820 0 {lab=B1}
N 800 0 800 120 {lab=B1}
N 120 70 260 70 {lab=E1}
N 260 70 410 70 {lab=E1}
N 410 70 560 70 {lab=E1}
N 560 70 710 70 {lab=E1}
N 710 70 860 70 {lab=E1}
N 860 70 1060 70 {lab=E1}
N 260 -80 410 -80 {lab=C1}
N 410 -80 560 -80 {lab=C1}
N 560 -80 710 -80 {lab=C1}
N 710 -80 860 -80 {lab=C1}
N 860 -80 960 -80 {lab=C1}
N 960 -80 1060 -80 {lab=C1}
N 960 -130 960 -80 {lab=C1}
N -60 -240 960 -240 {lab=VCC1}
N 960 -240 960 -190 {lab=VCC1}
N -180 -240 -60 -240 {lab=VCC1}
N -260 -240 -180 -240 {lab=VCC1}
N -440 -240 -320 -240 {lab=VF1}
N -380 -240 -380 -210 {lab=VF1}
N -60 -240 -60 -210 {lab=VCC1}
N -60 -150 -60 -120 {lab=GRF}
N -130 -180 -90 -180 {lab=VSS}
N -130 -180 -130 -120 {lab=VSS}
N -180 300 -110 300 {lab=VB1}
N 0 210 0 300 {lab=BF1}
N -50 300 0 300 {lab=BF1}
N 0 300 100 300 {lab=BF1}
N -180 390 -120 390 {lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 0 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 390 0 0 0 {name=Q1_2 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 540 0 0 0 {name=Q1_3 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 690 0 0 0 {name=Q1_4 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 840 0 0 0 {name=Q1_5 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/cap_rfcmim.sym} -80 0 1 0 {name=Cin model=cap_rfcmim w=60e-6 l=60e-6 wfeed=5u spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 180 2 1 {name=Rb1 w=1e-6 l=14e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rppd.sym} -80 300 3 0 {name=Rbf1 w=1e-6 l=2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/cap_cmim.sym} 100 330 0 0 {name=Cbf1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 960 -160 0 0 {name=Rd1 w=10e-6 l=10.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/cap_rfcmim.sym} -60 -180 2 1 {name=Ct1 model=cap_rfcmim w=25.8e-6 l=25.8e-6 wfeed=5u spiceprefix=X}
C {sg13g2_pr/cap_rfcmim.sym} 120 40 0 0 {name=Cex model=cap_rfcmim w=9.4e-6 l=9.4e-6 wfeed=5u spiceprefix=X}
C {lab_pin.sym} -80 -80 0 0 {name=l1 lab=VSS}
C {lab_wire.sym} -20 0 0 0 {name=l2 lab=B1}
C {lab_pin.sym} 90 40 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 300 0 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 450 0 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 600 0 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 750 0 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 900 0 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} -130 -120 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} -60 -120 0 1 {name=l11 lab=GRF}
C {lab_pin.sym} 100 360 0 1 {name=l12 lab=GRF}
C {lab_pin.sym} -120 390 0 1 {name=l13 lab=VSS}
C {lab_wire.sym} 50 300 0 0 {name=l10 lab=BF1}
C {ipin.sym} -180 0 0 0 {name=p1 lab=IN}
C {iopin.sym} 1060 70 0 0 {name=p2 lab=E1}
C {iopin.sym} 1060 -80 0 0 {name=p3 lab=C1}
C {iopin.sym} -180 -240 0 1 {name=p4 lab=VCC1}
C {sg13g2_pr/rppd.sym} -290 -240 3 0 {name=Rt1 w=20e-6 l=3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/cap_rfcmim.sym} -380 -180 2 1 {name=Cbyp1 model=cap_rfcmim w=70e-6 l=70e-6 wfeed=5u spiceprefix=X}
C {lab_pin.sym} -380 -150 0 1 {name=l14 lab=GRF}
C {lab_pin.sym} -410 -180 0 0 {name=l15 lab=VSS}
C {iopin.sym} -440 -240 0 1 {name=p8 lab=VF1}
C {ipin.sym} -180 300 0 0 {name=p5 lab=VB1}
C {iopin.sym} -180 390 0 1 {name=p6 lab=VSS}
C {iopin.sym} -180 450 0 1 {name=p7 lab=GRF}
