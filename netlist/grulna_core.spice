* ----------------------------------------------------------------------------
* grulna_core.spice  drawn core of the grulna LNA
* ----------------------------------------------------------------------------
* The inductor nodes are ports, so the four lumped inductors stay outside the
* drawn cell.

.subckt grulna_core IN1 E1 C1 VCC1 C2 VCC2 RFOUT VDD VSS GRF TRIM3 TRIM2 TRIM1 TRIM0 ITEST

* gain stages
XS1    IN1  E1  C1  VCC1  VB1  VSS  GRF     grulna_stage1
XS2    C1   C2  RFOUT  VCC2  VB2  VSS  GRF  grulna_stage2

* bias and trim
XBIAS  IM  VBP  VCC1  VCC2  VB1  VB2  ITEST  VDD  VSS  grulna_bias
XDAC   VBP  TRIM3  TRIM2  TRIM1  TRIM0  IM  VDD  VSS  grulna_trimdac

* VDD decoupling, damped against the supply pin inductance and returned
* to the RF ground
XCD1   VDD  DK  VSS  cap_rfcmim  w=70e-6 l=70e-6 wfeed=5e-6
XCD2   VDD  DK  VSS  cap_rfcmim  w=70e-6 l=70e-6 wfeed=5e-6
XRD    DK   GRF  VSS  rppd       w=32e-6 l=1e-6 m=1 b=0

.ends grulna_core
