* ----------------------------------------------------------------------------
* diff_tran.sp  power-up, then a 4.5 GHz tone through grulna_diff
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

* The tone starts 19 us after the ramp. A 1 ms ramp is taken in steps of
* up to 1 us, which the bias follows, and the tone's own breakpoints hold
* the step short while it runs.
.param tramp  = 1u
.param tone   = {tramp + 19u}
.param famp   = 2m
.csparam famp  = {famp}
.csparam tone  = {tone}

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
* output sides. Q1's emitter current is read in Le, because the VSSRF pin
* also carries a share of the RF ground plane's DC current.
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

* 2 mV EMF tone at 4.5 GHz from 50 ohm, written as a repeated 20-point PWL
* so that its breakpoints hold the time step short during the tone only
Vsrc   src   0      pwl(0.000p 0.00u 11.111p 618.03u 22.222p 1175.57u 33.333p 1618.03u 44.444p 1902.11u 55.556p 2000.00u 66.667p 1902.11u 77.778p 1618.03u 88.889p 1175.57u 100.000p 618.03u 111.111p 0.00u 122.222p -618.03u 133.333p -1175.57u 144.444p -1618.03u 155.556p -1902.11u 166.667p -2000.00u 177.778p -1902.11u 188.889p -1618.03u 200.000p -1175.57u 211.111p -618.03u 222.222p -0.00u) r=0 td={tone}
Rsrc   src   rfin   50
Evout  vout  0      outp outn  1

* The run stops between two PWL breakpoints, because a stop time 60 fs past
* one stalled the step. It is given here, since a $& value in a control
* line keeps only six digits.
.tran 20n {tone + 6.505n} 0 {max(20n, tramp/1000)}

* With the 1 ms ramp the largest step is 1 us and the smallest 10 as, and at
* ss_cold the step fell to about 1 as at the tone's first breakpoint, where
* two breakpoints lay that close. Breakpoints closer than 1 ps, a tenth of
* the tone's PWL step, are merged.
.control
set num_threads=1
option reltol=1e-4 method=gear minbreak=1p
save v(vout) v(xdut.c1) v(xdut.e1) v(xdut.tail) v(xdut.xcore.vb1) v(xdut.xcore.vb2)
save @l.xdut.xle.l1[i] @l.xdut.xl3.l1[i] @l.xdut.xl4.l1[i]
run

let stop = time[length(time) - 1]
if stop lt tone + 6.5n
  echo "measurement failed: the transient stopped at $&stop"
  quit 1
end

* operating point just before the tone
let tbias = tone - 100n
meas tran vc1   find v(xdut.c1)         at=$&tbias
meas tran ve1   find v(xdut.e1)         at=$&tbias
meas tran vtail find v(xdut.tail)       at=$&tbias
meas tran vb1   find v(xdut.xcore.vb1)  at=$&tbias
meas tran vb2   find v(xdut.xcore.vb2)  at=$&tbias

* Q1's emitter current in Le, and the pair's collector currents in L3 and L4
meas tran ie1 find @l.xdut.xle.l1[i]  at=$&tbias
meas tran il3 find @l.xdut.xl3.l1[i]  at=$&tbias
meas tran il4 find @l.xdut.xl4.l1[i]  at=$&tbias
let ie1_ma = 1000*ie1
let il3_ma = -1000*il3
let il4_ma = -1000*il4
echo "ie1_ma = $&ie1_ma"
echo "il3_ma = $&il3_ma"
echo "il4_ma = $&il4_ma"

* Q1's peak current after power-up, as a share of its value before the
* tone. The windows of this and the swing are vector masks, because a
* window edge written as $& loses the digits that a 1 ms ramp needs.
let early = time le tbias
let ie1_peak = vecmax(@l.xdut.xle.l1[i]*early)
let ic_peak_pct = 100*ie1_peak/ie1
echo "ic_peak_pct = $&ic_peak_pct"

let vce1 = vc1 - ve1
echo "vce1_v = $&vce1"
echo "vtail_v = $&vtail"
echo "vb1_v = $&vb1"
echo "vb2_v = $&vb2"

* differential output swing over the last 3 ns of the tone, over the
* available source voltage
let late  = (time ge tone + 3.5n) * (time le tone + 6.5n)
let vomax = vecmax(v(vout)*late - (1 - late))
let vomin = vecmin(v(vout)*late + (1 - late))
let gain  = 20*log10((vomax-vomin)/2/(famp/2))
echo "gain_db = $&gain"
.endc
.end
