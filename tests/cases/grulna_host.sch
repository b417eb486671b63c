v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {grulna_host.sch  the grulna symbol placed with a label on every pin} 0 -300 0 0 0.3 0.3 {}
C {xschem/grulna.sym} 0 0 0 0 {name=xlna}
C {lab_pin.sym} -140 -80 0 0 {name=l1 lab=host_rfin}
C {lab_pin.sym} 140 -80 0 1 {name=l2 lab=host_rfout}
C {lab_pin.sym} 0 -120 0 0 {name=l3 lab=host_vdd}
C {lab_pin.sym} 0 120 0 0 {name=l4 lab=host_vss}
C {lab_pin.sym} -140 -60 0 0 {name=l5 lab=host_vssrf}
C {lab_pin.sym} 140 -60 0 1 {name=l6 lab=host_vssout}
C {lab_pin.sym} -140 -40 0 0 {name=l7 lab=host_en}
C {lab_pin.sym} -140 -20 0 0 {name=l8 lab=host_lp}
C {lab_pin.sym} -140 0 0 0 {name=l9 lab=host_trim3}
C {lab_pin.sym} -140 20 0 0 {name=l10 lab=host_trim2}
C {lab_pin.sym} -140 40 0 0 {name=l11 lab=host_trim1}
C {lab_pin.sym} -140 60 0 0 {name=l12 lab=host_trim0}
C {lab_pin.sym} 140 -40 0 1 {name=l13 lab=host_itest}
