* ----------------------------------------------------------------------------
* ind_q10.spice  lumped inductor, Q of 10 at 5 GHz
* ----------------------------------------------------------------------------
* The kit has no inductor model. The loss resistor is sized so that the
* series L and Rdc in parallel with Rp give Q = 10 at 5 GHz, counting the
* DC resistance too.

.subckt ind_q10 A B l=1n
.param rdc   = {l*1e9}
.param wq    = {2*3.14159265*5e9}
.param xl    = {wq*l}
.param rp    = {(xl*xl + rdc*rdc) / (xl/10 - rdc)}
L1  A  mid  {l}
R1  mid B   {rdc}
R2  A   B   {rp}
.ends ind_q10

* The same inductor with its winding capacitance across it, for a coil
* whose self-resonance falls near the band (the tail tank of grulna_diff).
.subckt ind_q10c A B l=1n cself=30f
XL  A  B  ind_q10  l={l}
Cw  A  B  {cself}
.ends ind_q10c
