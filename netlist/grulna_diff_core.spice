* ----------------------------------------------------------------------------
* grulna_diff_core.spice  core of the differential grulna variant
* ----------------------------------------------------------------------------
* The inductor nodes are ports, as in grulna_core. Until this core is drawn,
* the nets of the reused cells carry the wiring capacitance that extraction
* gave them in grulna_core, rounded.

.subckt grulna_diff_core IN1 E1 C1 VCC1 P3 P4 VCC2 TAIL OUTP OUTN VDD VSS
+                        EN LP TRIM3 TRIM2 TRIM1 TRIM0 ITEST

* gain stages
XS1    IN1  E1  C1  VCC1  VF1  VB1  VSS  VSS  grulna_stage1
XS2    C1   P3  P4  OUTP  OUTN  VCC2  TAIL  VB2  VSS  VSS  grulna_stage2d

* bias and trim
XBIAS  IM  VBP  VF1  VCC2  VB1  VB2  ITEST  EN  LP  VDD  VSS  grulna_bias
XDAC   VBP  TRIM3  TRIM2  TRIM1  TRIM0  IM  VDD  VSS  grulna_trimdac

* Two more Rs2 units beside the bias cell's ten set 3.0 mA in the pair,
* 12/10 of Q2's current, from the same servo reference.
XRS2_11  VDD  VCC2  VSS  rppd  w=3u l=6.68u m=1 b=0
XRS2_12  VDD  VCC2  VSS  rppd  w=3u l=6.68u m=1 b=0

* VDD decoupling, damped against the supply pin inductance
XCD1   VDD  DK  VSS  cap_rfcmim  w=70e-6 l=70e-6 wfeed=5e-6
XCD2   VDD  DK  VSS  cap_rfcmim  w=70e-6 l=70e-6 wfeed=5e-6
XRD    DK   VSS  VSS  rppd       w=32e-6 l=1e-6 m=1 b=0

* estimated wire loads
XWIN1  IN1   VSS  cparasitic  c=45f
XWE1   E1    VSS  cparasitic  c=95f
XWC1   C1    VSS  cparasitic  c=115f
XWVCC1 VCC1  VSS  cparasitic  c=60f
XWVF1  VF1   VSS  cparasitic  c=200f
XWVB1  VB1   VSS  cparasitic  c=180f
XWVB2  VB2   VSS  cparasitic  c=230f
XWVCC2 VCC2  VSS  cparasitic  c=230f
XWIM   IM    VSS  cparasitic  c=960f
XWVBP  VBP   VSS  cparasitic  c=480f
XWP3   P3    VSS  cparasitic  c=30f
XWP4   P4    VSS  cparasitic  c=30f
XWTAIL TAIL  VSS  cparasitic  c=40f
XWOUTP OUTP  VSS  cparasitic  c=40f
XWOUTN OUTN  VSS  cparasitic  c=40f

.ends grulna_diff_core
