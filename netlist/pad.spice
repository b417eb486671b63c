* ----------------------------------------------------------------------------
* pad.spice  RF bond pad model for the testbenches
* ----------------------------------------------------------------------------
* The kit's bondpad model is empty. A 60 um pad over substrate is taken as
* 80 fF to ground with 20 ohm of substrate resistance in series. The RF
* benches sweep cpad at RFIN over the range that the datasheet states for
* the pad and its ESD protection.

.subckt grulna_pad PAD RET cpad=80f
Cpad  PAD  sub  {cpad}
Rsub  sub  RET  20
.ends grulna_pad
