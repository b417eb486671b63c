* ----------------------------------------------------------------------------
* diff_ac.sp  gain and balance of grulna_diff into the digitizer
* ----------------------------------------------------------------------------
.include $ROOT/netlist/grulna_diff.spice
.include $ROOT/netlist/grulna_diff_core.spice
.include $ROOT/netlist/pad.spice

.param lvdd_pin = 1n
.param cpad_in  = 80f
.param ljoin    = 2n
.param lp       = 0
.param cload    = 250f

Vdd    vsupply  0  {vdd}
Rvdd   vsupply  vpin  0.5
Lvdd   vpin     vdd   {lvdd_pin}

Vtrim3 t3   0  {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
Vtrim2 t2   0  {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
Vtrim1 t1   0  {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
Vtrim0 t0   0  {vdd*(floor(trim_code/1)-2*floor(trim_code/2))}
Ven    en   0  {vdd}
Vlp    lp   0  {vdd*lp}

Lvss    vss     0     50p
Lvssrf  vssrf   0     50p
Lvssout vssout  hout  50p
Ljoin   hout    0     {ljoin}

Xdut    rfin outp outn vdd vss vssrf vssout en lp t3 t2 t1 t0 vdd  grulna_diff
Xpadin  rfin  0     grulna_pad  cpad={cpad_in}

* digitizer input, each side
Vcm     vcm   hout  0.6
Cwp     outp  hout  50f
Rswp    outp  sp    50
Csp     sp    hout  {cload-50f}
Rcmp    outp  vcm   5k
Cwn     outn  hout  50f
Rswn    outn  sn    50
Csn     sn    hout  {cload-50f}
Rcmn    outn  vcm   5k

Vs     src  0  dc 0 ac 2
Rs     src  rfin  50

.control
set num_threads=1
option reltol=1e-4 method=gear
optran 0 0 0 100n 20u 0
ac lin 61 3G 6G
let vd = v(outp) - v(outn)
let gdb = db(vd)
meas ac gain_4p5_db find gdb at=4.5G
meas ac gmax max gdb
meas ac gmin min gdb
let ripple_db = gmax - gmin

* Balance is taken against hout, where the digitizer's capacitors return.
* Node 0 is the source's ground, 2 nH of host join away, and its bounce
* is common to both outputs.
let outp_se = v(outp) - v(hout)
let outn_se = v(outn) - v(hout)
let ampbal = db(outp_se) - db(outn_se)
let phbal = 180/pi*cph(outp_se/outn_se)
let ph_err = abs(abs(phbal) - 180)
meas ac phase_err_max max ph_err
let ab = abs(ampbal)
meas ac amp_err_max max ab
print gain_4p5_db ripple_db gmax gmin phase_err_max amp_err_max
.endc
.end
