v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* grulna.sym  symbol of the grulna macro for a host schematic
* ----------------------------------------------------------------------------
}
G {}
K {type=primitive
format="@name @pinlist grulna"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 4 -140 -80 -120 -80 {}
L 4 120 -80 140 -80 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -140 -60 -120 -60 {}
L 4 120 -60 140 -60 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
L 4 120 -40 140 -40 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=RFIN dir=in}
B 5 137.5 -82.5 142.5 -77.5 {name=RFOUT dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VSSRF dir=inout}
B 5 137.5 -62.5 142.5 -57.5 {name=VSSOUT dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=EN dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=LP dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=TRIM3 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=TRIM2 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=TRIM1 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=TRIM0 dir=in}
B 5 137.5 -42.5 142.5 -37.5 {name=ITEST dir=inout}
T {RFIN} -115 -86 0 0 0.2 0.2 {}
T {RFOUT} 115 -86 0 1 0.2 0.2 {}
T {VDD} 4 -96 0 0 0.2 0.2 {}
T {VSS} 4 86 0 0 0.2 0.2 {}
T {VSSRF} -115 -66 0 0 0.2 0.2 {}
T {VSSOUT} 115 -66 0 1 0.2 0.2 {}
T {EN} -115 -46 0 0 0.2 0.2 {}
T {LP} -115 -26 0 0 0.2 0.2 {}
T {TRIM3} -115 -6 0 0 0.2 0.2 {}
T {TRIM2} -115 14 0 0 0.2 0.2 {}
T {TRIM1} -115 34 0 0 0.2 0.2 {}
T {TRIM0} -115 54 0 0 0.2 0.2 {}
T {ITEST} 115 -46 0 1 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} 80 -116 0 0 0.2 0.2 {}
