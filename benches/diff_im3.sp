* ----------------------------------------------------------------------------
* diff_im3.sp  two-tone IM3 of grulna_diff at its differential output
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

* tones 4.45 and 4.55 GHz, IM3 at 4.35 and 4.65 GHz, all on a 50 MHz grid.
* Each tone's EMF is set from an ac run so that it gives vout at the
* differential output.
.param vout = 50m
.param emf1 = 1m
.param emf2 = 1m
.csparam vout = {vout}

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

* two tones from 50 ohm
Vtone1 src  mid  dc 0 ac 1 sin(0 {emf1} 4.45G)
Vtone2 mid  0    dc 0 sin(0 {emf2} 4.55G)
Rsrc   src  rfin  50

.control
set num_threads=1
* operating point from a 20 us transient, as in the ac bench
option reltol=1e-5 method=gear
optran 0 0 0 100n 20u 0

* tone levels from the small-signal gain
ac lin 3 4.45G 4.55G
let gain = abs(v(outp) - v(outn))
let emf1 = vout/gain[0]
let emf2 = vout/gain[2]
let emf1_mv = 1000*emf1
let emf2_mv = 1000*emf2
echo "emf1_mv = $&emf1_mv"
echo "emf2_mv = $&emf2_mv"
alterparam emf1 = $&emf1
alterparam emf2 = $&emf2
reset

save v(outp) v(outn)
tran 5p 30n 10n 5p

* Tones and products are exact multiples of 50 MHz, so one 20 ns window
* separates them without a window function.
linearize v(outp) v(outn)
let n    = length(time) - 1
let t    = time[0,n-1]
let vd   = v(outp)[0,n-1] - v(outn)[0,n-1]
let f    = vector(4)
let f[0] = 4.35e9
let f[1] = 4.45e9
let f[2] = 4.55e9
let f[3] = 4.65e9
let a    = vector(4)
let k    = 0
repeat 4
  let c    = mean(vd*cos(2*pi*f[k]*t))
  let s    = mean(vd*sin(2*pi*f[k]*t))
  let a[k] = 2*sqrt(c*c + s*s)
  let k    = k + 1
end

* the worse product against the mean of the two tones
let tone_vpp = a[1] + a[2]
let level    = 10*log10(a*a)
let tone_db  = (level[1] + level[2])/2
let im3_dbc  = max(level[0], level[3]) - tone_db
echo "tone_vpp = $&tone_vpp"
echo "im3_dbc = $&im3_dbc"
.endc
.end
