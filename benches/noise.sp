* ----------------------------------------------------------------------------
* noise.sp  noise figure of the whole macro, 3 to 6 GHz
* ----------------------------------------------------------------------------
.include $ROOT/netlist/grulna.spice
.include $ROOT/netlist/grulna_core.spice
.include $ROOT/netlist/pad.spice

* host: supply pin, RFIN pad, and the join between the two RF grounds
.param lvdd_pin = 1n
.param cpad_in  = 80f
.param ljoin    = 2n

* mode: 0 full, 1 low power
.param lp       = 0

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

Xdut    rfin rfout vdd vss vssrf vssout en lp t3 t2 t1 t0 vdd  grulna
Xpadin  rfin  0     grulna_pad  cpad={cpad_in}
Xpadout rfout hout  grulna_pad

* Both terminations are noiseless: the post script adds the source's 4kT0R
* at 290 K, whatever the corner's temperature, and the load stands for a
* noiseless receiver.
Vsrc   src   0      dc 0 ac 1
Rsrc   src   rfin   50  noisy=0
Rload  rfout hout   50  noisy=0

.control
set num_threads=1
* The first Newton step from all-zero node voltages can drive an HBT's
* thermal node to NaN, after which gmin and source stepping fail too. The
* operating point is therefore taken from a 20 us transient with the
* supplies on, which settles the bias loops to within 0.01 dB of gain.
option reltol=1e-4 method=gear
optran 0 0 0 100n 20u 0
noise v(rfout,hout) Vsrc lin 61 3G 6G
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
