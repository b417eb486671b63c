* ----------------------------------------------------------------------------
* grulna.spice  top level of the grulna LNA macro
* ----------------------------------------------------------------------------

.subckt grulna RFIN RFOUT VDD VSS VSSRF VSSOUT EN LP TRIM3 TRIM2 TRIM1 TRIM0 ITEST

* input network. Le is sized net of the drawn emitter strap, which
* extraction does not give: about 2 pH for the 16 um long, 120 um wide
* Metal3 plate from Q1's five emitters to the E1 port (hand estimate).
XLB    RFIN  IN1    ind_q10  l=1.72n
XLE    E1    VSSRF  ind_q10  l=0.333n

* stage loads
XL1    C1    VCC1   ind_q10  l=1.8n
XL2    C2    VCC2   ind_q10  l=3.9n

* Routes that extraction leaves out, counted by hand from the layout script
* (grulna datasheet, section 8.5). The core's ground VSS, with the RF ground plane,
* is one extracted node, taken at the output side under Q2. The input-side
* landing reaches it through the plane between the two sides, which is in
* RGIN and LGIN, and the VSS pin through the Metal4 trunk from the far
* corner.
RGIN   VSSRF   GIN    0.09
LGIN   GIN     PLANE    180p
RGOUT  VSSOUT  GOUT   0.03
LGOUT  GOUT    PLANE    5p
RGVSS  VSS     GVSS   7.0
LGVSS  GVSS    PLANE    0.37n
RVDD   VDD     VDDC   0.22
LVDD   VDDC    VDDR   57p

* drawn core
XCORE  IN1  E1  C1  VCC1  C2  VCC2  RFOUT  VDDR  PLANE
+      EN  LP  TRIM3  TRIM2  TRIM1  TRIM0  ITEST  grulna_core

.ends grulna
