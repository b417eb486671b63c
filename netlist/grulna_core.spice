* ----------------------------------------------------------------------------
* grulna_core.spice  drawn core of the grulna LNA
* ----------------------------------------------------------------------------
* The inductor nodes are ports, so the four lumped inductors stay outside the
* drawn cell. The stages' RF returns (GRF) and the bias, DAC and substrate
* ground are one net, VSS, which the RF ground plane carries.

.subckt grulna_core IN1 E1 C1 VCC1 C2 VCC2 RFOUT VDD VSS EN LP TRIM3 TRIM2 TRIM1 TRIM0 ITEST

* gain stages
XS1    IN1  E1  C1  VCC1  VF1  VB1  VSS  VSS  grulna_stage1
XS2    C1   C2  RFOUT  VCC2  VB2  VSS  VSS  grulna_stage2

* bias and trim
XBIAS  IM  VBP  VF1  VCC2  VB1  VB2  ITEST  EN  LP  VDD  VSS  grulna_bias
XDAC   VBP  TRIM3  TRIM2  TRIM1  TRIM0  IM  VDD  VSS  grulna_trimdac

* VDD decoupling, damped against the supply pin inductance
XCD1   VDD  DK  VSS  cap_rfcmim  w=70e-6 l=70e-6 wfeed=5e-6
XCD2   VDD  DK  VSS  cap_rfcmim  w=70e-6 l=70e-6 wfeed=5e-6
XRD    DK   VSS  VSS  rppd       w=32e-6 l=1e-6 m=1 b=0

.ends grulna_core
