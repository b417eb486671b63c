v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
grulna_trimdac.sch  4-bit PTAT-mirror trim current DAC
------------------------------------------------------------------------} -900 -1400 0 0 0.4 0.4 {}
C {ipin.sym} -900 -1100 0 0 {name=p1 lab=VBP}
C {ipin.sym} -900 -1060 0 0 {name=p2 lab=TRIM3}
C {ipin.sym} -900 -1020 0 0 {name=p3 lab=TRIM2}
C {ipin.sym} -900 -980 0 0 {name=p4 lab=TRIM1}
C {ipin.sym} -900 -940 0 0 {name=p5 lab=TRIM0}
C {iopin.sym} -900 -900 0 0 {name=p6 lab=IM}
C {iopin.sym} -900 -860 0 0 {name=p7 lab=VDD}
C {iopin.sym} -900 -820 0 0 {name=p8 lab=VSS}
T {base, 26 units and a third, unit IPTAT/34} -640 -990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -900 0 0 {name=MU0_1 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 -870 0 1 {name=l1 lab=IM}
C {lab_pin.sym} -620 -900 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} -580 -930 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -580 -900 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -900 0 0 {name=MU0_2 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -500 -870 0 1 {name=l5 lab=IM}
C {lab_pin.sym} -540 -900 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} -500 -930 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -500 -900 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -900 0 0 {name=MU0_3 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -420 -870 0 1 {name=l9 lab=IM}
C {lab_pin.sym} -460 -900 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} -420 -930 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} -420 -900 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -900 0 0 {name=MU0_4 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -340 -870 0 1 {name=l13 lab=IM}
C {lab_pin.sym} -380 -900 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} -340 -930 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} -340 -900 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 -900 0 0 {name=MU0_5 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -260 -870 0 1 {name=l17 lab=IM}
C {lab_pin.sym} -300 -900 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} -260 -930 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} -260 -900 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -900 0 0 {name=MU0_6 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 -870 0 1 {name=l21 lab=IM}
C {lab_pin.sym} -220 -900 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} -180 -930 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} -180 -900 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -900 0 0 {name=MU0_7 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -100 -870 0 1 {name=l25 lab=IM}
C {lab_pin.sym} -140 -900 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} -100 -930 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} -100 -900 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -900 0 0 {name=MU0_8 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 -870 0 1 {name=l29 lab=IM}
C {lab_pin.sym} -60 -900 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} -20 -930 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} -20 -900 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -900 0 0 {name=MU0_9 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 60 -870 0 1 {name=l33 lab=IM}
C {lab_pin.sym} 20 -900 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 60 -930 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 60 -900 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -900 0 0 {name=MU0_10 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 140 -870 0 1 {name=l37 lab=IM}
C {lab_pin.sym} 100 -900 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 140 -930 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 140 -900 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -900 0 0 {name=MU0_11 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -870 0 1 {name=l41 lab=IM}
C {lab_pin.sym} 180 -900 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} 220 -930 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 220 -900 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -900 0 0 {name=MU0_12 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 300 -870 0 1 {name=l45 lab=IM}
C {lab_pin.sym} 260 -900 0 0 {name=l46 lab=VBP}
C {lab_pin.sym} 300 -930 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 300 -900 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -900 0 0 {name=MU0_13 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 -870 0 1 {name=l49 lab=IM}
C {lab_pin.sym} 340 -900 0 0 {name=l50 lab=VBP}
C {lab_pin.sym} 380 -930 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 380 -900 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -900 0 0 {name=MU0_14 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 460 -870 0 1 {name=l53 lab=IM}
C {lab_pin.sym} 420 -900 0 0 {name=l54 lab=VBP}
C {lab_pin.sym} 460 -930 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 460 -900 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -900 0 0 {name=MU0_15 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 -870 0 1 {name=l57 lab=IM}
C {lab_pin.sym} 500 -900 0 0 {name=l58 lab=VBP}
C {lab_pin.sym} 540 -930 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 540 -900 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -900 0 0 {name=MU0_16 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -870 0 1 {name=l61 lab=IM}
C {lab_pin.sym} 580 -900 0 0 {name=l62 lab=VBP}
C {lab_pin.sym} 620 -930 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 620 -900 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -900 0 0 {name=MU0_17 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 700 -870 0 1 {name=l65 lab=IM}
C {lab_pin.sym} 660 -900 0 0 {name=l66 lab=VBP}
C {lab_pin.sym} 700 -930 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 700 -900 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -900 0 0 {name=MU0_18 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 780 -870 0 1 {name=l69 lab=IM}
C {lab_pin.sym} 740 -900 0 0 {name=l70 lab=VBP}
C {lab_pin.sym} 780 -930 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 780 -900 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -900 0 0 {name=MU0_19 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 -870 0 1 {name=l73 lab=IM}
C {lab_pin.sym} 820 -900 0 0 {name=l74 lab=VBP}
C {lab_pin.sym} 860 -930 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 860 -900 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -900 0 0 {name=MU0_20 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 940 -870 0 1 {name=l77 lab=IM}
C {lab_pin.sym} 900 -900 0 0 {name=l78 lab=VBP}
C {lab_pin.sym} 940 -930 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 940 -900 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -900 0 0 {name=MU0_21 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -870 0 1 {name=l81 lab=IM}
C {lab_pin.sym} 980 -900 0 0 {name=l82 lab=VBP}
C {lab_pin.sym} 1020 -930 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1020 -900 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -900 0 0 {name=MU0_22 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1100 -870 0 1 {name=l85 lab=IM}
C {lab_pin.sym} 1060 -900 0 0 {name=l86 lab=VBP}
C {lab_pin.sym} 1100 -930 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 1100 -900 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -900 0 0 {name=MU0_23 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 -870 0 1 {name=l89 lab=IM}
C {lab_pin.sym} 1140 -900 0 0 {name=l90 lab=VBP}
C {lab_pin.sym} 1180 -930 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1180 -900 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -900 0 0 {name=MU0_24 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 -870 0 1 {name=l93 lab=IM}
C {lab_pin.sym} 1220 -900 0 0 {name=l94 lab=VBP}
C {lab_pin.sym} 1260 -930 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 1260 -900 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -900 0 0 {name=MU0_25 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1340 -870 0 1 {name=l97 lab=IM}
C {lab_pin.sym} 1300 -900 0 0 {name=l98 lab=VBP}
C {lab_pin.sym} 1340 -930 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1340 -900 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -900 0 0 {name=MU0_26 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -870 0 1 {name=l101 lab=IM}
C {lab_pin.sym} 1380 -900 0 0 {name=l102 lab=VBP}
C {lab_pin.sym} 1420 -930 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 1420 -900 0 1 {name=l104 lab=VDD}
T {third unit} 1440 -990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -900 0 0 {name=MU0_27 w=1.335u l=2u ng=1 as=4.539e-13 ad=4.539e-13 ps=3.35e-06 pd=3.35e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1500 -870 0 1 {name=l105 lab=IM}
C {lab_pin.sym} 1460 -900 0 0 {name=l106 lab=VBP}
C {lab_pin.sym} 1500 -930 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1500 -900 0 1 {name=l108 lab=VDD}
T {bit 0, 1 units} -640 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -700 0 0 {name=MU1_1 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 -670 0 1 {name=l109 lab=DB0}
C {lab_pin.sym} -620 -700 0 0 {name=l110 lab=VBP}
C {lab_pin.sym} -580 -730 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} -580 -700 0 1 {name=l112 lab=VDD}
T {switch} -480 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -700 0 0 {name=MW0 w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -420 -670 0 1 {name=l113 lab=IM}
C {lab_pin.sym} -460 -700 0 0 {name=l114 lab=NB0}
C {lab_pin.sym} -420 -730 0 1 {name=l115 lab=DB0}
C {lab_pin.sym} -420 -700 0 1 {name=l116 lab=VDD}
T {input inverter} -400 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -700 0 0 {name=MV0P w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -340 -670 0 1 {name=l117 lab=NB0}
C {lab_pin.sym} -380 -700 0 0 {name=l118 lab=TRIM0}
C {lab_pin.sym} -340 -730 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} -340 -700 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 -700 0 0 {name=MV0N w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -260 -730 0 1 {name=l121 lab=NB0}
C {lab_pin.sym} -300 -700 0 0 {name=l122 lab=TRIM0}
C {lab_pin.sym} -260 -670 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} -260 -700 0 1 {name=l124 lab=VSS}
T {bit 1, 2 units} -640 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -500 0 0 {name=MU2_1 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 -470 0 1 {name=l125 lab=DB1}
C {lab_pin.sym} -620 -500 0 0 {name=l126 lab=VBP}
C {lab_pin.sym} -580 -530 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} -580 -500 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -500 0 0 {name=MU2_2 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -500 -470 0 1 {name=l129 lab=DB1}
C {lab_pin.sym} -540 -500 0 0 {name=l130 lab=VBP}
C {lab_pin.sym} -500 -530 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} -500 -500 0 1 {name=l132 lab=VDD}
T {switch} -400 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -500 0 0 {name=MW1 w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -340 -470 0 1 {name=l133 lab=IM}
C {lab_pin.sym} -380 -500 0 0 {name=l134 lab=NB1}
C {lab_pin.sym} -340 -530 0 1 {name=l135 lab=DB1}
C {lab_pin.sym} -340 -500 0 1 {name=l136 lab=VDD}
T {input inverter} -320 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 -500 0 0 {name=MV1P w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -260 -470 0 1 {name=l137 lab=NB1}
C {lab_pin.sym} -300 -500 0 0 {name=l138 lab=TRIM1}
C {lab_pin.sym} -260 -530 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} -260 -500 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -500 0 0 {name=MV1N w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 -530 0 1 {name=l141 lab=NB1}
C {lab_pin.sym} -220 -500 0 0 {name=l142 lab=TRIM1}
C {lab_pin.sym} -180 -470 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} -180 -500 0 1 {name=l144 lab=VSS}
T {bit 2, 4 units} -640 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -300 0 0 {name=MU3_1 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 -270 0 1 {name=l145 lab=DB2}
C {lab_pin.sym} -620 -300 0 0 {name=l146 lab=VBP}
C {lab_pin.sym} -580 -330 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} -580 -300 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -300 0 0 {name=MU3_2 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -500 -270 0 1 {name=l149 lab=DB2}
C {lab_pin.sym} -540 -300 0 0 {name=l150 lab=VBP}
C {lab_pin.sym} -500 -330 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} -500 -300 0 1 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -300 0 0 {name=MU3_3 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -420 -270 0 1 {name=l153 lab=DB2}
C {lab_pin.sym} -460 -300 0 0 {name=l154 lab=VBP}
C {lab_pin.sym} -420 -330 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} -420 -300 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -300 0 0 {name=MU3_4 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -340 -270 0 1 {name=l157 lab=DB2}
C {lab_pin.sym} -380 -300 0 0 {name=l158 lab=VBP}
C {lab_pin.sym} -340 -330 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} -340 -300 0 1 {name=l160 lab=VDD}
T {switch} -240 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=MW2 w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 -270 0 1 {name=l161 lab=IM}
C {lab_pin.sym} -220 -300 0 0 {name=l162 lab=NB2}
C {lab_pin.sym} -180 -330 0 1 {name=l163 lab=DB2}
C {lab_pin.sym} -180 -300 0 1 {name=l164 lab=VDD}
T {input inverter} -160 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -300 0 0 {name=MV2P w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -100 -270 0 1 {name=l165 lab=NB2}
C {lab_pin.sym} -140 -300 0 0 {name=l166 lab=TRIM2}
C {lab_pin.sym} -100 -330 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} -100 -300 0 1 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 -300 0 0 {name=MV2N w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 -330 0 1 {name=l169 lab=NB2}
C {lab_pin.sym} -60 -300 0 0 {name=l170 lab=TRIM2}
C {lab_pin.sym} -20 -270 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} -20 -300 0 1 {name=l172 lab=VSS}
T {bit 3, 8 units} -640 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -100 0 0 {name=MU4_1 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 -70 0 1 {name=l173 lab=DB3}
C {lab_pin.sym} -620 -100 0 0 {name=l174 lab=VBP}
C {lab_pin.sym} -580 -130 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} -580 -100 0 1 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -100 0 0 {name=MU4_2 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -500 -70 0 1 {name=l177 lab=DB3}
C {lab_pin.sym} -540 -100 0 0 {name=l178 lab=VBP}
C {lab_pin.sym} -500 -130 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} -500 -100 0 1 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -100 0 0 {name=MU4_3 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -420 -70 0 1 {name=l181 lab=DB3}
C {lab_pin.sym} -460 -100 0 0 {name=l182 lab=VBP}
C {lab_pin.sym} -420 -130 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} -420 -100 0 1 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -100 0 0 {name=MU4_4 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -340 -70 0 1 {name=l185 lab=DB3}
C {lab_pin.sym} -380 -100 0 0 {name=l186 lab=VBP}
C {lab_pin.sym} -340 -130 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} -340 -100 0 1 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 -100 0 0 {name=MU4_5 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -260 -70 0 1 {name=l189 lab=DB3}
C {lab_pin.sym} -300 -100 0 0 {name=l190 lab=VBP}
C {lab_pin.sym} -260 -130 0 1 {name=l191 lab=VDD}
C {lab_pin.sym} -260 -100 0 1 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=MU4_6 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 -70 0 1 {name=l193 lab=DB3}
C {lab_pin.sym} -220 -100 0 0 {name=l194 lab=VBP}
C {lab_pin.sym} -180 -130 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} -180 -100 0 1 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -100 0 0 {name=MU4_7 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -100 -70 0 1 {name=l197 lab=DB3}
C {lab_pin.sym} -140 -100 0 0 {name=l198 lab=VBP}
C {lab_pin.sym} -100 -130 0 1 {name=l199 lab=VDD}
C {lab_pin.sym} -100 -100 0 1 {name=l200 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -100 0 0 {name=MU4_8 w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 -70 0 1 {name=l201 lab=DB3}
C {lab_pin.sym} -60 -100 0 0 {name=l202 lab=VBP}
C {lab_pin.sym} -20 -130 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} -20 -100 0 1 {name=l204 lab=VDD}
T {switch} 80 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -100 0 0 {name=MW3 w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 140 -70 0 1 {name=l205 lab=IM}
C {lab_pin.sym} 100 -100 0 0 {name=l206 lab=NB3}
C {lab_pin.sym} 140 -130 0 1 {name=l207 lab=DB3}
C {lab_pin.sym} 140 -100 0 1 {name=l208 lab=VDD}
T {input inverter} 160 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MV3P w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -70 0 1 {name=l209 lab=NB3}
C {lab_pin.sym} 180 -100 0 0 {name=l210 lab=TRIM3}
C {lab_pin.sym} 220 -130 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 220 -100 0 1 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -100 0 0 {name=MV3N w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 300 -130 0 1 {name=l213 lab=NB3}
C {lab_pin.sym} 260 -100 0 0 {name=l214 lab=TRIM3}
C {lab_pin.sym} 300 -70 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 300 -100 0 1 {name=l216 lab=VSS}
