* ----------------------------------------------------------------------------
* diff_noise.sp  noise figure of grulna_diff to its differential output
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

* digitizer input a side, noiseless: wiring, track switch and sampling
* capacitor, and the bias resistor to its own common mode
Vcm     vcm   hout  0.6
Cwp     outp  hout  50f
Rswp    outp  sp    50  noisy=0
Csp     sp    hout  {cload-50f}
Rcmp    outp  vcm   5k  noisy=0
Cwn     outn  hout  50f
Rswn    outn  sn    50  noisy=0
Csn     sn    hout  {cload-50f}
Rcmn    outn  vcm   5k  noisy=0

* The source resistor is noiseless: the post script adds its 4kT0R at
* 290 K, whatever the corner's temperature.
Vsrc   src   0      dc 0 ac 1
Rsrc   src   rfin   50  noisy=0

.control
set num_threads=1
* operating point from a 20 us transient, as in the ac bench
option reltol=1e-4 method=gear
optran 0 0 0 100n 20u 0
noise v(outp,outn) Vsrc lin 61 3G 6G
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
