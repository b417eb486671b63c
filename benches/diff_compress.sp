* ----------------------------------------------------------------------------
* diff_compress.sp  output 1 dB compression of grulna_diff at 4.5 GHz
* ----------------------------------------------------------------------------
.include $ROOT/netlist/grulna_diff.spice
.include $ROOT/netlist/grulna_diff_core.spice
.include $ROOT/netlist/pad.spice

* host: supply pin, RFIN pad, and the join between the two RF grounds
.param lvdd_pin = 1n
.param cpad_in  = 80f
.param ljoin    = 2n

* mode: 0 full, 1 low power
.param lp       = 0

* digitizer load a side, wiring included
.param cload    = 250f

* A 4.5 GHz tone that rises in 2 dB steps of 16 periods each, from 3.2 mV
* EMF (about 0.06 V peak-to-peak at the output) over 30 dB. Each level
* changes at a zero crossing. The levels are short against the base feeds
* and the servos, so the figure is the compression of a burst.
.param ftone  = 4.5G
.param emf0   = 3.2m
.param stepdb = 2
.param levels = 16
.param tlevel = {16/ftone}
.csparam tstop = {levels*tlevel}
.csparam tgrid = {1/(20*ftone)}

* The step is held to 1/40 of a period, because 1/25 read the compression
* point 2 % high against 1/60.
.csparam tmax  = {1/(40*ftone)}

* supply pin, 1 nH and 0.5 ohm of bond wire and package
Vdd    vsupply  0  {vdd}
Rvdd   vsupply  vpin  0.5
Lvdd   vpin     vdd   {lvdd_pin}

* trim code
Vtrim3 t3   0  {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
Vtrim2 t2   0  {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
Vtrim1 t1   0  {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
Vtrim0 t0   0  {vdd*(floor(trim_code/1)-2*floor(trim_code/2))}

* mode pins, static, EN high
Ven    en   0  {vdd}
Vlp    lp   0  {vdd*lp}

* ground pins, 50 pH each, and the host's join between the input and
* output sides
Lvss    vss     0     50p
Lvssrf  vssrf   0     50p
Lvssout vssout  hout  50p
Ljoin   hout    0     {ljoin}

* ITEST is tied to VDD in use
Xdut    rfin outp outn vdd vss vssrf vssout en lp t3 t2 t1 t0 vdd  grulna_diff
Xpadin  rfin  0     grulna_pad  cpad={cpad_in}

* digitizer input a side: wiring, track switch and sampling capacitor,
* and the bias resistor to its own common mode
Vcm     vcm   hout  0.6
Cwp     outp  hout  50f
Rswp    outp  sp    50
Csp     sp    hout  {cload-50f}
Rcmp    outp  vcm   5k
Cwn     outn  hout  50f
Rswn    outn  sn    50
Csn     sn    hout  {cload-50f}
Rcmn    outn  vcm   5k

* stepped tone from 50 ohm
Bsrc   src  0     v = {emf0}*pow(10, {stepdb}*min(floor(time/{tlevel}), {levels-1})/20)*sin(2*pi*{ftone}*time)
Rsrc   src  rfin  50

.control
set num_threads=1
* operating point from a 20 us transient, as in the ac bench
option reltol=1e-4 method=gear
optran 0 0 0 100n 20u 0
save v(src) v(outp) v(outn)
tran $&tgrid $&tstop 0 $&tmax

* ngspice's own time points, which the post script resamples
let emf  = v(src)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata compress.txt emf vout
.endc
.end
