* ----------------------------------------------------------------------------
* grulna_stage2d.spice  active balun stage, first cut
* ----------------------------------------------------------------------------
* Hand-written first cut; xschem/grulna_stage2d.sch replaces it.

.subckt grulna_stage2d IN P3 P4 OUTP OUTN VCC2 TAIL VB2 VSS GRF

* pair, two Nx=6 devices a side at 0.75 mA each
XQ3_1  C3  B3  TAIL  VSS  npn13G2  Nx=6
XQ3_2  C3  B3  TAIL  VSS  npn13G2  Nx=6
XQ4_1  C4  B4  TAIL  VSS  npn13G2  Nx=6
XQ4_2  C4  B4  TAIL  VSS  npn13G2  Nx=6

* input coupling and Q4's RF ground
XCc    B3  IN   VSS  cap_rfcmim  w=44.9e-6 l=44.9e-6 wfeed=5u
XCb4   B4  GRF  VSS  cap_rfcmim  w=36.5e-6 l=36.5e-6 wfeed=5u

* base feeds from VB2
XRbf2  VB2  BF2  VSS  rppd  w=1e-6 l=19.1e-6 m=1 b=0
XCbf2  BF2  GRF  cap_cmim  w=25.8e-6 l=25.8e-6 m=1
XRb3   BF2  B3   VSS  rppd  w=1e-6 l=38.4e-6 m=1 b=0
XRb4   BF2  B4   VSS  rppd  w=1e-6 l=38.4e-6 m=1 b=0

* loads, 100 ohm to the peaking inductors
XRL3   P3  C3  VSS  rppd  w=4e-6 l=1.28e-6 m=1 b=0
XRL4   P4  C4  VSS  rppd  w=4e-6 l=1.28e-6 m=1 b=0

* tail tank capacitor, about 150 fF
XCt    TAIL  GRF  cap_cmim  w=10e-6 l=10e-6 m=1

* output coupling, about 2 pF
XCacp  C3  OUTP  VSS  cap_rfcmim  w=36.5e-6 l=36.5e-6 wfeed=5u
XCacn  C4  OUTN  VSS  cap_rfcmim  w=36.5e-6 l=36.5e-6 wfeed=5u

* supply bypass
XCbyp2 GRF  VCC2  VSS  cap_rfcmim  w=60e-6 l=60e-6 wfeed=5u

.ends grulna_stage2d
