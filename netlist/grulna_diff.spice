* ----------------------------------------------------------------------------
* grulna_diff.spice  top level of the differential grulna variant
* ----------------------------------------------------------------------------

.subckt grulna_diff RFIN OUTP OUTN VDD VSS VSSRF VSSOUT EN LP TRIM3 TRIM2 TRIM1 TRIM0 ITEST

* input network, as grulna
XLB    RFIN  IN1    ind_q10  l=1.72n
XLE    E1    VSSRF  ind_q10  l=0.333n

* stage loads
XL1    C1    VCC1   ind_q10  l=1.8n
XL3    P3    VCC2   ind_q10  l=1.5n
XL4    P4    VCC2   ind_q10  l=1.5n

* tail tank inductor with its own winding capacitance
XLT    TAIL  PLANE  ind_q10c  l=9.6n cself=30f

* Routes as grulna's, until this core is drawn and counted.
RGIN   VSSRF   GIN    0.09
LGIN   GIN     PLANE    180p
RGOUT  VSSOUT  GOUT   0.03
LGOUT  GOUT    PLANE    5p
RGVSS  VSS     GVSS   6.9
LGVSS  GVSS    PLANE    0.36n
RVDD   VDD     VDDC   0.22
LVDD   VDDC    VDDR   57p

* core
XCORE  IN1  E1  C1  VCC1  P3  P4  VCC2  TAIL  OUTP  OUTN  VDDR  PLANE
+      EN  LP  TRIM3  TRIM2  TRIM1  TRIM0  ITEST  grulna_diff_core

.ends grulna_diff
