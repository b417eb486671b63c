* ----------------------------------------------------------------------------
* diff_power.sp  idle supply power of grulna_diff after power-up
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

.param tramp = 1u

* supply and trim pins ramp together from 0 V, the supply through
* 1 nH and 0.5 ohm of bond wire and package
Vdd    vsupply  0  pwl(0 0 {tramp} {vdd})
Rvdd   vsupply  vpin  0.5
Lvdd   vpin     vdd   {lvdd_pin}
Vtrim3 t3   0  pwl(0 0 {tramp} {vdd*(floor(trim_code/8)-2*floor(trim_code/16))})
Vtrim2 t2   0  pwl(0 0 {tramp} {vdd*(floor(trim_code/4)-2*floor(trim_code/8))})
Vtrim1 t1   0  pwl(0 0 {tramp} {vdd*(floor(trim_code/2)-2*floor(trim_code/4))})
Vtrim0 t0   0  pwl(0 0 {tramp} {vdd*(floor(trim_code/1)-2*floor(trim_code/2))})

* mode pins follow the supply, EN high
Ven    en   0  pwl(0 0 {tramp} {vdd})
Vlp    lp   0  pwl(0 0 {tramp} {vdd*lp})

* ground pins, 50 pH each, and the host's join between the input and
* output sides
Lvss    vss     0     50p
Lvssrf  vssrf   0     50p
Lvssout vssout  hout  50p
Ljoin   hout    0     {ljoin}

Xdut    rfin outp outn vdd vss vssrf vssout en lp t3 t2 t1 t0 vdd  grulna_diff
Xpadin  rfin  0     grulna_pad  cpad={cpad_in}
Rsrc    rfin  0     50

* digitizer input a side, whose bias source draws nothing from the supply
Vcm     vcm   hout  0.6
Cwp     outp  hout  50f
Rswp    outp  sp    50
Csp     sp    hout  200f
Rcmp    outp  vcm   5k
Cwn     outn  hout  50f
Rswn    outn  sn    50
Csn     sn    hout  200f
Rcmn    outn  vcm   5k

.control
set num_threads=1
option reltol=1e-4 method=gear
save v(vdd) i(vdd) i(vtrim3) i(vtrim2) i(vtrim1) i(vtrim0)
tran 20n 30u 0 20n

* mean current drawn from the supply and trim pins over the last 10 us
meas tran isupply avg i(vdd) from=20u to=30u
meas tran itrim3  avg i(vtrim3) from=20u to=30u
meas tran itrim2  avg i(vtrim2) from=20u to=30u
meas tran itrim1  avg i(vtrim1) from=20u to=30u
meas tran itrim0  avg i(vtrim0) from=20u to=30u
let vsupply = v(vdd)[length(time)-1]
let pdc = -1000*vsupply*(isupply+itrim3+itrim2+itrim1+itrim0)
let idd = -1000*isupply
echo "idd_ma = $&idd"
echo "pdc_mw = $&pdc"
.endc
.end
