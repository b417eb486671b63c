* ----------------------------------------------------------------------------
* grulna.spice  top level of the grulna LNA macro
* ----------------------------------------------------------------------------

.subckt grulna RFIN RFOUT VDD VSS VSSRF TRIM3 TRIM2 TRIM1 TRIM0 ITEST

* input network
XLB    RFIN  IN1    ind_q10  l=2.8n
XS1    IN1   E1  C1  VCC1  VB1  VSS        grulna_stage1
XLE    E1    VSSRF  ind_q10  l=0.44n

* stage 1 load, damped by Rd1 inside the cell
XL1    C1    VCC1   ind_q10  l=1.69n

* stage 2 and its choke
XS2    C1    C2  RFOUT  VCC2  VB2  VSS     grulna_stage2
XL2    C2    VCC2   ind_q10  l=5.8n

* bias and trim
XBIAS  IM  VBP  VCC1  VCC2  VB1  VB2  ITEST  VDD  VSS  grulna_bias
XDAC   VBP  TRIM3  TRIM2  TRIM1  TRIM0  IM  VDD  VSS  grulna_trimdac

.ends grulna
