v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
grulna_bias.sch  PTAT core, reference sinks and collector servos
------------------------------------------------------------------------} -900 -1400 0 0 0.4 0.4 {}
C {iopin.sym} -900 -1100 0 0 {name=p1 lab=IM}
C {opin.sym} -900 -1060 0 0 {name=p2 lab=VBP}
C {iopin.sym} -900 -1020 0 0 {name=p3 lab=VCC1}
C {iopin.sym} -900 -980 0 0 {name=p4 lab=VCC2}
C {opin.sym} -900 -940 0 0 {name=p5 lab=VB1}
C {opin.sym} -900 -900 0 0 {name=p6 lab=VB2}
C {iopin.sym} -900 -860 0 0 {name=p7 lab=ITEST}
C {ipin.sym} -900 -840 0 0 {name=p10 lab=EN}
C {ipin.sym} -900 -800 0 0 {name=p11 lab=LP}
C {iopin.sym} -900 -820 0 0 {name=p8 lab=VDD}
C {iopin.sym} -900 -780 0 0 {name=p9 lab=VSS}
T {core sources, 34 DAC-unit fingers} -640 -1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -1000 0 0 {name=MPA w=136u l=2u ng=34 as=2.644e-11 ad=2.644e-11 ps=0.0001532 pd=0.0001532 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 -970 0 1 {name=l1 lab=PA}
C {lab_pin.sym} -620 -1000 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} -580 -1030 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -580 -1000 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -1000 0 0 {name=MPB w=136u l=2u ng=34 as=2.644e-11 ad=2.644e-11 ps=0.0001532 pd=0.0001532 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -420 -970 0 1 {name=l5 lab=PB}
C {lab_pin.sym} -460 -1000 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} -420 -1030 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -420 -1000 0 1 {name=l8 lab=VDD}
T {VT ln8 / 50 uA at 27 C} -320 -1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -280 -1000 0 0 {name=RP1 w=3u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -280 -1030 0 1 {name=l9 lab=PB}
C {lab_pin.sym} -280 -970 0 1 {name=l10 lab=PR1}
C {sg13g2_pr/rppd.sym} -120 -1000 0 0 {name=RP2 w=3u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 -1030 0 1 {name=l11 lab=PR1}
C {lab_pin.sym} -120 -970 0 1 {name=l12 lab=PR2}
C {sg13g2_pr/rppd.sym} 40 -1000 0 0 {name=RP3 w=3u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 -1030 0 1 {name=l13 lab=PR2}
C {lab_pin.sym} 40 -970 0 1 {name=l14 lab=PC}
T {4-unit bank} -640 -890 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -600 -800 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -580 -830 0 1 {name=l15 lab=PA}
C {lab_pin.sym} -620 -800 0 0 {name=l16 lab=PA}
C {lab_pin.sym} -580 -770 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} -580 -800 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -440 -800 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -420 -830 0 1 {name=l19 lab=PA}
C {lab_pin.sym} -460 -800 0 0 {name=l20 lab=PA}
C {lab_pin.sym} -420 -770 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} -420 -800 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -280 -800 0 0 {name=QA3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -260 -830 0 1 {name=l23 lab=PA}
C {lab_pin.sym} -300 -800 0 0 {name=l24 lab=PA}
C {lab_pin.sym} -260 -770 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} -260 -800 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -120 -800 0 0 {name=QA4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -100 -830 0 1 {name=l27 lab=PA}
C {lab_pin.sym} -140 -800 0 0 {name=l28 lab=PA}
C {lab_pin.sym} -100 -770 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} -100 -800 0 1 {name=l30 lab=VSS}
T {32-unit bank} -640 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -600 -650 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -580 -680 0 1 {name=l31 lab=PC}
C {lab_pin.sym} -620 -650 0 0 {name=l32 lab=PC}
C {lab_pin.sym} -580 -620 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} -580 -650 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -520 -650 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -500 -680 0 1 {name=l35 lab=PC}
C {lab_pin.sym} -540 -650 0 0 {name=l36 lab=PC}
C {lab_pin.sym} -500 -620 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} -500 -650 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -440 -650 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -420 -680 0 1 {name=l39 lab=PC}
C {lab_pin.sym} -460 -650 0 0 {name=l40 lab=PC}
C {lab_pin.sym} -420 -620 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} -420 -650 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -360 -650 0 0 {name=QB4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -340 -680 0 1 {name=l43 lab=PC}
C {lab_pin.sym} -380 -650 0 0 {name=l44 lab=PC}
C {lab_pin.sym} -340 -620 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} -340 -650 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -280 -650 0 0 {name=QB5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -260 -680 0 1 {name=l47 lab=PC}
C {lab_pin.sym} -300 -650 0 0 {name=l48 lab=PC}
C {lab_pin.sym} -260 -620 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} -260 -650 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -200 -650 0 0 {name=QB6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -180 -680 0 1 {name=l51 lab=PC}
C {lab_pin.sym} -220 -650 0 0 {name=l52 lab=PC}
C {lab_pin.sym} -180 -620 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} -180 -650 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -120 -650 0 0 {name=QB7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -100 -680 0 1 {name=l55 lab=PC}
C {lab_pin.sym} -140 -650 0 0 {name=l56 lab=PC}
C {lab_pin.sym} -100 -620 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} -100 -650 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -40 -650 0 0 {name=QB8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -20 -680 0 1 {name=l59 lab=PC}
C {lab_pin.sym} -60 -650 0 0 {name=l60 lab=PC}
C {lab_pin.sym} -20 -620 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} -20 -650 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 40 -650 0 0 {name=QB9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 60 -680 0 1 {name=l63 lab=PC}
C {lab_pin.sym} 20 -650 0 0 {name=l64 lab=PC}
C {lab_pin.sym} 60 -620 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 60 -650 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 120 -650 0 0 {name=QB10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 -680 0 1 {name=l67 lab=PC}
C {lab_pin.sym} 100 -650 0 0 {name=l68 lab=PC}
C {lab_pin.sym} 140 -620 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 140 -650 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 -650 0 0 {name=QB11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -680 0 1 {name=l71 lab=PC}
C {lab_pin.sym} 180 -650 0 0 {name=l72 lab=PC}
C {lab_pin.sym} 220 -620 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 220 -650 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 280 -650 0 0 {name=QB12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 300 -680 0 1 {name=l75 lab=PC}
C {lab_pin.sym} 260 -650 0 0 {name=l76 lab=PC}
C {lab_pin.sym} 300 -620 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 300 -650 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 360 -650 0 0 {name=QB13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 -680 0 1 {name=l79 lab=PC}
C {lab_pin.sym} 340 -650 0 0 {name=l80 lab=PC}
C {lab_pin.sym} 380 -620 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 380 -650 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 440 -650 0 0 {name=QB14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460 -680 0 1 {name=l83 lab=PC}
C {lab_pin.sym} 420 -650 0 0 {name=l84 lab=PC}
C {lab_pin.sym} 460 -620 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 460 -650 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 520 -650 0 0 {name=QB15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 -680 0 1 {name=l87 lab=PC}
C {lab_pin.sym} 500 -650 0 0 {name=l88 lab=PC}
C {lab_pin.sym} 540 -620 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 540 -650 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 -650 0 0 {name=QB16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -680 0 1 {name=l91 lab=PC}
C {lab_pin.sym} 580 -650 0 0 {name=l92 lab=PC}
C {lab_pin.sym} 620 -620 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 620 -650 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 680 -650 0 0 {name=QB17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 700 -680 0 1 {name=l95 lab=PC}
C {lab_pin.sym} 660 -650 0 0 {name=l96 lab=PC}
C {lab_pin.sym} 700 -620 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 700 -650 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 760 -650 0 0 {name=QB18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 780 -680 0 1 {name=l99 lab=PC}
C {lab_pin.sym} 740 -650 0 0 {name=l100 lab=PC}
C {lab_pin.sym} 780 -620 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 780 -650 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 840 -650 0 0 {name=QB19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 -680 0 1 {name=l103 lab=PC}
C {lab_pin.sym} 820 -650 0 0 {name=l104 lab=PC}
C {lab_pin.sym} 860 -620 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 860 -650 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 920 -650 0 0 {name=QB20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 940 -680 0 1 {name=l107 lab=PC}
C {lab_pin.sym} 900 -650 0 0 {name=l108 lab=PC}
C {lab_pin.sym} 940 -620 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 940 -650 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 -650 0 0 {name=QB21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -680 0 1 {name=l111 lab=PC}
C {lab_pin.sym} 980 -650 0 0 {name=l112 lab=PC}
C {lab_pin.sym} 1020 -620 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 1020 -650 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1080 -650 0 0 {name=QB22 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 -680 0 1 {name=l115 lab=PC}
C {lab_pin.sym} 1060 -650 0 0 {name=l116 lab=PC}
C {lab_pin.sym} 1100 -620 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 1100 -650 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1160 -650 0 0 {name=QB23 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1180 -680 0 1 {name=l119 lab=PC}
C {lab_pin.sym} 1140 -650 0 0 {name=l120 lab=PC}
C {lab_pin.sym} 1180 -620 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 1180 -650 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1240 -650 0 0 {name=QB24 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1260 -680 0 1 {name=l123 lab=PC}
C {lab_pin.sym} 1220 -650 0 0 {name=l124 lab=PC}
C {lab_pin.sym} 1260 -620 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 1260 -650 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1320 -650 0 0 {name=QB25 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1340 -680 0 1 {name=l127 lab=PC}
C {lab_pin.sym} 1300 -650 0 0 {name=l128 lab=PC}
C {lab_pin.sym} 1340 -620 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 1340 -650 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 -650 0 0 {name=QB26 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -680 0 1 {name=l131 lab=PC}
C {lab_pin.sym} 1380 -650 0 0 {name=l132 lab=PC}
C {lab_pin.sym} 1420 -620 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 1420 -650 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1480 -650 0 0 {name=QB27 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1500 -680 0 1 {name=l135 lab=PC}
C {lab_pin.sym} 1460 -650 0 0 {name=l136 lab=PC}
C {lab_pin.sym} 1500 -620 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 1500 -650 0 1 {name=l138 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1560 -650 0 0 {name=QB28 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 -680 0 1 {name=l139 lab=PC}
C {lab_pin.sym} 1540 -650 0 0 {name=l140 lab=PC}
C {lab_pin.sym} 1580 -620 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 1580 -650 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1640 -650 0 0 {name=QB29 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1660 -680 0 1 {name=l143 lab=PC}
C {lab_pin.sym} 1620 -650 0 0 {name=l144 lab=PC}
C {lab_pin.sym} 1660 -620 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 1660 -650 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1720 -650 0 0 {name=QB30 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1740 -680 0 1 {name=l147 lab=PC}
C {lab_pin.sym} 1700 -650 0 0 {name=l148 lab=PC}
C {lab_pin.sym} 1740 -620 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 1740 -650 0 1 {name=l150 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1800 -650 0 0 {name=QB31 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -680 0 1 {name=l151 lab=PC}
C {lab_pin.sym} 1780 -650 0 0 {name=l152 lab=PC}
C {lab_pin.sym} 1820 -620 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 1820 -650 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1880 -650 0 0 {name=QB32 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1900 -680 0 1 {name=l155 lab=PC}
C {lab_pin.sym} 1860 -650 0 0 {name=l156 lab=PC}
C {lab_pin.sym} 1900 -620 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 1900 -650 0 1 {name=l158 lab=VSS}
T {pair 100 um2, strong inversion for headroom} -640 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -450 0 0 {name=MN1 w=5u l=20u ng=1 as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 -480 0 1 {name=l159 lab=AX}
C {lab_pin.sym} -620 -450 0 0 {name=l160 lab=PB}
C {lab_pin.sym} -580 -420 0 1 {name=l161 lab=AT}
C {lab_pin.sym} -580 -450 0 1 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 -450 0 0 {name=MN2 w=5u l=20u ng=1 as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -420 -480 0 1 {name=l163 lab=VBP}
C {lab_pin.sym} -460 -450 0 0 {name=l164 lab=PA}
C {lab_pin.sym} -420 -420 0 1 {name=l165 lab=AT}
C {lab_pin.sym} -420 -450 0 1 {name=l166 lab=VSS}
T {unit density, so VBP sits at AX} -320 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 -450 0 0 {name=MP1 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -260 -420 0 1 {name=l167 lab=AX}
C {lab_pin.sym} -300 -450 0 0 {name=l168 lab=AX}
C {lab_pin.sym} -260 -480 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} -260 -450 0 1 {name=l170 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -450 0 0 {name=MP2 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -100 -420 0 1 {name=l171 lab=VBP}
C {lab_pin.sym} -140 -450 0 0 {name=l172 lab=AX}
C {lab_pin.sym} -100 -480 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} -100 -450 0 1 {name=l174 lab=VDD}
T {tail 3 uA} 0 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -450 0 0 {name=MT w=3.6u l=5u ng=1 as=1.224e-12 ad=1.224e-12 ps=7.88e-06 pd=7.88e-06 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 60 -480 0 1 {name=l175 lab=AT}
C {lab_pin.sym} 20 -450 0 0 {name=l176 lab=IM}
C {lab_pin.sym} 60 -420 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 60 -450 0 1 {name=l178 lab=VSS}
T {start-up feed, 300 k} 160 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -450 0 0 {name=RSU w=0.5u l=580u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -480 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 200 -420 0 1 {name=l180 lab=SB}
T {clamps SB to one VBE} 320 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 -450 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 -480 0 1 {name=l181 lab=SB}
C {lab_pin.sym} 340 -450 0 0 {name=l182 lab=SB}
C {lab_pin.sym} 380 -420 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 380 -450 0 1 {name=l184 lab=VSS}
T {one sink unit, pulls SB low once IM flows} 480 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -450 0 0 {name=MS7 w=30u l=5u ng=4 as=6.825e-12 ad=6.825e-12 ps=3.932e-05 pd=3.932e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 -480 0 1 {name=l185 lab=SB}
C {lab_pin.sym} 500 -450 0 0 {name=l186 lab=IM}
C {lab_pin.sym} 540 -420 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 540 -450 0 1 {name=l188 lab=VSS}
T {kick} 640 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -450 0 0 {name=MS5 w=1u l=2u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 700 -480 0 1 {name=l189 lab=VBP}
C {lab_pin.sym} 660 -450 0 0 {name=l190 lab=SB}
C {lab_pin.sym} 700 -420 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 700 -450 0 1 {name=l192 lab=VSS}
T {cascode bias} -640 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -250 0 0 {name=MPC w=8u l=2u ng=2 as=2.12e-12 ad=2.12e-12 ps=1.306e-05 pd=1.306e-05 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 -220 0 1 {name=l193 lab=VCN}
C {lab_pin.sym} -620 -250 0 0 {name=l194 lab=VBP}
C {lab_pin.sym} -580 -280 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} -580 -250 0 1 {name=l196 lab=VDD}
T {sink drains near 0.3 V} -480 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 -250 0 0 {name=MNC w=1.5u l=10u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -420 -280 0 1 {name=l197 lab=VCN}
C {lab_pin.sym} -460 -250 0 0 {name=l198 lab=VCN}
C {lab_pin.sym} -420 -220 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} -420 -250 0 1 {name=l200 lab=VSS}
T {cascode} -320 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 -250 0 0 {name=MCM1 w=120u l=4u ng=8 as=2.505e-11 ad=2.505e-11 ps=0.0001383 pd=0.0001383 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -260 -280 0 1 {name=l201 lab=IM}
C {lab_pin.sym} -300 -250 0 0 {name=l202 lab=VCN}
C {lab_pin.sym} -260 -220 0 1 {name=l203 lab=DM}
C {lab_pin.sym} -260 -250 0 1 {name=l204 lab=VSS}
T {25 uA unit, 150 um2} -160 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -250 0 0 {name=MKM1 w=30u l=5u ng=4 as=6.825e-12 ad=6.825e-12 ps=3.932e-05 pd=3.932e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -100 -280 0 1 {name=l205 lab=DM}
C {lab_pin.sym} -140 -250 0 0 {name=l206 lab=IM}
C {lab_pin.sym} -100 -220 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} -100 -250 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -250 0 0 {name=MCM2 w=120u l=4u ng=8 as=2.505e-11 ad=2.505e-11 ps=0.0001383 pd=0.0001383 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 60 -280 0 1 {name=l209 lab=IM}
C {lab_pin.sym} 20 -250 0 0 {name=l210 lab=VCN}
C {lab_pin.sym} 60 -220 0 1 {name=l211 lab=DM}
C {lab_pin.sym} 60 -250 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -250 0 0 {name=MKM2 w=30u l=5u ng=4 as=6.825e-12 ad=6.825e-12 ps=3.932e-05 pd=3.932e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -280 0 1 {name=l213 lab=DM}
C {lab_pin.sym} 180 -250 0 0 {name=l214 lab=IM}
C {lab_pin.sym} 220 -220 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 220 -250 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -250 0 0 {name=MCR11 w=120u l=4u ng=8 as=2.505e-11 ad=2.505e-11 ps=0.0001383 pd=0.0001383 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 -280 0 1 {name=l217 lab=REF1}
C {lab_pin.sym} 340 -250 0 0 {name=l218 lab=VCN}
C {lab_pin.sym} 380 -220 0 1 {name=l219 lab=DR1}
C {lab_pin.sym} 380 -250 0 1 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -250 0 0 {name=MKR11 w=30u l=5u ng=4 as=6.825e-12 ad=6.825e-12 ps=3.932e-05 pd=3.932e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 -280 0 1 {name=l221 lab=DR1}
C {lab_pin.sym} 500 -250 0 0 {name=l222 lab=IM}
C {lab_pin.sym} 540 -220 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 540 -250 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -250 0 0 {name=MCR12 w=120u l=4u ng=8 as=2.505e-11 ad=2.505e-11 ps=0.0001383 pd=0.0001383 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 700 -280 0 1 {name=l225 lab=REF1}
C {lab_pin.sym} 660 -250 0 0 {name=l226 lab=VCN}
C {lab_pin.sym} 700 -220 0 1 {name=l227 lab=DR1}
C {lab_pin.sym} 700 -250 0 1 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -250 0 0 {name=MKR12 w=30u l=5u ng=4 as=6.825e-12 ad=6.825e-12 ps=3.932e-05 pd=3.932e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 -280 0 1 {name=l229 lab=DR1}
C {lab_pin.sym} 820 -250 0 0 {name=l230 lab=IM}
C {lab_pin.sym} 860 -220 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 860 -250 0 1 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -250 0 0 {name=MCR21 w=120u l=4u ng=8 as=2.505e-11 ad=2.505e-11 ps=0.0001383 pd=0.0001383 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -280 0 1 {name=l233 lab=REF2}
C {lab_pin.sym} 980 -250 0 0 {name=l234 lab=VCN}
C {lab_pin.sym} 1020 -220 0 1 {name=l235 lab=DR2}
C {lab_pin.sym} 1020 -250 0 1 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -250 0 0 {name=MKR21 w=30u l=5u ng=4 as=6.825e-12 ad=6.825e-12 ps=3.932e-05 pd=3.932e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 -280 0 1 {name=l237 lab=DR2}
C {lab_pin.sym} 1140 -250 0 0 {name=l238 lab=IM}
C {lab_pin.sym} 1180 -220 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 1180 -250 0 1 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -250 0 0 {name=MCT1 w=120u l=4u ng=8 as=2.505e-11 ad=2.505e-11 ps=0.0001383 pd=0.0001383 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1340 -280 0 1 {name=l241 lab=ITEST}
C {lab_pin.sym} 1300 -250 0 0 {name=l242 lab=VCN}
C {lab_pin.sym} 1340 -220 0 1 {name=l243 lab=DT}
C {lab_pin.sym} 1340 -250 0 1 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -250 0 0 {name=MKT1 w=30u l=5u ng=4 as=6.825e-12 ad=6.825e-12 ps=3.932e-05 pd=3.932e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1500 -280 0 1 {name=l245 lab=DT}
C {lab_pin.sym} 1460 -250 0 0 {name=l246 lab=IM}
C {lab_pin.sym} 1500 -220 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 1500 -250 0 1 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -250 0 0 {name=MCT2 w=120u l=4u ng=8 as=2.505e-11 ad=2.505e-11 ps=0.0001383 pd=0.0001383 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1660 -280 0 1 {name=l249 lab=ITEST}
C {lab_pin.sym} 1620 -250 0 0 {name=l250 lab=VCN}
C {lab_pin.sym} 1660 -220 0 1 {name=l251 lab=DT}
C {lab_pin.sym} 1660 -250 0 1 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -250 0 0 {name=MKT2 w=30u l=5u ng=4 as=6.825e-12 ad=6.825e-12 ps=3.932e-05 pd=3.932e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -280 0 1 {name=l253 lab=DT}
C {lab_pin.sym} 1780 -250 0 0 {name=l254 lab=IM}
C {lab_pin.sym} 1820 -220 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 1820 -250 0 1 {name=l256 lab=VSS}
T {Rref1, ten units in series} -640 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 -50 0 0 {name=RR1_1 w=3u l=3.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -80 0 1 {name=l257 lab=VDD}
C {lab_pin.sym} -600 -20 0 1 {name=l258 lab=REF1N1}
C {sg13g2_pr/rppd.sym} -540 -50 0 0 {name=RR1_2 w=3u l=3.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -540 -80 0 1 {name=l259 lab=REF1N1}
C {lab_pin.sym} -540 -20 0 1 {name=l260 lab=REF1N2}
C {sg13g2_pr/rppd.sym} -480 -50 0 0 {name=RR1_3 w=3u l=3.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -480 -80 0 1 {name=l261 lab=REF1N2}
C {lab_pin.sym} -480 -20 0 1 {name=l262 lab=REF1N3}
C {sg13g2_pr/rppd.sym} -420 -50 0 0 {name=RR1_4 w=3u l=3.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -420 -80 0 1 {name=l263 lab=REF1N3}
C {lab_pin.sym} -420 -20 0 1 {name=l264 lab=REF1N4}
C {sg13g2_pr/rppd.sym} -360 -50 0 0 {name=RR1_5 w=3u l=3.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -360 -80 0 1 {name=l265 lab=REF1N4}
C {lab_pin.sym} -360 -20 0 1 {name=l266 lab=REF1N5}
C {sg13g2_pr/rppd.sym} -300 -50 0 0 {name=RR1_6 w=3u l=3.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -80 0 1 {name=l267 lab=REF1N5}
C {lab_pin.sym} -300 -20 0 1 {name=l268 lab=REF1N6}
C {sg13g2_pr/rppd.sym} -240 -50 0 0 {name=RR1_7 w=3u l=3.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -240 -80 0 1 {name=l269 lab=REF1N6}
C {lab_pin.sym} -240 -20 0 1 {name=l270 lab=REF1N7}
C {sg13g2_pr/rppd.sym} -180 -50 0 0 {name=RR1_8 w=3u l=3.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -180 -80 0 1 {name=l271 lab=REF1N7}
C {lab_pin.sym} -180 -20 0 1 {name=l272 lab=REF1N8}
C {sg13g2_pr/rppd.sym} -120 -50 0 0 {name=RR1_9 w=3u l=3.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 -80 0 1 {name=l273 lab=REF1N8}
C {lab_pin.sym} -120 -20 0 1 {name=l274 lab=REF1N9}
C {sg13g2_pr/rppd.sym} -60 -50 0 0 {name=RR1_10 w=3u l=3.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 -80 0 1 {name=l275 lab=REF1N9}
C {lab_pin.sym} -60 -20 0 1 {name=l276 lab=REF1}
T {Rs1, same units in parallel} 20 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 -50 0 0 {name=RS1_1 w=3u l=3.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 -80 0 1 {name=l277 lab=VDD}
C {lab_pin.sym} 60 -20 0 1 {name=l278 lab=VCC1}
C {sg13g2_pr/rppd.sym} 120 -50 0 0 {name=RS1_2 w=3u l=3.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -80 0 1 {name=l279 lab=VDD}
C {lab_pin.sym} 120 -20 0 1 {name=l280 lab=VCC1}
C {sg13g2_pr/rppd.sym} 180 -50 0 0 {name=RS1_3 w=3u l=3.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 -80 0 1 {name=l281 lab=VDD}
C {lab_pin.sym} 180 -20 0 1 {name=l282 lab=VCC1}
C {sg13g2_pr/rppd.sym} 240 -50 0 0 {name=RS1_4 w=3u l=3.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -80 0 1 {name=l283 lab=VDD}
C {lab_pin.sym} 240 -20 0 1 {name=l284 lab=VCC1}
C {sg13g2_pr/rppd.sym} 300 -50 0 0 {name=RS1_5 w=3u l=3.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -80 0 1 {name=l285 lab=VDD}
C {lab_pin.sym} 300 -20 0 1 {name=l286 lab=VCC1}
C {sg13g2_pr/rppd.sym} 360 -50 0 0 {name=RS1_6 w=3u l=3.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -80 0 1 {name=l287 lab=VDD}
C {lab_pin.sym} 360 -20 0 1 {name=l288 lab=VCC1}
C {sg13g2_pr/rppd.sym} 420 -50 0 0 {name=RS1_7 w=3u l=3.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -80 0 1 {name=l289 lab=VDD}
C {lab_pin.sym} 420 -20 0 1 {name=l290 lab=VCC1}
C {sg13g2_pr/rppd.sym} 480 -50 0 0 {name=RS1_8 w=3u l=3.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -80 0 1 {name=l291 lab=VDD}
C {lab_pin.sym} 480 -20 0 1 {name=l292 lab=VCC1}
C {sg13g2_pr/rppd.sym} 540 -50 0 0 {name=RS1_9 w=3u l=3.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 -80 0 1 {name=l293 lab=VDD}
C {lab_pin.sym} 540 -20 0 1 {name=l294 lab=VCC1}
C {sg13g2_pr/rppd.sym} 600 -50 0 0 {name=RS1_10 w=3u l=3.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -80 0 1 {name=l295 lab=VDD}
C {lab_pin.sym} 600 -20 0 1 {name=l296 lab=VCC1}
T {Rref2, ten units in series} -640 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 100 0 0 {name=RR2_1 w=3u l=6.68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 70 0 1 {name=l297 lab=VDD}
C {lab_pin.sym} -600 130 0 1 {name=l298 lab=REF2N1}
C {sg13g2_pr/rppd.sym} -540 100 0 0 {name=RR2_2 w=3u l=6.68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -540 70 0 1 {name=l299 lab=REF2N1}
C {lab_pin.sym} -540 130 0 1 {name=l300 lab=REF2N2}
C {sg13g2_pr/rppd.sym} -480 100 0 0 {name=RR2_3 w=3u l=6.68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -480 70 0 1 {name=l301 lab=REF2N2}
C {lab_pin.sym} -480 130 0 1 {name=l302 lab=REF2N3}
C {sg13g2_pr/rppd.sym} -420 100 0 0 {name=RR2_4 w=3u l=6.68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -420 70 0 1 {name=l303 lab=REF2N3}
C {lab_pin.sym} -420 130 0 1 {name=l304 lab=REF2N4}
C {sg13g2_pr/rppd.sym} -360 100 0 0 {name=RR2_5 w=3u l=6.68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -360 70 0 1 {name=l305 lab=REF2N4}
C {lab_pin.sym} -360 130 0 1 {name=l306 lab=REF2N5}
C {sg13g2_pr/rppd.sym} -300 100 0 0 {name=RR2_6 w=3u l=6.68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 70 0 1 {name=l307 lab=REF2N5}
C {lab_pin.sym} -300 130 0 1 {name=l308 lab=REF2N6}
C {sg13g2_pr/rppd.sym} -240 100 0 0 {name=RR2_7 w=3u l=6.68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -240 70 0 1 {name=l309 lab=REF2N6}
C {lab_pin.sym} -240 130 0 1 {name=l310 lab=REF2N7}
C {sg13g2_pr/rppd.sym} -180 100 0 0 {name=RR2_8 w=3u l=6.68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -180 70 0 1 {name=l311 lab=REF2N7}
C {lab_pin.sym} -180 130 0 1 {name=l312 lab=REF2N8}
C {sg13g2_pr/rppd.sym} -120 100 0 0 {name=RR2_9 w=3u l=6.68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 70 0 1 {name=l313 lab=REF2N8}
C {lab_pin.sym} -120 130 0 1 {name=l314 lab=REF2N9}
C {sg13g2_pr/rppd.sym} -60 100 0 0 {name=RR2_10 w=3u l=6.68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 70 0 1 {name=l315 lab=REF2N9}
C {lab_pin.sym} -60 130 0 1 {name=l316 lab=REF2}
T {Rs2, ten of the same units in parallel: 60 ohm, Q2 at 2.5 mA} 20 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 100 0 0 {name=RS2_1 w=3u l=6.68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 70 0 1 {name=l317 lab=VDD}
C {lab_pin.sym} 60 130 0 1 {name=l318 lab=VCC2}
C {sg13g2_pr/rppd.sym} 120 100 0 0 {name=RS2_2 w=3u l=6.68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 70 0 1 {name=l319 lab=VDD}
C {lab_pin.sym} 120 130 0 1 {name=l320 lab=VCC2}
C {sg13g2_pr/rppd.sym} 180 100 0 0 {name=RS2_3 w=3u l=6.68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 70 0 1 {name=l321 lab=VDD}
C {lab_pin.sym} 180 130 0 1 {name=l322 lab=VCC2}
C {sg13g2_pr/rppd.sym} 240 100 0 0 {name=RS2_4 w=3u l=6.68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 70 0 1 {name=l323 lab=VDD}
C {lab_pin.sym} 240 130 0 1 {name=l324 lab=VCC2}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=RS2_5 w=3u l=6.68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 70 0 1 {name=l325 lab=VDD}
C {lab_pin.sym} 300 130 0 1 {name=l326 lab=VCC2}
C {sg13g2_pr/rppd.sym} 360 100 0 0 {name=RS2_6 w=3u l=6.68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 70 0 1 {name=l327 lab=VDD}
C {lab_pin.sym} 360 130 0 1 {name=l328 lab=VCC2}
C {sg13g2_pr/rppd.sym} 420 100 0 0 {name=RS2_7 w=3u l=6.68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 70 0 1 {name=l329 lab=VDD}
C {lab_pin.sym} 420 130 0 1 {name=l330 lab=VCC2}
C {sg13g2_pr/rppd.sym} 480 100 0 0 {name=RS2_8 w=3u l=6.68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 70 0 1 {name=l331 lab=VDD}
C {lab_pin.sym} 480 130 0 1 {name=l332 lab=VCC2}
C {sg13g2_pr/rppd.sym} 540 100 0 0 {name=RS2_9 w=3u l=6.68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 70 0 1 {name=l333 lab=VDD}
C {lab_pin.sym} 540 130 0 1 {name=l334 lab=VCC2}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=RS2_10 w=3u l=6.68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 70 0 1 {name=l335 lab=VDD}
C {lab_pin.sym} 600 130 0 1 {name=l336 lab=VCC2}
T {level shift, 240 um2} -640 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 300 0 0 {name=MF1A w=24u l=10u ng=1 as=8.16e-12 ad=8.16e-12 ps=4.868e-05 pd=4.868e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 270 0 1 {name=l337 lab=VDD}
C {lab_pin.sym} -620 300 0 0 {name=l338 lab=G1}
C {lab_pin.sym} -580 330 0 1 {name=l339 lab=FC1}
C {lab_pin.sym} -580 300 0 1 {name=l340 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 300 0 0 {name=MF1B w=24u l=10u ng=1 as=8.16e-12 ad=8.16e-12 ps=4.868e-05 pd=4.868e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -420 270 0 1 {name=l341 lab=VDD}
C {lab_pin.sym} -460 300 0 0 {name=l342 lab=REF1}
C {lab_pin.sym} -420 330 0 1 {name=l343 lab=FR1}
C {lab_pin.sym} -420 300 0 1 {name=l344 lab=VSS}
T {2.5 uA, 150 um2} -320 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 300 0 0 {name=MG1A w=9.6u l=16u ng=1 as=3.264e-12 ad=3.264e-12 ps=1.988e-05 pd=1.988e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -260 270 0 1 {name=l345 lab=FC1}
C {lab_pin.sym} -300 300 0 0 {name=l346 lab=IM}
C {lab_pin.sym} -260 330 0 1 {name=l347 lab=VSS}
C {lab_pin.sym} -260 300 0 1 {name=l348 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 300 0 0 {name=MG1B w=9.6u l=16u ng=1 as=3.264e-12 ad=3.264e-12 ps=1.988e-05 pd=1.988e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -100 270 0 1 {name=l349 lab=FR1}
C {lab_pin.sym} -140 300 0 0 {name=l350 lab=IM}
C {lab_pin.sym} -100 330 0 1 {name=l351 lab=VSS}
C {lab_pin.sym} -100 300 0 1 {name=l352 lab=VSS}
T {pair 240 um2, weak inversion} 0 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 300 0 0 {name=MI1A w=24u l=10u ng=1 as=8.16e-12 ad=8.16e-12 ps=4.868e-05 pd=4.868e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 60 270 0 1 {name=l353 lab=X1}
C {lab_pin.sym} 20 300 0 0 {name=l354 lab=FR1}
C {lab_pin.sym} 60 330 0 1 {name=l355 lab=T1}
C {lab_pin.sym} 60 300 0 1 {name=l356 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MI1B w=24u l=10u ng=1 as=8.16e-12 ad=8.16e-12 ps=4.868e-05 pd=4.868e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 270 0 1 {name=l357 lab=O1}
C {lab_pin.sym} 180 300 0 0 {name=l358 lab=FC1}
C {lab_pin.sym} 220 330 0 1 {name=l359 lab=T1}
C {lab_pin.sym} 220 300 0 1 {name=l360 lab=VSS}
T {240 um2, near MO density} 320 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 300 0 0 {name=ML1A w=24u l=10u ng=1 as=8.16e-12 ad=8.16e-12 ps=4.868e-05 pd=4.868e-05 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 330 0 1 {name=l361 lab=X1}
C {lab_pin.sym} 340 300 0 0 {name=l362 lab=X1}
C {lab_pin.sym} 380 270 0 1 {name=l363 lab=VDD}
C {lab_pin.sym} 380 300 0 1 {name=l364 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 300 0 0 {name=ML1B w=24u l=10u ng=1 as=8.16e-12 ad=8.16e-12 ps=4.868e-05 pd=4.868e-05 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 330 0 1 {name=l365 lab=O1}
C {lab_pin.sym} 500 300 0 0 {name=l366 lab=X1}
C {lab_pin.sym} 540 270 0 1 {name=l367 lab=VDD}
C {lab_pin.sym} 540 300 0 1 {name=l368 lab=VDD}
T {tail 0.3 uA} 640 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 300 0 0 {name=MT1 w=0.72u l=10u ng=1 as=2.448e-13 ad=2.448e-13 ps=2.12e-06 pd=2.12e-06 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 700 270 0 1 {name=l369 lab=T1}
C {lab_pin.sym} 660 300 0 0 {name=l370 lab=IM}
C {lab_pin.sym} 700 330 0 1 {name=l371 lab=VSS}
C {lab_pin.sym} 700 300 0 1 {name=l372 lab=VSS}
T {sources base current up to VDD - 0.1 V} 800 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 300 0 0 {name=MO1 w=200u l=1u ng=40 as=3.875e-11 ad=3.875e-11 ps=0.0002205 pd=0.0002205 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 330 0 1 {name=l373 lab=VB1}
C {lab_pin.sym} 820 300 0 0 {name=l374 lab=O1}
C {lab_pin.sym} 860 270 0 1 {name=l375 lab=VDD}
C {lab_pin.sym} 860 300 0 1 {name=l376 lab=VDD}
T {5 uA} 960 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MQ1 w=12u l=10u ng=1 as=4.08e-12 ad=4.08e-12 ps=2.468e-05 pd=2.468e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 270 0 1 {name=l377 lab=VB1}
C {lab_pin.sym} 980 300 0 0 {name=l378 lab=IM}
C {lab_pin.sym} 1020 330 0 1 {name=l379 lab=VSS}
C {lab_pin.sym} 1020 300 0 1 {name=l380 lab=VSS}
T {dominant pole, 7.3 pF} 1120 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 1160 300 0 0 {name=CC1 model=cap_rfcmim w=70u l=70u wfeed=5u spiceprefix=X}
C {lab_pin.sym} 1130 300 0 0 {name=lccb1 lab=VSS}
C {lab_pin.sym} 1160 270 0 1 {name=l381 lab=O1}
C {lab_pin.sym} 1160 330 0 1 {name=l382 lab=Z1}
T {nulling, 3 k} 1280 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 300 0 0 {name=RZ1 w=3u l=35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 270 0 1 {name=l383 lab=Z1}
C {lab_pin.sym} 1320 330 0 1 {name=l384 lab=VB1}
T {level shift, 240 um2} -640 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 550 0 0 {name=MF2A w=24u l=10u ng=1 as=8.16e-12 ad=8.16e-12 ps=4.868e-05 pd=4.868e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 520 0 1 {name=l385 lab=VDD}
C {lab_pin.sym} -620 550 0 0 {name=l386 lab=G2}
C {lab_pin.sym} -580 580 0 1 {name=l387 lab=FC2}
C {lab_pin.sym} -580 550 0 1 {name=l388 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 550 0 0 {name=MF2B w=24u l=10u ng=1 as=8.16e-12 ad=8.16e-12 ps=4.868e-05 pd=4.868e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -420 520 0 1 {name=l389 lab=VDD}
C {lab_pin.sym} -460 550 0 0 {name=l390 lab=REF2}
C {lab_pin.sym} -420 580 0 1 {name=l391 lab=FR2}
C {lab_pin.sym} -420 550 0 1 {name=l392 lab=VSS}
T {2.5 uA, 150 um2} -320 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 550 0 0 {name=MG2A w=9.6u l=16u ng=1 as=3.264e-12 ad=3.264e-12 ps=1.988e-05 pd=1.988e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -260 520 0 1 {name=l393 lab=FC2}
C {lab_pin.sym} -300 550 0 0 {name=l394 lab=IM}
C {lab_pin.sym} -260 580 0 1 {name=l395 lab=VSS}
C {lab_pin.sym} -260 550 0 1 {name=l396 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 550 0 0 {name=MG2B w=9.6u l=16u ng=1 as=3.264e-12 ad=3.264e-12 ps=1.988e-05 pd=1.988e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -100 520 0 1 {name=l397 lab=FR2}
C {lab_pin.sym} -140 550 0 0 {name=l398 lab=IM}
C {lab_pin.sym} -100 580 0 1 {name=l399 lab=VSS}
C {lab_pin.sym} -100 550 0 1 {name=l400 lab=VSS}
T {pair 240 um2, weak inversion} 0 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 550 0 0 {name=MI2A w=24u l=10u ng=1 as=8.16e-12 ad=8.16e-12 ps=4.868e-05 pd=4.868e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 60 520 0 1 {name=l401 lab=X2}
C {lab_pin.sym} 20 550 0 0 {name=l402 lab=FR2}
C {lab_pin.sym} 60 580 0 1 {name=l403 lab=T2}
C {lab_pin.sym} 60 550 0 1 {name=l404 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 550 0 0 {name=MI2B w=24u l=10u ng=1 as=8.16e-12 ad=8.16e-12 ps=4.868e-05 pd=4.868e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 520 0 1 {name=l405 lab=O2}
C {lab_pin.sym} 180 550 0 0 {name=l406 lab=FC2}
C {lab_pin.sym} 220 580 0 1 {name=l407 lab=T2}
C {lab_pin.sym} 220 550 0 1 {name=l408 lab=VSS}
T {240 um2, near MO density} 320 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 550 0 0 {name=ML2A w=24u l=10u ng=1 as=8.16e-12 ad=8.16e-12 ps=4.868e-05 pd=4.868e-05 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 580 0 1 {name=l409 lab=X2}
C {lab_pin.sym} 340 550 0 0 {name=l410 lab=X2}
C {lab_pin.sym} 380 520 0 1 {name=l411 lab=VDD}
C {lab_pin.sym} 380 550 0 1 {name=l412 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 550 0 0 {name=ML2B w=24u l=10u ng=1 as=8.16e-12 ad=8.16e-12 ps=4.868e-05 pd=4.868e-05 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 580 0 1 {name=l413 lab=O2}
C {lab_pin.sym} 500 550 0 0 {name=l414 lab=X2}
C {lab_pin.sym} 540 520 0 1 {name=l415 lab=VDD}
C {lab_pin.sym} 540 550 0 1 {name=l416 lab=VDD}
T {tail 0.3 uA} 640 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 550 0 0 {name=MT2 w=0.72u l=10u ng=1 as=2.448e-13 ad=2.448e-13 ps=2.12e-06 pd=2.12e-06 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 700 520 0 1 {name=l417 lab=T2}
C {lab_pin.sym} 660 550 0 0 {name=l418 lab=IM}
C {lab_pin.sym} 700 580 0 1 {name=l419 lab=VSS}
C {lab_pin.sym} 700 550 0 1 {name=l420 lab=VSS}
T {sources base current up to VDD - 0.1 V} 800 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 550 0 0 {name=MO2 w=200u l=1u ng=40 as=3.875e-11 ad=3.875e-11 ps=0.0002205 pd=0.0002205 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 580 0 1 {name=l421 lab=VB2}
C {lab_pin.sym} 820 550 0 0 {name=l422 lab=O2}
C {lab_pin.sym} 860 520 0 1 {name=l423 lab=VDD}
C {lab_pin.sym} 860 550 0 1 {name=l424 lab=VDD}
T {5 uA} 960 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 550 0 0 {name=MQ2 w=12u l=10u ng=1 as=4.08e-12 ad=4.08e-12 ps=2.468e-05 pd=2.468e-05 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 520 0 1 {name=l425 lab=VB2}
C {lab_pin.sym} 980 550 0 0 {name=l426 lab=IM}
C {lab_pin.sym} 1020 580 0 1 {name=l427 lab=VSS}
C {lab_pin.sym} 1020 550 0 1 {name=l428 lab=VSS}
T {dominant pole, 7.3 pF} 1120 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 1160 550 0 0 {name=CC2 model=cap_rfcmim w=70u l=70u wfeed=5u spiceprefix=X}
C {lab_pin.sym} 1130 550 0 0 {name=lccb2 lab=VSS}
C {lab_pin.sym} 1160 520 0 1 {name=l429 lab=O2}
C {lab_pin.sym} 1160 580 0 1 {name=l430 lab=Z2}
T {nulling, 3 k} 1280 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 550 0 0 {name=RZ2 w=3u l=35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 520 0 1 {name=l431 lab=Z2}
C {lab_pin.sym} 1320 580 0 1 {name=l432 lab=VB2}
T {RG 20 k: VCC sets no RF load on the gate. Pole near 3 MHz, 15 x the loop crossover} -760 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -720 300 0 0 {name=RG1 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -720 270 0 1 {name=lg1a lab=VCC1}
C {lab_pin.sym} -720 330 0 1 {name=lg1b lab=G1}
T {RG 20 k: VCC sets no RF load on the gate. Pole near 3 MHz, 15 x the loop crossover} -760 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -720 550 0 0 {name=RG2 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -720 520 0 1 {name=lg2a lab=VCC2}
C {lab_pin.sym} -720 580 0 1 {name=lg2b lab=G2}
