v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {grulna_stage2d.sch  active balun output stage} -200 -560 0 0 0.4 0.4 {}
T {Q3, Q4: two Nx=6 a side at 0.75 mA each. Two instances a side
average the kit's 10 % area sigma, which sets the current split} 260 420 0 0 0.25 0.25 {}
T {Cc 3.0 pF: -j12 ohm
at 4.5 GHz} -200 40 0 0 0.2 0.2 {}
T {RL3 70 ohm: with L3 the output is flat
within 0.5 dB to 6 GHz at 350 fF of load} 260 -190 0 0 0.2 0.2 {}
T {RL4 70 ohm, as RL3} 1020 -190 0 0 0.2 0.2 {}
T {Cac 2.0 pF: 16 MHz corner with
the digitizer's 5 kohm} 20 -60 0 0 0.2 0.2 {}
T {Cac 2.0 pF, as OUTP} 1130 -40 0 0 0.2 0.2 {}
T {Cb4 2.0 pF: Q4's base at RF ground,
18 ohm at 4.5 GHz} 800 200 0 0 0.2 0.2 {}
T {Cbyp2 5.4 pF: VCC2 at RF ground
where L3 and L4 land} -30 -420 0 0 0.2 0.2 {}
T {base feeds 10 k each, filter 5 k and 1 pF} 150 315 0 0 0.2 0.2 {}
T {No tail capacitor: Lt's own capacitance and the
wiring tune the tail, since added C steepens
the phase slope} 960 90 0 0 0.2 0.2 {}
N -180 0 -110 0 {lab=IN}
N -80 -50 -80 -30 {lab=VSS}
N -50 0 0 0 {lab=B3}
N 0 0 280 0 {lab=B3}
N 0 0 0 120 {lab=B3}
N 0 120 0 150 {lab=B3}
N 0 120 410 120 {lab=B3}
N 410 0 430 0 {lab=B3}
N 410 0 410 120 {lab=B3}
N 320 0 360 0 {lab=VSS}
N 470 0 510 0 {lab=VSS}
N 770 0 810 0 {lab=VSS}
N 920 0 960 0 {lab=VSS}
N 320 -30 320 -80 {lab=C3}
N 470 -30 470 -80 {lab=C3}
N 320 -80 470 -80 {lab=C3}
N 240 -80 320 -80 {lab=C3}
N 240 -120 240 -80 {lab=C3}
N 180 -80 240 -80 {lab=C3}
N 240 -260 240 -180 {lab=P3}
N -180 -260 240 -260 {lab=P3}
N 120 -160 120 -80 {lab=OUTP}
N -180 -160 120 -160 {lab=OUTP}
N 150 -140 150 -110 {lab=VSS}
N 770 -30 770 -80 {lab=C4}
N 920 -30 920 -80 {lab=C4}
N 770 -80 920 -80 {lab=C4}
N 920 -80 1000 -80 {lab=C4}
N 1000 -120 1000 -80 {lab=C4}
N 1000 -80 1060 -80 {lab=C4}
N 1000 -260 1000 -180 {lab=P4}
N 1000 -260 1420 -260 {lab=P4}
N 1120 -160 1120 -80 {lab=OUTN}
N 1120 -160 1420 -160 {lab=OUTN}
N 1090 -50 1090 -20 {lab=VSS}
N 320 30 320 70 {lab=TAIL}
N 470 30 470 70 {lab=TAIL}
N 770 30 770 70 {lab=TAIL}
N 920 30 920 70 {lab=TAIL}
N 320 70 470 70 {lab=TAIL}
N 470 70 770 70 {lab=TAIL}
N 770 70 920 70 {lab=TAIL}
N 920 70 1420 70 {lab=TAIL}
N 640 0 730 0 {lab=B4}
N 640 0 640 120 {lab=B4}
N 640 120 640 150 {lab=B4}
N 640 120 720 120 {lab=B4}
N 720 120 860 120 {lab=B4}
N 860 0 860 120 {lab=B4}
N 860 0 880 0 {lab=B4}
N 720 120 720 150 {lab=B4}
N 720 210 720 240 {lab=GRF}
N 750 180 790 180 {lab=VSS}
N -180 300 -110 300 {lab=VB2}
N 0 210 0 300 {lab=BF2}
N -50 300 0 300 {lab=BF2}
N 0 300 100 300 {lab=BF2}
N 100 300 640 300 {lab=BF2}
N 640 210 640 300 {lab=BF2}
N -180 -460 -60 -460 {lab=VCC2}
N -60 -460 -60 -430 {lab=VCC2}
N -60 -370 -60 -340 {lab=GRF}
N -130 -400 -90 -400 {lab=VSS}
N -180 390 -120 390 {lab=VSS}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q3_1 model=npn13G2 spiceprefix=X Nx=6}
C {sg13g2_pr/npn13G2.sym} 450 0 0 0 {name=Q3_2 model=npn13G2 spiceprefix=X Nx=6}
C {sg13g2_pr/npn13G2.sym} 750 0 0 0 {name=Q4_1 model=npn13G2 spiceprefix=X Nx=6}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q4_2 model=npn13G2 spiceprefix=X Nx=6}
C {sg13g2_pr/cap_rfcmim.sym} -80 0 1 0 {name=Cc model=cap_rfcmim w=44.9e-6 l=44.9e-6 wfeed=5u spiceprefix=X}
C {sg13g2_pr/cap_rfcmim.sym} 720 180 0 1 {name=Cb4 model=cap_rfcmim w=36.5e-6 l=36.5e-6 wfeed=5u spiceprefix=X}
C {sg13g2_pr/rppd.sym} -80 300 3 0 {name=Rbf2 w=1e-6 l=19.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/cap_cmim.sym} 100 330 0 0 {name=Cbf2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 180 2 1 {name=Rb3 w=1e-6 l=38.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rppd.sym} 640 180 2 1 {name=Rb4 w=1e-6 l=38.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rppd.sym} 240 -150 0 0 {name=RL3 w=6e-6 l=1.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rppd.sym} 1000 -150 0 0 {name=RL4 w=6e-6 l=1.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/cap_rfcmim.sym} 150 -80 1 0 {name=Cacp model=cap_rfcmim w=36.5e-6 l=36.5e-6 wfeed=5u spiceprefix=X}
C {sg13g2_pr/cap_rfcmim.sym} 1090 -80 3 0 {name=Cacn model=cap_rfcmim w=36.5e-6 l=36.5e-6 wfeed=5u spiceprefix=X}
C {sg13g2_pr/cap_rfcmim.sym} -60 -400 2 1 {name=Cbyp2 model=cap_rfcmim w=60e-6 l=60e-6 wfeed=5u spiceprefix=X}
C {lab_pin.sym} -80 -50 0 0 {name=l1 lab=VSS}
C {lab_wire.sym} 150 0 0 0 {name=l2 lab=B3}
C {lab_pin.sym} 360 0 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 510 0 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 810 0 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 960 0 0 1 {name=l6 lab=VSS}
C {lab_wire.sym} 380 -80 0 0 {name=l7 lab=C3}
C {lab_wire.sym} 850 -80 0 0 {name=l8 lab=C4}
C {lab_pin.sym} 150 -140 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 1090 -20 0 1 {name=l10 lab=VSS}
C {lab_wire.sym} 690 0 0 0 {name=l11 lab=B4}
C {lab_pin.sym} 720 240 0 1 {name=l12 lab=GRF}
C {lab_pin.sym} 790 180 0 1 {name=l13 lab=VSS}
C {lab_wire.sym} 300 300 0 0 {name=l14 lab=BF2}
C {lab_pin.sym} 100 360 0 1 {name=l15 lab=GRF}
C {lab_pin.sym} -60 -340 0 1 {name=l16 lab=GRF}
C {lab_pin.sym} -130 -400 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} -120 390 0 1 {name=l18 lab=VSS}
C {ipin.sym} -180 0 0 0 {name=p1 lab=IN}
C {iopin.sym} -180 -260 0 1 {name=p2 lab=P3}
C {iopin.sym} 1420 -260 0 0 {name=p3 lab=P4}
C {opin.sym} -180 -160 0 1 {name=p4 lab=OUTP}
C {opin.sym} 1420 -160 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -180 -460 0 1 {name=p6 lab=VCC2}
C {iopin.sym} 1420 70 0 0 {name=p7 lab=TAIL}
C {ipin.sym} -180 300 0 0 {name=p8 lab=VB2}
C {iopin.sym} -180 390 0 1 {name=p9 lab=VSS}
C {iopin.sym} -180 450 0 1 {name=p10 lab=GRF}
