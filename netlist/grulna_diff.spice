* ----------------------------------------------------------------------------
* grulna_diff.spice  top level of the differential grulna variant
* ----------------------------------------------------------------------------

.subckt grulna_diff RFIN OUTP OUTN VDD VSS VSSRF VSSOUT EN LP TRIM3 TRIM2 TRIM1 TRIM0 ITEST

* input network, as grulna
XLB    RFIN  IN1    ind_q10  l=1.72n
XLE    E1    VSSRF  ind_q10  l=0.333n

* stage loads
* L3 and L4 peak RL3 and RL4 (70 ohm) against the digitizer load, sized
* with them for the ripple at ss_fastrc and ff_cold over 150 to 350 fF.
XL1    C1    VCC1   ind_q10  l=1.8n
XL3    P3    VCC2   ind_q10  l=1.8n
XL4    P4    VCC2   ind_q10  l=1.8n

* tail tank
* Lt is about 8 turns of 6 um TopMetal2, 270 um across, 11.6 um above the
* substrate: some 180 fF of oxide capacitance, of which the hot end sees a
* third (energy) to a half (pi model), plus a few fF between turns and at
* the underpass, hence cself = 80 fF. With the tail wiring the tank
* resonates near 3.3 GHz. No MIM is added across it, because every fF at
* the tail steepens the phase error over the band.
*
* Phase error from 180 degrees at tt, pair alone, 3 / 4.5 / 6 GHz:
*   device term (Cbc, transit time)      -1.1  -1.6  -2.1
*   tail term                            -0.5  +2.1  +4.2
*   sum                                  -1.6  +0.5  +2.0
* A 3-sigma Q3 to Q4 split (10 % area sigma per instance, two a side)
* lowers gm4 by 13 % and raises the tail term by 15 %: -1.7 to +2.6.
XLT    TAIL  PLANE  ind_q10c  l=20n cself=80f

* Routes as grulna's, until this core is drawn and counted.
RGIN   VSSRF   GIN    0.09
LGIN   GIN     PLANE    180p
RGOUT  VSSOUT  GOUT   0.03
LGOUT  GOUT    PLANE    5p
RGVSS  VSS     GVSS   7.0
LGVSS  GVSS    PLANE    0.37n
RVDD   VDD     VDDC   0.22
LVDD   VDDC    VDDR   57p

* core
XCORE  IN1  E1  C1  VCC1  P3  P4  VCC2  TAIL  OUTP  OUTN  VDDR  PLANE
+      EN  LP  TRIM3  TRIM2  TRIM1  TRIM0  ITEST  grulna_diff_core

.ends grulna_diff
