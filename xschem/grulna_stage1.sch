v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {grulna_stage1.sch  input stage, inductively degenerated CE} -200 -420 0 0 0.4 0.4 {}
T {Q1: 5 x Nx=10 at 1.59 mA/um2, Ropt near 105 ohm. Fewer emitters than the 50 ohm count (9) cut Cbc, which caps the stage-1 gain} 0 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 -30 0 1 {name=pc1 lab=C1}
C {lab_pin.sym} -20 0 0 0 {name=pb1 lab=B1}
C {lab_pin.sym} 20 30 0 1 {name=pe1 lab=E1}
C {lab_pin.sym} 20 0 0 1 {name=ps1 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 120 0 0 0 {name=Q1_2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 140 -30 0 1 {name=pc2 lab=C1}
C {lab_pin.sym} 100 0 0 0 {name=pb2 lab=B1}
C {lab_pin.sym} 140 30 0 1 {name=pe2 lab=E1}
C {lab_pin.sym} 140 0 0 1 {name=ps2 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 0 0 0 {name=Q1_3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 260 -30 0 1 {name=pc3 lab=C1}
C {lab_pin.sym} 220 0 0 0 {name=pb3 lab=B1}
C {lab_pin.sym} 260 30 0 1 {name=pe3 lab=E1}
C {lab_pin.sym} 260 0 0 1 {name=ps3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 360 0 0 0 {name=Q1_4 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 380 -30 0 1 {name=pc4 lab=C1}
C {lab_pin.sym} 340 0 0 0 {name=pb4 lab=B1}
C {lab_pin.sym} 380 30 0 1 {name=pe4 lab=E1}
C {lab_pin.sym} 380 0 0 1 {name=ps4 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=Q1_5 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 500 -30 0 1 {name=pc5 lab=C1}
C {lab_pin.sym} 460 0 0 0 {name=pb5 lab=B1}
C {lab_pin.sym} 500 30 0 1 {name=pe5 lab=E1}
C {lab_pin.sym} 500 0 0 1 {name=ps5 lab=VSS}
C {sg13g2_pr/cap_rfcmim.sym} -200 200 1 0 {name=Cin model=cap_rfcmim w=60e-6 l=60e-6 wfeed=5u spiceprefix=X}
C {lab_pin.sym} -200 170 0 0 {name=lbnCin lab=VSS}
C {lab_pin.sym} -230 200 0 0 {name=p10 lab=IN}
C {lab_pin.sym} -170 200 0 1 {name=p11 lab=B1}
T {Cin 5.4 pF: DC block, sets the input resonance low enough for S11 at ff_cold 3 GHz} -260 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 200 0 0 {name=Rb1 w=1e-6 l=23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 170 0 0 {name=p12 lab=BF1}
C {lab_pin.sym} 100 230 0 0 {name=p13 lab=B1}
T {Rb1 6 k: base feed, keeps VB1 under VDD - 0.15 V at ss_hot} 120 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 340 0 0 {name=Rbf1 w=1e-6 l=19.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 310 0 0 {name=p14 lab=VB1}
C {lab_pin.sym} 100 370 0 0 {name=p15 lab=BF1}
C {sg13g2_pr/cap_cmim.sym} 300 340 0 0 {name=Cbf1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 310 0 0 {name=p16 lab=BF1}
C {lab_pin.sym} 300 370 0 0 {name=p17 lab=VSS}
T {Rbf1 5 k with Cbf1 1 pF: corner near 30 MHz, servo noise kept out of band} 120 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 200 0 0 {name=Rd1 w=10e-6 l=5.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 170 0 0 {name=p18 lab=VCC1}
C {lab_pin.sym} 500 230 0 0 {name=p19 lab=C1}
T {Rd1 about 150 ohm: with L1 1.55 nH and Q2 input the load stays damped} 520 250 0 0 0.2 0.2 {}
T {Keep Rd1 under 200 ohm. Q1 Cbc times an inductive load gives negative input resistance} 520 275 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 900 200 0 0 {name=Cbyp1 model=cap_rfcmim w=40.1e-6 l=40.1e-6 wfeed=5u spiceprefix=X}
C {lab_pin.sym} 870 200 0 0 {name=lbnCbyp1 lab=VSS}
C {lab_pin.sym} 900 170 0 0 {name=p22 lab=VCC1}
C {lab_pin.sym} 900 230 0 0 {name=p23 lab=VSS}
T {Cbyp1 2.4 pF: its series resonance with L1 near 2.5 GHz trims the low-band gain peak} 920 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} -200 340 0 0 {name=Cex model=cap_rfcmim w=8e-6 l=8e-6 wfeed=5u spiceprefix=X}
C {lab_pin.sym} -230 340 0 0 {name=lbnCex lab=VSS}
C {lab_pin.sym} -200 310 0 0 {name=p30 lab=B1}
C {lab_pin.sym} -200 370 0 0 {name=p31 lab=E1}
T {Cex 0.1 pF with about 30 fF of strap overlap. Its substrate loss sits at E1, so it is kept small} -180 390 0 0 0.2 0.2 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=IN}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=E1}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=C1}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=VCC1}
C {ipin.sym} -200 -180 0 0 {name=p5 lab=VB1}
C {iopin.sym} -200 -150 0 0 {name=p6 lab=VSS}
