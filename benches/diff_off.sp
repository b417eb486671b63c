* ----------------------------------------------------------------------------
* diff_off.sp  supply current of grulna_diff with EN held low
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
* 1 nH and 0.5 ohm of bond wire and package; EN stays low
Vdd    vsupply  0  pwl(0 0 {tramp} {vdd})
Rvdd   vsupply  vpin  0.5
Lvdd   vpin     vdd   {lvdd_pin}
Vtrim3 t3   0  pwl(0 0 {tramp} {vdd*(floor(trim_code/8)-2*floor(trim_code/16))})
Vtrim2 t2   0  pwl(0 0 {tramp} {vdd*(floor(trim_code/4)-2*floor(trim_code/8))})
Vtrim1 t1   0  pwl(0 0 {tramp} {vdd*(floor(trim_code/2)-2*floor(trim_code/4))})
Vtrim0 t0   0  pwl(0 0 {tramp} {vdd*(floor(trim_code/1)-2*floor(trim_code/2))})
Ven    en   0  0
Vlp    lp   0  pwl(0 0 {tramp} {vdd*lp})

* ground pins, 50 pH each, and the host's join between the input and
* output sides
Lvss    vss     0     50p
Lvssrf  vssrf   0     50p
Lvssout vssout  hout  50p
Ljoin   hout    0     {ljoin}

* ITEST is tied to VDD in use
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

* Leakage is read in nA, so abstol and vntol are tight. The current is
* taken from the supply and trim sources together, well after the ramp.
.control
set num_threads=1
option reltol=1e-4 method=gear abstol=1e-13 vntol=1e-7
save i(vdd) i(vtrim3) i(vtrim2) i(vtrim1) i(vtrim0)
tran 20n 5u 0 20n

let stop = time[length(time) - 1]
if stop lt 5u - 1n
  echo "measurement failed: the transient stopped at $&stop"
else
  let itotal = -(i(vdd) + i(vtrim3) + i(vtrim2) + i(vtrim1) + i(vtrim0))
  let ioff = -1
  meas tran ioff avg itotal from=3u to=5u
  let ioff_ua = 1e6*ioff
  if ioff gt 0
    echo "ioff_ua = $&ioff_ua"
  else
    echo "measurement failed: ioff = $&ioff_ua uA"
  end
end
.endc
.end
