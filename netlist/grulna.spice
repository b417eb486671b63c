* ----------------------------------------------------------------------------
* grulna.spice  top level of the grulna LNA macro
* ----------------------------------------------------------------------------

.subckt grulna RFIN RFOUT VDD VSS VSSRF VSSOUT TRIM3 TRIM2 TRIM1 TRIM0 ITEST

* input network. Le is sized net of the drawn emitter strap, which
* extraction does not give: about 2 pH for the 16 um long, 120 um wide
* Metal3 plate from Q1's five emitters to the E1 port (hand estimate).
XLB    RFIN  IN1    ind_q10  l=2.8n
XLE    E1    VSSRF  ind_q10  l=0.468n

* stage loads
XL1    C1    VCC1   ind_q10  l=1.4n
XL2    C2    VCC2   ind_q10  l=5.76n

* Routes that extraction leaves out, counted by hand from the layout script
* (datasheet, route table). The RF ground plane is one extracted node, GRF,
* taken at the output side under Q2. The input-side landing reaches it
* through the plane between the two sides, which is in RGIN and LGIN.
RGIN   VSSRF   GIN    0.06
LGIN   GIN     GRF    175p
RGOUT  VSSOUT  GOUT   0.02
LGOUT  GOUT    GRF    5p
RVDD   VDD     VDDC   0.22
LVDD   VDDC    VDDR   57p

* drawn core
XCORE  IN1  E1  C1  VCC1  C2  VCC2  RFOUT  VDDR  VSS  GRF
+      TRIM3  TRIM2  TRIM1  TRIM0  ITEST  grulna_core

.ends grulna
