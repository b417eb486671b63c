* ----------------------------------------------------------------------------
* iip3.sp  two-tone IIP3 at 4.5 GHz, typical corner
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

* tones 4.45 and 4.55 GHz, IM3 at 4.35 and 4.65 GHz, all on a 50 MHz grid
.param pin_dbm = -35
.param emf     = {sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}
.csparam pin_dbm = {pin_dbm}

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

* two tones from 50 ohm, each at pin_dbm available power
Vtone1 src  mid  sin(0 {emf} 4.45G)
Vtone2 mid  0    sin(0 {emf} 4.55G)
Rsrc   src  rfin  50
Rload  rfout hout  50
Eout   vout  0     rfout hout  1

.control
set num_threads=1
* The first Newton step from all-zero node voltages can drive an HBT's
* thermal node to NaN, after which gmin and source stepping fail too. The
* operating point is therefore taken from a 20 us transient with the
* supplies on, which settles the bias loops to within 0.01 dB of gain.
option reltol=1e-5 method=gear
optran 0 0 0 100n 20u 0
save v(vout)
tran 5p 30n 10n 5p

* Tones and products are exact multiples of 50 MHz, so one 20 ns window
* separates them without a window function.
linearize v(vout)
let n    = length(time) - 1
let t    = time[0,n-1]
let vo   = v(vout)[0,n-1]
let f    = vector(4)
let f[0] = 4.35e9
let f[1] = 4.45e9
let f[2] = 4.55e9
let f[3] = 4.65e9
let a    = vector(4)
let k    = 0
repeat 4
  let c    = mean(vo*cos(2*pi*f[k]*t))
  let s    = mean(vo*sin(2*pi*f[k]*t))
  let a[k] = 2*sqrt(c*c + s*s)
  let k    = k + 1
end

* powers into 50 ohm, dBm
let p = 10*log10(a*a/100/1e-3)
let pin = pin_dbm
let pfund = (p[1] + p[2])/2
let pim3  = max(p[0], p[3])
let iip3  = pin + (pfund - pim3)/2
let gain  = pfund - pin
echo "pfund_dbm = $&pfund"
echo "pim3_dbm = $&pim3"
echo "gain_2tone_db = $&gain"
echo "iip3_dbm = $&iip3"
.endc
.end
