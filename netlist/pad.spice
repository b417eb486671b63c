* ----------------------------------------------------------------------------
* pad.spice  RF bond pad model for the testbenches
* ----------------------------------------------------------------------------
* The kit's bondpad model is empty. A 60 um pad over substrate is taken as
* 80 fF to ground with 20 ohm of substrate resistance in series.

.subckt grulna_pad PAD GND
Cpad  PAD  sub  80f
Rsub  sub  GND  20
.ends grulna_pad
